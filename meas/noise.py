"""Terms of the comparator noise estimate, each referred to the input, and their sum."""

import math

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19


class NoiseError(ValueError):
    pass


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise NoiseError(f"{name} is {value}, not a positive number")
    return value


def integrated_noise(frequency, density, integration_time):
    """rms of a noise density (V/sqrt(Hz), one-sided) seen through an integrator of the given time.

    The integrator's window is weighted by sinc^2(pi f T), so white noise of density D gives D / sqrt(2 T).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    _positive("integration time", integration_time)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("the noise spectrum needs matching frequency and density columns of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the noise spectrum holds a value that is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the noise spectrum's frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError("the noise spectrum holds a negative density")

    x = np.pi * frequency * integration_time
    weighted = density**2 * (np.sin(x) / x) ** 2
    return math.sqrt(float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(frequency))))


def shot_noise(charge, capacitance):
    """rms voltage on a node of the given capacitance after a current has carried the charge off it.

    The charge arrives as independent electrons, so its variance is q Q.
    """
    _positive("discharged charge", charge)
    _positive("node capacitance", capacitance)
    return math.sqrt(ELECTRON_CHARGE * charge) / capacitance


def sensitivity(trip_plain, trip_charged, out_step):
    """Input shift per volt of out_p - out_n, from a charge placed on the latch nodes.

    out_step is the change in out_p - out_n that the charge makes. A lower out_p acts as a lower
    input, so the trip point must move the other way. A shift of the same sign, or none, is an error.
    """
    shift = trip_charged - trip_plain
    if not (math.isfinite(shift) and math.isfinite(out_step)) or out_step == 0:
        raise NoiseError(f"trip shift {shift} V for a latch step of {out_step} V gives no sensitivity")
    value = -shift / out_step
    if value <= 0:
        raise NoiseError(f"a latch step of {out_step * 1e3:.4g} mV moved the trip point by {shift * 1e6:.4g} uV, "
                         "the wrong way or not at all")
    return value


def quadrature(*terms):
    for term in terms:
        if not (math.isfinite(term) and term >= 0):
            raise NoiseError(f"noise term {term} is not a magnitude")
    return math.sqrt(sum(term**2 for term in terms))
