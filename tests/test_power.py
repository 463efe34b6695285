import pytest

from meas import power


def test_energy_from_delivered_charge():
    assert power.energy_pj(-15e-12, 1.2) == pytest.approx(18)


def test_charge_taken_in_fails():
    with pytest.raises(ValueError):
        power.energy_pj(15e-12, 1.2)


def test_average_power_of_energy_alone():
    # 18 pJ at 10 kS/s is 0.18 uW
    assert power.average_power(18, 0, 13e-6, 10e3) == pytest.approx(0.18e-6)


def test_idle_power_counts_only_outside_the_conversion():
    # 50 nW for 87 of every 100 us
    assert power.average_power(0, 50e-9, 13e-6, 10e3) == pytest.approx(43.5e-9)


def test_rate_scales_the_energy_term():
    assert power.average_power(18, 0, 13e-6, 20e3) == pytest.approx(0.36e-6)


@pytest.mark.parametrize("energy, idle, conversion, rate", [
    (18, 0, 120e-6, 10e3),
    (18, 0, 0, 10e3),
    (-1, 0, 13e-6, 10e3),
    (18, -1e-9, 13e-6, 10e3),
])
def test_impossible_inputs_fail(energy, idle, conversion, rate):
    with pytest.raises(ValueError):
        power.average_power(energy, idle, conversion, rate)
