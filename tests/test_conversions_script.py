import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import conversions  # noqa: E402
from meas import convert  # noqa: E402

HEADER = " ".join(convert.COLUMNS)
VALUES = [-1 + 0.25 * index for index in range(9)]


def table(codes):
    lines = [HEADER] + [f"{value} 0 {code} 1 10 0 -15e-12 -40e-9 13e-6 1.2" for value, code in zip(VALUES, codes)]
    return "\n".join(lines) + "\n"


def corner(out, name, codes=None):
    folder = out / "spec" / "convert" / name
    folder.mkdir(parents=True)
    if codes is not None:
        (folder / "convert.tab").write_text(table(codes))
    return folder


def run(out):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "conversions.py"), str(out)],
                          capture_output=True, text=True)


def test_every_folder_in_natural_order(tmp_path):
    for name in ("tt_sample_10", "tt_sample_2", "tt_sample_1"):
        corner(tmp_path, name, [72 + 110 * index for index in range(9)])
    assert [path.name for path in conversions.run_folders(tmp_path)] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_each_corner_prints_its_codes_and_power(tmp_path):
    corner(tmp_path, "tt", [72 + 110 * index for index in range(9)])
    shifted = [72 + 110 * index for index in range(9)]
    shifted[4] += 3
    corner(tmp_path, "ff_hot", shifted)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    tt = done.stdout.index("convert, tt")
    ff_hot = done.stdout.index("convert, ff_hot")
    assert "  515  " in done.stdout[ff_hot:tt]
    assert "  515  " not in done.stdout[tt:]
    assert done.stdout.count("analog_power_uw = ") == 2
    assert "error_max_lsb = 3" in done.stdout[ff_hot:tt]


def test_a_corner_without_table_fails(tmp_path):
    corner(tmp_path, "tt", [72 + 110 * index for index in range(9)])
    corner(tmp_path, "ss_cold")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "ss_cold" in done.stderr


def test_no_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        conversions.run_folders(tmp_path)
    assert run(tmp_path).returncode != 0


def test_garbled_table_fails(tmp_path):
    folder = corner(tmp_path, "tt")
    (folder / "convert.tab").write_text(HEADER + "\n-1 0 nine 1 10 0 -15e-12 -40e-9 13e-6 1.2\n")
    assert run(tmp_path).returncode != 0
