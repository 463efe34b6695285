"""Supply power from a conversion's charge and the idle current of a transient."""


def energy_pj(charge_c, supply_v):
    """Energy drawn from a supply that delivered the charge. ngspice gives a source's current into its + terminal,
    so a supply that delivers charge shows it negative."""
    if supply_v <= 0:
        raise ValueError(f"supply of {supply_v} V")
    energy = -charge_c * supply_v * 1e12
    if energy < 0:
        raise ValueError(f"the supply took in {-energy:.4g} pJ over a conversion; check the sign of its current")
    return energy


def average_power(energy_per_conversion_pj, idle_power_w, conversion_s, rate_hz):
    """Mean power at a conversion rate: each period is one conversion and idle time for the rest."""
    period = 1 / rate_hz
    if not 0 < conversion_s < period:
        raise ValueError(f"a {conversion_s * 1e6:.3g} us conversion does not fit a {period * 1e6:.3g} us period")
    if energy_per_conversion_pj < 0 or idle_power_w < 0:
        raise ValueError("negative energy or idle power")
    return (energy_per_conversion_pj * 1e-12 + idle_power_w * (period - conversion_s)) / period
