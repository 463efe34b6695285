"""One-point offset trim and code drift over temperature."""

TRIM_LIMIT = 60


def trim_step(code, target, trim):
    """The trim that moves a code to the target, since the code rises one LSB for each trim step."""
    wanted = trim + target - code
    if abs(wanted) > TRIM_LIMIT:
        raise ValueError(f"a trim of {wanted:+.0f} is past the trim range of +-{TRIM_LIMIT}")
    return int(round(wanted))


def drift_lsb(reference, others):
    """Largest code change from the reference temperature, over every capacitance and temperature.
    Both arguments map a capacitance to its code; others holds one such map for each other temperature."""
    if not reference or not others:
        raise ValueError("drift needs codes at the reference and at other temperatures")
    worst = 0
    for codes in others:
        if set(codes) != set(reference):
            raise ValueError("each temperature must convert the same capacitances")
        worst = max(worst, *(abs(codes[key] - reference[key]) for key in reference))
    return worst
