import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import converter  # noqa: E402


def fake_run(folder, title, header, netlist_path, runs, code_only=False):
    """Stands in for one ngspice process: a row for each run, carrying the folder it ran in."""
    return [{"d_pf": float(value), "trim": float(trim), "folder": Path(folder).name} for value, trim in runs]


@pytest.fixture
def no_ngspice(monkeypatch):
    monkeypatch.setattr(converter, "run", fake_run)


RUNS = [(-1, 0), (-0.5, 0), (0, 0), (0.5, 0), (1, 0), (0, -60), (0, 60)]


@pytest.mark.parametrize("jobs", [1, 2, 3, 7])
def test_rows_come_back_in_the_order_of_the_runs(tmp_path, no_ngspice, jobs):
    rows = converter.run_side_by_side(tmp_path, "t", "", "n", RUNS, jobs)
    assert [(row["d_pf"], row["trim"]) for row in rows] == [(float(v), float(t)) for v, t in RUNS]
    assert len({row["folder"] for row in rows}) == jobs


def test_runs_are_spread_over_the_processes(tmp_path, no_ngspice):
    rows = converter.run_side_by_side(tmp_path, "t", "", "n", RUNS, 3)
    assert [row["folder"] for row in rows] == ["part0", "part1", "part2", "part0", "part1", "part2", "part0"]


@pytest.mark.parametrize("jobs", [0, 8])
def test_a_split_that_does_not_fit_fails(tmp_path, no_ngspice, jobs):
    with pytest.raises(converter.ConversionError):
        converter.run_side_by_side(tmp_path, "t", "", "n", RUNS, jobs)


def test_deck_lists_values_and_trims_in_order():
    deck = converter.deck("title", "* header", "/x/cells.spice", [(-0.75, 0), (0, -60), (1, 60)])
    assert "set values = ( -0.75 0 1 )" in deck
    assert "set trims = ( 0 -60 60 )" in deck
    assert ".include /x/cells.spice" in deck
    assert deck.index("* header") < deck.index(".include /x/cells.spice") < deck.index(".control")


HEADER = "d_pf trim code done decisions mts charge_c idle_current_a conversion_s vdd\n"
AT_MINUS_ONE = "-1 0 90 1 9 1 -2e-11 -5e-09 1.55e-05 1.2\n"
AT_PLUS_ONE = "1 0 934 1 10 0 -2e-11 -5e-09 1.55e-05 1.2\n"


def fake_ngspice(tmp_path, monkeypatch, script):
    """Puts a shell script named ngspice first on the path."""
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / "ngspice"
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")


def writes_table(rows):
    return f"cat > convert.tab <<'EOF'\n{HEADER}{rows}EOF\n"


def test_a_table_with_the_runs_in_order_is_read(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, writes_table(AT_MINUS_ONE + AT_PLUS_ONE))
    rows = converter.run(tmp_path / "run", "in order", "* header", "/x/cells.spice", [(-1, 0), (1, 0)])
    assert [row["code"] for row in rows] == [90, 934]


def test_a_table_with_the_runs_swapped_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, writes_table(AT_PLUS_ONE + AT_MINUS_ONE))
    with pytest.raises(converter.ConversionError):
        converter.run(tmp_path / "run", "swapped", "* header", "/x/cells.spice", [(-1, 0), (1, 0)])


def test_a_missing_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, writes_table(AT_MINUS_ONE))
    with pytest.raises(converter.ConversionError):
        converter.run(tmp_path / "run", "short", "* header", "/x/cells.spice", [(-1, 0), (1, 0)])


def test_an_ngspice_error_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, writes_table(AT_MINUS_ONE) + "echo 'Error: no such vector v(code9)'\n")
    with pytest.raises(converter.ConversionError):
        converter.run(tmp_path / "run", "broken", "* header", "/x/cells.spice", [(-1, 0)])


# Stand-in for ngspice that converts every value of the deck except those listed for its step setting,
# which stop as a real transient does: a line in stopped.tab, the solver's message and exit code 1.
STOPPING_NGSPICE = """#!{python}
import re, sys
deck = open("convert.sp").read()
values = re.search(r"set values = \\( (.*) \\)", deck)[1].split()
trims = re.search(r"set trims = \\( (.*) \\)", deck)[1].split()
setting = "trap" if "method=trap" in deck else "tight" if "set max_step = 5n" in deck else "first"
stops = {stops}[setting]
with open("convert.sp.log", "a") as log:
    log.write(setting + " " + " ".join(values) + "\\n")
rows = open("convert.tab", "w")
rows.write("{header}")
stopped = open("stopped.tab", "w")
stopped.write("d_pf trim stopped_s\\n")
for value, trim in zip(values, trims):
    if float(value) in stops:
        print("doAnalyses: TRAN:  Timestep too small; time = 1.3018e-05, timestep = 1.25e-20: cause unrecorded.")
        print("tran simulation(s) aborted")
        stopped.write(value + " " + trim + " 1.3018e-05\\n")
    else:
        code = {codes}.get(float(value), 512)
        rows.write(value + " " + trim + " " + str(code) + " 1 10 0 -2e-11 -5e-09 1.55e-05 1.2\\n")
{extra}
if float(values[-1]) in stops:
    print("Error: incomplete or empty netlist")
    print("       or no \\".plot\\", \\".print\\", or \\".fourier\\" lines in batch mode;")
    print("no simulations run!")
sys.exit(1 if any(float(value) in stops for value in values) else 0)
"""


