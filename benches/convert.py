#!/usr/bin/env python3
"""Whole-converter bench: nine sensor values and 0 pF at both trim ends on transistors, and the model fitted beside them.

    convert.py                     conversions, model fit and the model's agreement with them
    convert.py --conversions-only  conversions and their figures alone (sweeps)
    convert.py --codes-only        conversions that end once the code is taken, with no energy figures (low supply)
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import converter  # noqa: E402
import model as fitted  # noqa: E402
from meas import convert, model, search, table  # noqa: E402

JOBS = 3
RUNS = [(value, 0) for value in convert.VALUES_PF] + [(0, trim) for trim in convert.TRIM_ENDS]


def conversions(folder, code_only=False):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return converter.run_side_by_side(folder, "conversions", header, os.environ["SIGNOFF_NETLIST"], RUNS, JOBS,
                                      code_only)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversions-only", action="store_true")
    parser.add_argument("--codes-only", action="store_true")
    options = parser.parse_args()
    options.conversions_only |= options.codes_only
    folder = Path(os.environ["SIGNOFF_DIR"])

    if options.conversions_only:
        rows = conversions(folder, options.codes_only)
    else:
        # the fit's window search, static levels and noise beside the conversions, each in its own folder
        corner = fitted.Corner()
        with ThreadPoolExecutor(2) as pool:
            window = pool.submit(corner.window)
            levels = pool.submit(lambda: (corner.levels(), corner.noise()))
            rows = conversions(folder)
            (levels, noise), window = levels.result(), window.result()

    table.write(folder / "convert.tab", convert.CODE_COLUMNS if options.codes_only else convert.COLUMNS, rows)
    convert.main(folder)
    if not options.conversions_only:
        plain = {row["d_pf"]: row for row in rows if row["trim"] == 0}
        fitted.compare(corner, levels, noise, window, [plain[float(value)] for value in convert.VALUES_PF])
    print(f"retries = {converter.retries(rows)}")


if __name__ == "__main__":
    try:
        main()
    except (converter.ConversionError, search.SearchError, model.ModelError, table.TableError, KeyError, ValueError,
            OSError) as error:
        sys.exit(f"convert: {error}")
