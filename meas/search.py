"""Bisection for a step in a simulated outcome, and the figures that ngspice prints."""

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


_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)


def figures(text, names):
    """The named figures from ngspice output, each printed as 'name = number'.

    A missing name, a name printed twice with different values, or a value that is not a finite
    number fails, since ngspice keeps an old value or prints garbage when a measure fails.
    """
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

    missing = [name for name in names if name not in found]
    if missing:
        raise SearchError("missing from the simulator output: " + ", ".join(missing))
    return found


def simulate(folder, name, decks, names):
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
    return figures(result.stdout, names)
