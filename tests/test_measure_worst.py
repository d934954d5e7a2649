# ---------------------------------------------------------------
# test_measure_worst.py   worst picks of the model's figures
# ---------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import worst
from measure.table import MeasureError

NAN = math.nan


# model agreement

def test_agreement_known_answer():
    transistors = [[10e-6, 10e-6], [20e-6, 20e-6]]
    model = [[10.1e-6, 9.95e-6], [20e-6, 20.06e-6]]
    assert worst.agreement(model, transistors) == pytest.approx(0.01, rel=1e-9)


def test_agreement_is_model_over_transistors():
    # 11 against 10 is +10%, whereas 10 against 11 would be -9.09%
    assert worst.agreement([[11.0]], [[10.0]]) == pytest.approx(0.10, rel=1e-9)
    assert worst.agreement([[10.0]], [[11.0]]) == pytest.approx(1 / 11, rel=1e-9)


@pytest.mark.parametrize("errors, expected", [
    ([[0.01, -0.03], [0.02, 0.0]], 0.03),
    ([[-0.03, 0.01], [0.0, 0.02]], 0.03),
    ([[0.0, 0.02], [0.01, -0.03]], 0.03),
    ([[0.02, 0.0], [-0.03, 0.01]], 0.03),
    ([[0.005, 0.0], [0.0, 0.0], [0.0, 0.04]], 0.04),
    ([[0.0, 0.04], [0.0, 0.0], [0.005, 0.0]], 0.04),
])
def test_agreement_takes_the_largest_magnitude_anywhere(errors, expected):
    transistors = np.full(np.shape(errors), 10e-6)
    model = transistors * (1 + np.array(errors))
    assert worst.agreement(model, transistors) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("model, transistors, message", [
    ([], [], "empty"),
    ([[1e-5, NAN]], [[1e-5, 1e-5]], "NaN"),
    ([[1e-5, 1e-5]], [[1e-5, math.inf]], "infinite"),
    ([[1e-5, 1e-5]], [[1e-5, 1e-5, 1e-5]], "same table"),
    ([[1e-5, 1e-5], [1e-5, 1e-5]], [[1e-5, 1e-5, 1e-5, 1e-5]], "same table"),
    ([1e-5, 1e-5], [1e-5, 1e-5], "same table"),
    ([[1e-5, 1e-5]], [[1e-5, 0.0]], "not positive"),
    ([[1e-5, 1e-5]], [[1e-5, -1e-5]], "not positive"),
    ([[1e-5], [1e-5, 1e-5]], [[1e-5, 1e-5]] * 2, "numbers"),
    ([["1e-5x"]], [[1e-5]], "numbers"),
])
def test_agreement_bad_input_fails(model, transistors, message):
    with pytest.raises(MeasureError, match=message):
        worst.agreement(model, transistors)


# model trimmed

def test_trimmed_known_answer():
    assert worst.trimmed([10.04, 9.93, 10.05, 10.02]) == pytest.approx(9.93)


@pytest.mark.parametrize("currents, expected", [
    ([10.3, 9.9], 10.3),
    ([9.9, 10.3], 10.3),
    ([9.6, 10.2], 9.6),
    ([10.2, 9.6], 9.6),
    ([10.1, 10.15, 10.12, 10.05], 10.15),
    ([9.9, 9.85, 9.88, 9.95], 9.85),
])
def test_trimmed_keeps_the_farthest_output_as_it_is(currents, expected):
    assert worst.trimmed(currents) == pytest.approx(expected)


def test_trimmed_about_another_target():
    assert worst.trimmed([19.7, 20.2], target_ua=20.0) == pytest.approx(19.7)


@pytest.mark.parametrize("currents, message", [
    ([], "empty"),
    ([10.0, NAN, 10.1, 9.9], "NaN"),
    ([[10.0, 10.1], [9.9, 10.0]], "one value an output"),
    ([10.0, 0.0, 10.1, 9.9], "not positive"),
    ([10.0, "x"], "numbers"),
])
def test_trimmed_bad_input_fails(currents, message):
    with pytest.raises(MeasureError, match=message):
        worst.trimmed(currents)
