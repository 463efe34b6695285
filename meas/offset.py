"""Offset of one conversion at zero sensor difference (run as signoff's post script)."""

import os
import sys

from meas import convert, table

MID_CODE = 512


def offset_lsb(rows):
    if len(rows) != 1 or rows[0]["d_pf"] != 0 or rows[0]["trim"] != 0:
        raise ValueError("the offset table must hold one conversion at 0 pF and trim 0")
    if convert.faults(rows):
        raise ValueError("the offset conversion did not finish")
    return rows[0]["code"] - MID_CODE


def main(folder):
    rows = table.read(os.path.join(folder, "convert.tab"), convert.CODE_COLUMNS)
    print(f"offset_lsb = {offset_lsb(rows):.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR") or sys.argv[1])
    except (IndexError, ValueError) as error:
        sys.exit(f"offset: {error}")