def stopping_ngspice(tmp_path, monkeypatch, stops, codes=None, extra=""):
    fake_ngspice(tmp_path, monkeypatch, "")
    (tmp_path / "bin" / "ngspice").write_text(STOPPING_NGSPICE.format(
        python=sys.executable, stops=stops, codes=codes or {}, header=HEADER.replace("\n", "\\n"), extra=extra))


def attempts(folder):
    """Step setting and values of each ngspice process, first try then retries."""
    logs = [folder / "convert.sp.log"] + sorted(folder.glob("retry*/convert.sp.log"))
    return [line.split() for log in logs if log.is_file() for line in log.read_text().splitlines()]


def test_a_stopped_run_alone_is_retried_with_tighter_steps(tmp_path, monkeypatch):
    stopping_ngspice(tmp_path, monkeypatch, {"first": [-0.5], "tight": [], "trap": []})
    rows = converter.run(tmp_path / "run", "stops once", "* header", "/x/cells.spice", [(-1, 0), (-0.5, 0), (1, 0)])
    assert [(row["d_pf"], row["retries"]) for row in rows] == [(-1, 0), (-0.5, 1), (1, 0)]
    assert converter.retries(rows) == 1
    assert attempts(tmp_path / "run") == [["first", "-1", "-0.5", "1"], ["tight", "-0.5"]]


def test_the_second_retry_changes_the_integration_method(tmp_path, monkeypatch):
    stopping_ngspice(tmp_path, monkeypatch, {"first": [-0.5, 1], "tight": [1], "trap": []})
    rows = converter.run(tmp_path / "run", "stops twice", "* header", "/x/cells.spice", [(-0.5, 0), (1, 0)])
    assert [row["retries"] for row in rows] == [1, 2]
    assert converter.retries(rows) == 3
    assert attempts(tmp_path / "run") == [["first", "-0.5", "1"], ["tight", "-0.5", "1"], ["trap", "1"]]


def test_a_run_that_stops_after_the_last_retry_fails(tmp_path, monkeypatch):
    stopping_ngspice(tmp_path, monkeypatch, {"first": [1], "tight": [1], "trap": [1]})
    with pytest.raises(converter.ConversionError, match="after 2 retries"):
        converter.run(tmp_path / "run", "always stops", "* header", "/x/cells.spice", [(-1, 0), (1, 0)])
    assert len(attempts(tmp_path / "run")) == 3


def test_a_wrong_code_is_never_retried(tmp_path, monkeypatch):
    stopping_ngspice(tmp_path, monkeypatch, {"first": [], "tight": [], "trap": []}, codes={1: 3})
    rows = converter.run(tmp_path / "run", "wrong code", "* header", "/x/cells.spice", [(-1, 0), (1, 0)])
    assert [row["code"] for row in rows] == [512, 3]
    assert converter.retries(rows) == 0
    assert len(attempts(tmp_path / "run")) == 1


def test_another_error_beside_a_stop_fails_without_a_retry(tmp_path, monkeypatch):
    stopping_ngspice(tmp_path, monkeypatch, {"first": [1], "tight": [], "trap": []},
                     extra='print("Error: no such vector v(code9)")')
    with pytest.raises(converter.ConversionError, match="ngspice failed"):
        converter.run(tmp_path / "run", "broken", "* header", "/x/cells.spice", [(-1, 0), (1, 0)])
    assert len(attempts(tmp_path / "run")) == 1


def test_a_stop_of_the_last_run_may_end_the_log_with_an_error(tmp_path, monkeypatch):
    stopping_ngspice(tmp_path, monkeypatch, {"first": [1], "tight": [], "trap": []})
    rows = converter.run(tmp_path / "run", "last stops", "* header", "/x/cells.spice", [(-1, 0), (1, 0)])
    assert [row["retries"] for row in rows] == [0, 1]
    assert "no simulations run" in (tmp_path / "run" / "convert.log").read_text()


def test_the_end_error_without_a_stop_of_the_last_run_fails(tmp_path, monkeypatch):
    stopping_ngspice(tmp_path, monkeypatch, {"first": [-1], "tight": [], "trap": []},
                     extra='print("Error: incomplete or empty netlist")')
    with pytest.raises(converter.ConversionError, match="ngspice failed"):
        converter.run(tmp_path / "run", "early stop", "* header", "/x/cells.spice", [(-1, 0), (1, 0)])


def test_a_stop_that_names_no_run_fails(tmp_path, monkeypatch):
    stopping_ngspice(tmp_path, monkeypatch, {"first": [], "tight": [], "trap": []},
                     extra='print("tran simulation(s) aborted")')
    with pytest.raises(converter.ConversionError):
        converter.run(tmp_path / "run", "unlisted stop", "* header", "/x/cells.spice", [(-1, 0)])


def test_a_retry_deck_carries_its_step_setting():
    tight, trap = (converter.deck("t", "* header", "/x/cells.spice", [(0, 0)], setting)
                   for setting in converter.SETTINGS[1:])
    assert "set max_step = 5n" in tight and "set xtrtol = 1" in tight
    assert ".option reltol=2e-5" in tight
    assert ".option method=trap" in trap
    assert trap.index(".option method=trap") < trap.index("\n.control\n")
    assert "set max_step" not in converter.deck("t", "* header", "/x/cells.spice", [(0, 0)])
