"""Searches for a step in a simulated outcome, and the figures that ngspice prints."""

import math
import re
import subprocess


class SearchError(Exception):
    pass


def bisect(outcome, low, high, iterations):
    """The point where outcome(x) changes between low and high, as the middle of the final bracket.

    outcome is called with one number and returns a bool. Both ends are simulated first, and the
    search fails when they agree, because the bracket then holds no change that it could find.
    """
    if iterations < 1:
        raise SearchError("a bisection needs at least one iteration")
    if not (math.isfinite(low) and math.isfinite(high)) or low == high:
        raise SearchError(f"bracket {low} to {high} is not a range")

    at_low = bool(outcome(low))
    at_high = bool(outcome(high))
    if at_low == at_high:
        raise SearchError(f"no change between {low} and {high}: both give {at_low}")

    for _ in range(iterations):
        middle = (low + high) / 2
        if bool(outcome(middle)) == at_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def close_in(above, guess, resolution, limit, known=None):
    """A bracket no wider than resolution around the step of above(x), False below it and True above.

    guess() estimates the step from the outcomes so far, and known holds outcomes already found.
    Each new point is the estimate, kept at least 0.9 resolution inside the bracket, so that one
    more point closes the bracket whenever the estimate is that good. When two points in a row
    had to be moved that way, the estimate is not to be trusted: the next point halves a closed
    bracket, or doubles the step out of an open one. Returns the bracket (low, high).
    """
    outcomes = dict(known or {})
    margin = 0.9 * resolution
    moved = 0
    for _ in range(limit):
        below = [x for x, high in outcomes.items() if not high]
        over = [x for x, high in outcomes.items() if high]
        low = max(below) if below else None
        high = min(over) if over else None
        if low is not None and high is not None:
            if low > high:
                raise SearchError(f"the outcome is not monotonic: False at {low:.4g}, True at {high:.4g}")
            if high - low <= resolution:
                return low, high

        estimate = guess()
        if not math.isfinite(estimate):
            raise SearchError("the search estimate is not a number")
        step = margin * 2 ** max(moved - 1, 0)
        if low is not None and high is not None:
            point = min(max(estimate, low + margin), high - margin)
            if high - low < 2 * margin or moved >= 2:
                point = (low + high) / 2
        elif low is not None:
            point = max(estimate, low + step)
        elif high is not None:
            point = min(estimate, high - step)
        else:
            point = estimate
        moved = moved + 1 if point != estimate else 0
        if point in outcomes:
            point += -margin if outcomes[point] else margin
        outcomes[point] = bool(above(point))
    raise SearchError(f"no bracket of {resolution:.3g} after {limit} points")


_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)


def figures(text, names, optional=()):
    """The named figures from ngspice output, each printed as 'name = number'.

    A missing name, a name printed twice with different values, or a value that is not a finite
    number fails, since ngspice keeps an old value or prints garbage when a measure fails. Names in
    optional may be missing, for measures that fail by design (an edge that never comes).
    """
    names = list(names) + list(optional)
    found = {}
    for match in _FIGURE.finditer(text):
        name, value = match.group(1).lower(), match.group(2)
        if name not in names:
            continue
        try:
            number = float(value)
        except ValueError:
            raise SearchError(f"{name} is printed as {value!r}, not a number") from None
        if not math.isfinite(number):
            raise SearchError(f"{name} is {value}")
        if name in found and found[name] != number:
            raise SearchError(f"{name} is printed twice, as {found[name]} and {number}")
        found[name] = number

    missing = [name for name in names if name not in found and name not in optional]
    if missing:
        raise SearchError("missing from the simulator output: " + ", ".join(missing))
    return found


def simulate(folder, name, decks, names, optional=()):
    """Run decks, a list of (maximum step, deck text), in folder and read the named figures.

    The first deck runs as name; the next one runs, as name_stepSTEP, only when the one before stopped
    with 'timestep too small'. Each run's deck and log are kept. A non-zero exit, an error, a time
    step failure or an aborted simulation in the last run fails.
    """
    for index, (max_step, text) in enumerate(decks):
        run = name if index == 0 else f"{name}_step{max_step}"
        (folder / f"{run}.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", f"{run}.sp"], cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / f"{run}.log").write_text(output)
        if "timestep too small" not in output.lower():
            break

    if result.returncode != 0:
        raise SearchError(f"ngspice failed in {run} (exit {result.returncode})")
    if "timestep too small" in output.lower():
        raise SearchError(f"ngspice reports 'timestep too small' in {run}")
    for marker in ("Error", "simulation(s) aborted"):
        if marker in output:
            raise SearchError(f"ngspice reports '{marker}' in {run}")
    return figures(result.stdout, names, optional)
