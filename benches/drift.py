#!/usr/bin/env python3
"""Code drift after a one-point trim at 27 C (command bench: one ngspice process a conversion, side by side)."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import converter  # noqa: E402
from meas import convert, drift  # noqa: E402

REFERENCE_C = 27
OTHER_C = (-20, 85)
CAPACITANCES_PF = (0, 0.75)
MID_CODE = 512
TRIM_PASSES = 3


def convert_at(temperature, runs, name):
    """Convert each (capacitance, trim) at one temperature and return the rows of convert.tab."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    header, count = re.subn(r"(?m)^\.temp .*$", f".temp {temperature}", header)
    if count != 1:
        raise RuntimeError("the corner header has no single .temp line to set")
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    rows = converter.run_side_by_side(folder, f"drift run at {temperature} C", header, os.environ["SIGNOFF_NETLIST"],
                                      runs, len(runs), code_only=True)
    if convert.faults(rows):
        raise RuntimeError(f"a conversion at {temperature} C did not finish; see {folder}")
    return rows


def codes(rows):
    return {row["d_pf"]: row["code"] for row in rows}


def main():
    # one-point trim at 0 pF, starting from trim 0
    trim = 0
    retries = 0
    for attempt in range(TRIM_PASSES):
        zero = convert_at(REFERENCE_C, [(0, trim)], f"reference{attempt}")
        retries += converter.retries(zero)
        code = codes(zero)[0]
        if abs(code - MID_CODE) <= 1:
            break
        trim = drift.trim_step(code, MID_CODE, trim)
    else:
        raise RuntimeError(f"the trim search ended at code {code:.0f}, not {MID_CODE}")

    # the other capacitances at the final trim, and the other temperatures, side by side
    rest = [value for value in CAPACITANCES_PF if value != 0]
    with ThreadPoolExecutor(1 + len(OTHER_C)) as pool:
        final = pool.submit(convert_at, REFERENCE_C, [(value, trim) for value in rest], "reference_rest")
        jobs = [pool.submit(convert_at, temperature, [(value, trim) for value in CAPACITANCES_PF], f"at{temperature}")
                for temperature in OTHER_C]
        rest_rows = final.result()
        others = [job.result() for job in jobs]
    reference = zero + rest_rows
    retries += converter.retries(rest_rows) + sum(converter.retries(rows) for rows in others)
    conversions = attempt + 1 + len(rest_rows) + sum(len(rows) for rows in others)
    others = [codes(rows) for rows in others]

    print("  temp_c  " + "  ".join(f"{value:+.2f}pF" for value in CAPACITANCES_PF))
    for temperature, found in zip((REFERENCE_C, *OTHER_C), (codes(reference), *others)):
        print(f"  {temperature:+6d}  " + "  ".join(f"{found[value]:7.0f}" for value in CAPACITANCES_PF))
    print(f"trim_found = {trim}")
    print(f"drift_lsb = {drift.drift_lsb(codes(reference), others):.6g}")
    print(f"conversions = {conversions}")
    print(f"retries = {retries}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError) as error:
        sys.exit(f"drift: {error}")
