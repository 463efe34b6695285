#!/usr/bin/env python3
"""Prints the convert bench's table of each corner or mismatch sample of one signoff sim run."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import convert  # noqa: E402


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def run_folders(out):
    """The convert bench's corner or sample folders under a signoff sim --out folder, in natural order."""
    bench = Path(out) / "spec" / "convert"
    folders = sorted((path for path in bench.glob("*") if path.is_dir()), key=lambda path: natural(path.name))
    if not folders:
        raise FileNotFoundError(f"{bench} holds no run of the convert bench")
    return folders


def main(out):
    missing = []
    for folder in run_folders(out):
        print(f"convert, {folder.name}")
        if not (folder / "convert.tab").is_file():
            print(f"  no convert.tab: the bench failed here, see {folder / 'command.log'}")
            missing.append(folder.name)
            continue
        convert.main(folder)
    if missing:
        raise RuntimeError(f"no table for {', '.join(missing)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except IndexError:
        sys.exit("usage: conversions.py SIGNOFF_SIM_OUT_FOLDER")
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"conversions: {error}")
