import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detector  # noqa: E402

TRIP = -0.66e-15
LSB = 2.3e-15
TAU = 1.0e-10
THRESHOLD = 2.2e-11


def trip_run(dsens, fine=True):
    """A run whose growth is linear in the distance from TRIP, larger at each later time."""
    growth = [2e13 * (dsens - TRIP) * 4**index for index in range(len(detector.GROWTH_NS))]
    return {"dsens": dsens, "drop_joined": False, "fine": fine, "high": dsens > TRIP, "growth": growth,
            "vdiff_code512": 2.16e11 * dsens}


def raced_run(distance, sign, below=0.27, above=0.32):
    """A run at distance LSB from TRIP whose race follows one time constant, flagged inside the boundary."""
    boundary = above if sign > 0 else below
    race = THRESHOLD - TAU * math.log(distance / boundary)
    return {"dsens": TRIP + sign * distance * LSB, "race": race, "flag": race > THRESHOLD}


def test_trip_guess_finds_a_linear_zero_from_two_runs():
    runs = [trip_run(0.0), trip_run(-1.3e-15)]
    assert detector.trip_guess(runs) == pytest.approx(TRIP, abs=1e-19)


def test_trip_guess_uses_one_coarse_run_only_for_a_first_estimate():
    guess = detector.trip_guess([trip_run(0.0, fine=False)])
    assert guess == pytest.approx(-2e13 * -TRIP / detector.GROWTH_SLOPE_GUESS)
    runs = [trip_run(5e-15, fine=False), trip_run(0.1e-15), trip_run(-1.0e-15)]
    assert detector.trip_guess(runs) == pytest.approx(TRIP, abs=1e-19)


def test_flag_guess_lands_on_each_boundary():
    runs = [raced_run(0.3, 1), raced_run(0.004, 1), raced_run(0.25, -1), raced_run(0.002, -1),
            raced_run(0.35, 1), raced_run(0.29, -1)]
    assert detector.flag_guess(runs, TRIP, LSB, 1) == pytest.approx(0.32, rel=0.01)
    assert detector.flag_guess(runs, TRIP, LSB, -1) == pytest.approx(0.27, rel=0.01)


def test_flag_guess_without_races_falls_back():
    assert detector.flag_guess([], TRIP, LSB, 1) == detector.FLAG_GUESS


def test_input_gain_is_the_slope_through_every_run():
    runs = [trip_run(dsens) for dsens in (-1e-15, 0.0, 0.5e-15)]
    assert detector.input_gain(runs) == pytest.approx(2.16e11)
    with pytest.raises(detector.search.SearchError):
        detector.input_gain(runs[:1])


def test_trip_guess_steps_from_a_long_race_by_a_little():
    near = {**trip_run(TRIP + 0.1e-15), "race": 3e-10}
    near["growth"] = [-0.01] * len(detector.GROWTH_NS)
    far = {**trip_run(TRIP + 1.5e-15), "race": -2e-10}
    far["growth"] = [-0.02] * len(detector.GROWTH_NS)
    step = near["dsens"] - detector.trip_guess([near, far])
    assert 0.1e-15 < step < 0.5e-15


def test_flag_guess_borrows_the_far_side_race_near_the_threshold():
    runs = [raced_run(0.001, 1), raced_run(0.002, 1), raced_run(0.3, -1), raced_run(0.31, -1)]
    for run in runs[:2]:
        run["race"] += 5e-10
    assert detector.flag_guess(runs, TRIP, LSB, 1) == pytest.approx(0.27, rel=0.05)


def test_trip_guess_splits_a_near_bracket_by_the_races():
    low = {**trip_run(TRIP - 0.1e-15), "race": 3e-10}
    high = {**trip_run(TRIP + 0.3e-15), "race": 3e-10 - detector.RACE_TAU * math.log(3)}
    assert detector.trip_guess([low, high]) == pytest.approx(TRIP, abs=1e-20)
