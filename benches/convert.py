#!/usr/bin/env python3
"""Whole-converter bench: nine sensor values, and 0 pF at both trim ends, converted on transistors.

The eleven conversions are split into JOBS ngspice processes that run side by side, each in its
own folder. The rows are gathered into convert.tab in the bench's folder, and meas.convert prints the
figures from that table.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import converter  # noqa: E402
from meas import convert, table  # noqa: E402

JOBS = 3
RUNS = [(value, 0) for value in convert.VALUES_PF] + [(0, trim) for trim in convert.TRIM_ENDS]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    rows = converter.run_side_by_side(folder, "conversions", header, netlist_path, RUNS, JOBS)

    table.write(folder / "convert.tab", convert.COLUMNS, rows)
    convert.main(folder)
    print(f"retries = {converter.retries(rows)}")


if __name__ == "__main__":
    try:
        main()
    except (converter.ConversionError, table.TableError, KeyError, ValueError, OSError) as error:
        sys.exit(f"convert: {error}")
