import pytest

from meas import drift


def test_trim_cancels_the_offset():
    assert drift.trim_step(530, 512, 0) == -18
    assert drift.trim_step(497, 512, 0) == 15


def test_trim_correction_adds_to_the_present_trim():
    assert drift.trim_step(514, 512, -18) == -20
    assert drift.trim_step(511, 512, 15) == 16


def test_trim_past_the_range_fails():
    with pytest.raises(ValueError):
        drift.trim_step(600, 512, 0)
    with pytest.raises(ValueError):
        drift.trim_step(440, 512, 0)


def test_drift_is_the_largest_change_either_way():
    reference = {0: 512, 0.75: 842}
    cold = {0: 510, 0.75: 843}
    hot = {0: 513, 0.75: 846}
    assert drift.drift_lsb(reference, [cold, hot]) == 4
    assert drift.drift_lsb(reference, [hot, cold]) == 4
    assert drift.drift_lsb(reference, [{0: 505, 0.75: 842}, hot]) == 7


def test_no_drift():
    reference = {0: 512}
    assert drift.drift_lsb(reference, [{0: 512}, {0: 512}]) == 0


@pytest.mark.parametrize("reference, others", [
    ({}, [{0: 512}]),
    ({0: 512}, []),
    ({0: 512}, [{0.75: 842}]),
])
def test_missing_codes_fail(reference, others):
    with pytest.raises(ValueError):
        drift.drift_lsb(reference, others)
