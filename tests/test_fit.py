import pytest

from meas import fit


def test_straight_line_has_no_error():
    inputs = [-1, -0.5, 0, 0.5, 1]
    codes = [100, 300, 500, 700, 900]
    assert fit.worst(fit.endpoint_errors(inputs, codes)) == pytest.approx(0)


def test_middle_error_is_measured_against_the_endpoint_line():
    inputs = [-1, 0, 1]
    codes = [100, 503, 900]
    errors = fit.endpoint_errors(inputs, codes)
    assert errors == pytest.approx([0, 3, 0])


def test_sign_follows_the_code():
    errors = fit.endpoint_errors([-1, 0, 1], [100, 498, 900])
    assert errors[1] == pytest.approx(-2)
    assert fit.worst(errors) == pytest.approx(2)


def test_gain_and_offset_are_taken_out():
    inputs = [-1, -0.25, 0.5, 1]
    codes = [40 + 2 * 460 * (value + 1) / 2 for value in inputs]
    codes[2] += 1.5
    assert fit.worst(fit.endpoint_errors(inputs, codes)) == pytest.approx(1.5)


def test_input_order_does_not_matter():
    inputs = [1, -1, 0.5, 0]
    codes = [900, 100, 701, 500]
    errors = fit.endpoint_errors(inputs, codes)
    assert errors == pytest.approx([0, 0, 1, 0])


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert fit.worst([0.4, -1.2, 0.9]) == pytest.approx(1.2)
    assert fit.worst([0.9, -1.2, 0.4]) == pytest.approx(1.2)
    assert fit.worst([1.3, -0.2]) == pytest.approx(1.3)
    assert fit.worst([-0.2, 1.3]) == pytest.approx(1.3)


@pytest.mark.parametrize("inputs, codes", [
    ([0, 1], [0, 1]),
    ([0, 1, 2], [0, 1]),
    ([1, 1, 1], [3, 4, 5]),
    ([0, 1, 2], [5, 7, 5]),
    ([0, float("nan"), 2], [1, 2, 3]),
])
def test_unusable_input_fails(inputs, codes):
    with pytest.raises(ValueError):
        fit.endpoint_errors(inputs, codes)


def test_no_errors_fails():
    with pytest.raises(ValueError):
        fit.worst([])
