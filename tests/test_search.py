import pytest

from meas import search


def test_step_is_found_within_the_final_bracket():
    calls = []

    def above(x):
        calls.append(x)
        return x > 0.37

    found = search.bisect(above, 0.0, 1.0, 12)
    assert found == pytest.approx(0.37, abs=1.0 / 2**12)
    assert len(calls) == 14


def test_falling_step_and_reversed_bracket():
    assert search.bisect(lambda x: x < -0.2, 1.0, -1.0, 16) == pytest.approx(-0.2, abs=1e-4)


def test_a_factor_of_two_is_caught():
    found = search.bisect(lambda x: x > 0.11, 0.0, 0.5, 10)
    assert found == pytest.approx(0.11, rel=0.01)
    assert not found == pytest.approx(0.22, rel=0.2)


def test_bracket_without_a_change_fails():
    with pytest.raises(search.SearchError, match="no change"):
        search.bisect(lambda x: x > 2.0, 0.0, 1.0, 8)


def test_empty_bracket_and_no_iterations_fail():
    with pytest.raises(search.SearchError):
        search.bisect(lambda x: x > 0.5, 1.0, 1.0, 8)
    with pytest.raises(search.SearchError):
        search.bisect(lambda x: x > 0.5, 0.0, 1.0, 0)


def test_figures_are_read_from_simulator_output():
    text = "Circuit: core\nvdiff               =  1.234000e-04 at=  2.00e-06\nflag = 1.2\n"
    assert search.figures(text, ["vdiff", "flag"]) == {"vdiff": pytest.approx(1.234e-4), "flag": 1.2}


def test_missing_figure_fails():
    with pytest.raises(search.SearchError, match="flag"):
        search.figures("vdiff = 1e-4\n", ["vdiff", "flag"])


def test_garbled_figure_fails():
    with pytest.raises(search.SearchError, match="not a number"):
        search.figures("vdiff = failed\nflag = 0\n", ["vdiff", "flag"])
    with pytest.raises(search.SearchError):
        search.figures("vdiff = nan\nflag = 0\n", ["vdiff", "flag"])


def test_conflicting_figures_fail():
    with pytest.raises(search.SearchError, match="twice"):
        search.figures("flag = 0\nflag = 1.2\n", ["flag"])


PRINTING_DECK = """figure deck
V1 a 0 1
R1 a 0 1k
.control
op
echo level = 0.25
.endc
.end
"""


def test_simulate_reads_figures_and_keeps_the_run(tmp_path):
    found = search.simulate(tmp_path, "run001", [("5n", PRINTING_DECK)], ["level"])
    assert found == {"level": 0.25}
    assert (tmp_path / "run001.sp").is_file() and (tmp_path / "run001.log").is_file()


def test_simulate_fails_on_a_broken_deck(tmp_path):
    broken = PRINTING_DECK.replace("R1 a 0 1k", "R1 a 0 nonsense_value")
    with pytest.raises(search.SearchError):
        search.simulate(tmp_path, "run001", [("5n", broken)], ["level"])


def test_close_in_needs_two_points_when_the_estimate_is_good():
    calls = []

    def above(x):
        calls.append(x)
        return x > 0.3712

    low, high = search.close_in(above, lambda: 0.37, 0.01, 10)
    assert low < 0.3712 < high
    assert high - low <= 0.01
    assert len(calls) == 2


def test_close_in_starts_from_known_outcomes_and_survives_a_poor_estimate():
    calls = []

    def above(x):
        calls.append(x)
        return x > 0.61

    low, high = search.close_in(above, lambda: 0.0, 0.01, 20, known={0.0: False, 1.0: True})
    assert low < 0.61 < high
    assert high - low <= 0.01
    assert 0.0 not in calls and 1.0 not in calls
    assert len(calls) <= 12


def test_close_in_steps_out_of_an_open_bracket():
    low, high = search.close_in(lambda x: x > 0.9, lambda: 0.0, 0.01, 20, known={0.0: False})
    assert low < 0.9 < high and high - low <= 0.01


def test_close_in_fails_within_its_limit_and_on_a_step_that_is_not_monotonic():
    with pytest.raises(search.SearchError, match="no bracket"):
        search.close_in(lambda x: x > 0.5, lambda: 0.0, 1e-6, 3, known={0.0: False, 1.0: True})
    with pytest.raises(search.SearchError, match="not monotonic"):
        search.close_in(lambda x: x > 0.5, lambda: 0.2, 0.01, 5, known={0.0: True, 1.0: False})
