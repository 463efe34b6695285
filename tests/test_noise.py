import math

import numpy as np
import pytest

from meas import noise


def bench_grid():
    # the bench's .noise sweep, 40 points a decade
    return np.logspace(4, 11, 7 * 40 + 1)


def test_white_noise_through_an_integrator():
    # 10 nV/sqrt(Hz) over 5 ns: 10e-9 / sqrt(10e-9) = 100 uV
    frequency = bench_grid()
    found = noise.integrated_noise(frequency, np.full_like(frequency, 10e-9), 5e-9)
    assert found == pytest.approx(100e-6, rel=0.01)


def test_longer_integration_averages_more():
    frequency = bench_grid()
    density = np.full_like(frequency, 10e-9)
    ratio = noise.integrated_noise(frequency, density, 5e-9) / noise.integrated_noise(frequency, density, 20e-9)
    assert ratio == pytest.approx(2, rel=0.02)


@pytest.mark.parametrize("frequency, density, time", [
    ([1e4, 1e5], [1e-8], 5e-9),
    ([1e4], [1e-8], 5e-9),
    ([1e4, 1e5], [1e-8, math.nan], 5e-9),
    ([1e5, 1e4], [1e-8, 1e-8], 5e-9),
    ([0, 1e4], [1e-8, 1e-8], 5e-9),
    ([1e4, 1e5], [1e-8, -1e-8], 5e-9),
    ([1e4, 1e5], [1e-8, 1e-8], 0),
])
def test_a_broken_spectrum_fails(frequency, density, time):
    with pytest.raises(noise.NoiseError):
        noise.integrated_noise(frequency, density, time)


def test_shot_noise_of_a_discharge():
    # 0.4 V off 10 fF is 4 fC, which leaves 2.53 mV rms on the node
    assert noise.shot_noise(10e-15 * 0.4, 10e-15) == pytest.approx(2.531e-3, rel=1e-3)


@pytest.mark.parametrize("charge, capacitance", [(0, 10e-15), (4e-15, 0), (-4e-15, 10e-15), (math.nan, 10e-15)])
def test_shot_noise_needs_a_charge_and_a_node(charge, capacitance):
    with pytest.raises(noise.NoiseError):
        noise.shot_noise(charge, capacitance)


def test_sensitivity_from_a_trip_shift():
    # a 2.956 mV drop of out_p - out_n raises the trip point from -4.54 uV to 44.29 uV
    assert noise.sensitivity(-4.54e-6, 44.29e-6, -2.956e-3) == pytest.approx(1 / 60.53, rel=1e-3)


def test_sensitivity_with_the_wrong_sign_fails():
    with pytest.raises(noise.NoiseError, match="wrong way"):
        noise.sensitivity(-4.54e-6, 44.29e-6, 2.956e-3)
    with pytest.raises(noise.NoiseError, match="wrong way"):
        noise.sensitivity(44.29e-6, -4.54e-6, -2.956e-3)


@pytest.mark.parametrize("plain, charged, step", [(1e-6, 1e-6, -3e-3), (0, 5e-5, 0), (0, math.nan, -3e-3)])
def test_sensitivity_without_a_shift_or_step_fails(plain, charged, step):
    with pytest.raises(noise.NoiseError):
        noise.sensitivity(plain, charged, step)


def test_terms_add_in_quadrature():
    assert noise.quadrature(30e-6, 40e-6) == pytest.approx(50e-6)
    assert noise.quadrature(159e-6, 22e-6, 74e-6, 36e-6) == pytest.approx(180.3e-6, rel=1e-3)


@pytest.mark.parametrize("term", [-1e-6, math.nan, math.inf])
def test_a_broken_term_fails(term):
    with pytest.raises(noise.NoiseError):
        noise.quadrature(10e-6, term)
