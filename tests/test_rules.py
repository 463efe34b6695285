import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rules.py"
CASES = ROOT / "tests" / "cases"


def build(case, folder):
    """Draws a case file into a GDS in folder and returns its path."""
    layout = db.Layout()
    cell = None
    for number, line in enumerate((CASES / case).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if words[0] == "dbu":
                layout.dbu = float(words[1])
            elif words[0] == "cell":
                cell = layout.create_cell(words[1])
            elif words[0] == "ref":
                child = layout.cell(words[1])
                x, y = float(words[2]), float(words[3])
                angle = float(words[4]) if len(words) > 4 else 0
                cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, angle, False, x, y)))
            else:
                layer, datatype = (int(value) for value in words[1].split("/"))
                left, bottom, right, top = (float(value) for value in words[2:6])
                cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
        except (AttributeError, IndexError, ValueError) as error:
            raise ValueError(f"{case} line {number}: {line!r}") from error
    path = folder / (Path(case).stem + ".gds")
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=60
    )


def counts(output):
    return {name: int(value) for name, value in re.findall(r"^(\w+_violations) = (\d+)$", output, re.M)}


def rules_listed(output):
    return sorted(re.findall(r"^  (\S+)  ", output, re.M))


def test_cases_say_whose_they_are():
    for case in CASES.glob("*.txt"):
        assert case.read_text().startswith("# Test case of the project's own"), case.name


def test_one_latch_up_violation(tmp_path):
    result = run(build("lu_b_one.txt", tmp_path), "lu_b_one")
    assert counts(result.stdout) == {"lu_b_violations": 1, "wide_metal_violations": 0}, result.stdout
    assert rules_listed(result.stdout) == ["LU.b"]
    assert "(16.500, 16.500) to (17.000, 17.000) um" in result.stdout
    assert result.returncode == 1


def test_one_wide_metal_violation_of_each_kind(tmp_path):
    result = run(build("wide_metal_each.txt", tmp_path), "wide_metal_each")
    assert counts(result.stdout) == {"lu_b_violations": 0, "wide_metal_violations": 4}, result.stdout
    assert rules_listed(result.stdout) == ["M1.e", "M2.f", "M3.e", "TM2.bR"]
    assert "Metal1 space 0.200 um" in result.stdout
    assert "Metal3 space 0.230 um" in result.stdout
    assert "Metal2 space 0.500 um" in result.stdout
    assert "TopMetal2 space 4.000 um" in result.stdout
    assert result.returncode == 1


def test_clean_layout(tmp_path):
    result = run(build("clean.txt", tmp_path), "clean")
    assert counts(result.stdout) == {"lu_b_violations": 0, "wide_metal_violations": 0}, result.stdout
    assert result.returncode == 0


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds", "clean")
    assert result.returncode == 2
    assert counts(result.stdout) == {}
    assert "no such file" in result.stderr


def test_missing_cell_fails(tmp_path):
    result = run(build("clean.txt", tmp_path), "cdc_core")
    assert result.returncode == 2
    assert counts(result.stdout) == {}
    assert "no cell named cdc_core" in result.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    result = run(path, "clean")
    assert result.returncode == 2
    assert counts(result.stdout) == {}


def test_cell_without_checked_layers_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("other")
    cell.shapes(layout.layer(200, 0)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "other.gds"
    layout.write(str(path))
    result = run(path, "other")
    assert result.returncode == 2
    assert counts(result.stdout) == {}
