import pytest

from meas import convert, table

HEADER = " ".join(convert.COLUMNS)


def row(d_pf, code, trim=0, done=1, decisions=10, mts=0, charge=-15e-12, idle=-40e-9):
    return f"{d_pf} {trim} {code} {done} {decisions} {mts} {charge} {idle} 13e-6 1.2"


def nine(codes):
    values = [-1 + 0.25 * index for index in range(9)]
    return [row(value, code) for value, code in zip(values, codes)]


def write(tmp_path, lines):
    path = tmp_path / "convert.tab"
    path.write_text("\n".join([HEADER, *lines]) + "\n")
    return path


IDEAL = [72 + 110 * index for index in range(9)]


TRIMMED = [row(0, IDEAL[4] - 60, trim=-60), row(0, IDEAL[4] + 60, trim=60)]


def test_clean_run(tmp_path):
    rows = table.read(write(tmp_path, nine(IDEAL) + TRIMMED), convert.COLUMNS)
    figures = convert.summary(rows)
    assert figures["function_faults"] == 0
    assert figures["error_max_lsb"] == pytest.approx(0)
    assert figures["energy_max_pj"] == pytest.approx(18)
    # 0.18 uW of conversions and 48 nW idle for 87% of the time
    assert figures["analog_power_uw"] == pytest.approx(0.18 + 0.048 * 0.87)


def test_error_after_the_endpoint_fit(tmp_path):
    codes = list(IDEAL)
    codes[4] += 2
    rows = table.read(write(tmp_path, nine(codes)), convert.COLUMNS)
    assert convert.summary(rows)["error_max_lsb"] == pytest.approx(2)


def test_unfinished_and_out_of_order_conversions_count(tmp_path):
    lines = nine(IDEAL)
    lines[3] = row(-0.25, IDEAL[3], done=0)
    lines[6] = row(0.5, IDEAL[4] - 5)
    rows = table.read(write(tmp_path, lines), convert.COLUMNS)
    assert convert.faults(rows) == 2


def test_missing_conversions_count(tmp_path):
    lines = nine(IDEAL)[:-1] + [row(0, IDEAL[4] + 60, trim=60)]
    rows = table.read(write(tmp_path, lines), convert.COLUMNS)
    assert convert.summary(rows)["function_faults"] == 2


def test_short_conversion_without_flag_counts(tmp_path):
    lines = nine(IDEAL)
    lines[2] = row(-0.5, IDEAL[2], decisions=4, mts=0)
    lines[5] = row(0.25, IDEAL[5], decisions=4, mts=1)
    rows = table.read(write(tmp_path, lines), convert.COLUMNS)
    assert convert.faults(rows) == 1


@pytest.mark.parametrize("trim, shift, faults", [(60, 60, 0), (-60, -60, 0), (60, -60, 1), (-60, 60, 1), (60, 30, 1)])
def test_trim_shift(tmp_path, trim, shift, faults):
    lines = nine(IDEAL) + [row(0, IDEAL[4] + shift, trim=trim)]
    rows = table.read(write(tmp_path, lines), convert.COLUMNS)
    assert convert.faults(rows) == faults


def test_worst_energy_is_taken_in_either_order(tmp_path):
    for energies in ([-10e-12, -20e-12], [-20e-12, -10e-12]):
        lines = nine(IDEAL)
        lines[0] = row(-1, IDEAL[0], charge=energies[0])
        lines[8] = row(1, IDEAL[8], charge=energies[1])
        rows = table.read(write(tmp_path, lines), convert.COLUMNS)
        assert convert.summary(rows)["energy_max_pj"] == pytest.approx(24)


def test_missing_table_fails(tmp_path):
    with pytest.raises(table.TableError):
        table.read(tmp_path / "convert.tab", convert.COLUMNS)


@pytest.mark.parametrize("lines", [
    [],
    ["-1 0 72 1 10 0 -15e-12 -40e-9 13e-6"],
    ["-1 0 seventy 1 10 0 -15e-12 -40e-9 13e-6 1.2"],
    ["-1 0 nan 1 10 0 -15e-12 -40e-9 13e-6 1.2"],
])
def test_garbled_table_fails(tmp_path, lines):
    with pytest.raises(table.TableError):
        table.read(write(tmp_path, lines), convert.COLUMNS)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "convert.tab"
    path.write_text("d_pf code\n0 512\n")
    with pytest.raises(table.TableError):
        table.read(path, convert.COLUMNS)


def test_main_fails_without_its_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(table.TableError):
        convert.main(str(tmp_path))


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, nine(IDEAL) + TRIMMED)
    convert.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "function_faults = 0" in out
    assert "error_max_lsb = 0" in out


def test_written_table_reads_back(tmp_path):
    rows = [{name: float(index + position) for position, name in enumerate(convert.COLUMNS)} for index in range(3)]
    rows[1]["charge_c"] = -2.74039e-11
    table.write(tmp_path / "convert.tab", convert.COLUMNS, rows)
    assert table.read(tmp_path / "convert.tab", convert.COLUMNS) == rows


def test_codes_alone_give_no_energy_figures(tmp_path):
    lines = [" ".join(convert.CODE_COLUMNS)]
    lines += [f"{-1 + 0.25 * index} 0 {code} 1 10 0 13e-6 1.2" for index, code in enumerate(IDEAL)]
    path = tmp_path / "convert.tab"
    path.write_text("\n".join(lines) + "\n")
    rows = table.read(path, convert.CODE_COLUMNS)
    figures = convert.summary(rows)
    assert figures["function_faults"] == 2
    printed = convert.report(rows, figures)
    assert "error_max_lsb = 0" in printed
    assert not any(name in printed for name in convert.ENERGY_FIGURES)
