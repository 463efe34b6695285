import pytest

from meas import convert, offset, table


def write(tmp_path, lines):
    path = tmp_path / "convert.tab"
    path.write_text("\n".join([" ".join(convert.COLUMNS), *lines]) + "\n")
    return table.read(path, convert.COLUMNS)


@pytest.mark.parametrize("code, expected", [(512, 0), (530, 18), (497, -15)])
def test_offset_is_the_code_less_mid_code(tmp_path, code, expected):
    rows = write(tmp_path, [f"0 0 {code} 1 10 0 -15e-12 -40e-9 15.5e-6 1.2"])
    assert offset.offset_lsb(rows) == expected


@pytest.mark.parametrize("line", [
    "0 0 512 0 10 0 -15e-12 -40e-9 15.5e-6 1.2",
    "0.25 0 512 1 10 0 -15e-12 -40e-9 15.5e-6 1.2",
    "0 60 512 1 10 0 -15e-12 -40e-9 15.5e-6 1.2",
])
def test_wrong_or_unfinished_conversion_fails(tmp_path, line):
    with pytest.raises(ValueError):
        offset.offset_lsb(write(tmp_path, [line]))


def test_two_rows_fail(tmp_path):
    line = "0 0 512 1 10 0 -15e-12 -40e-9 15.5e-6 1.2"
    with pytest.raises(ValueError):
        offset.offset_lsb(write(tmp_path, [line, line]))
