#!/usr/bin/env python3
"""Offset bench: one conversion at 0 pF and trim 0, run once a corner or mismatch sample."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import converter  # noqa: E402
from meas import convert, offset, table  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    rows = converter.run(folder, "offset at zero sensor difference and trim 0", header, os.environ["SIGNOFF_NETLIST"],
                         [(0, 0)], code_only=True)

    table.write(folder / "convert.tab", convert.CODE_COLUMNS, rows)
    offset.main(folder)
    print(f"retries = {converter.retries(rows)}")


if __name__ == "__main__":
    try:
        main()
    except (converter.ConversionError, table.TableError, KeyError, ValueError, OSError) as error:
        sys.exit(f"offset: {error}")
