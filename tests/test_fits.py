# Linear fits, INL and code steps

import numpy as np
import pytest

from tac.fits import code_steps, inl, linear_fit, worst
from tac.waves import MeasurementError

PERIOD = 6.25e-9
LSB = PERIOD / 128
GAIN = 4e7


def bowed(sign):
    # Use a bow orthogonal to gain and offset, so the fit leaves it whole
    phase = np.arange(16)
    interval = 2 * PERIOD - (phase + 0.5) * PERIOD / 16
    bow = sign * 0.04 * ((phase - 7.5) ** 2 - 21.25)
    return interval, 0.1 + GAIN * interval + bow * GAIN * LSB, bow


def test_linear_fit():
    x = np.array([1.0, 2.0, 4.0, 7.0])
    slope, offset, residual = linear_fit(x, 3 * x - 2)
    assert slope == pytest.approx(3)
    assert offset == pytest.approx(-2)
    assert residual == pytest.approx(np.zeros(4), abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_known_bow(sign):
    interval, held, bow = bowed(sign)
    gain, offset, result = inl(interval, held, LSB)
    assert gain == pytest.approx(GAIN)
    assert offset == pytest.approx(0.1)
    assert result == pytest.approx(bow, abs=1e-9)
    assert worst(result) == pytest.approx(1.4)


@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0, 2.0], 3.0), ([-3.0, 1.0, 2.0], 3.0), ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0)])
def test_worst_in_any_order(values, expected):
    assert worst(values) == expected


def test_falling_gain_raises():
    interval, held, _ = bowed(1)
    with pytest.raises(MeasurementError, match="does not rise"):
        inl(interval, -held, LSB)


@pytest.mark.parametrize("x, y", [([1.0], [2.0]), ([1.0, 1.0], [2.0, 3.0]),
                                  ([1.0, 2.0], [np.nan, 3.0]), ([1.0, 2.0, 3.0], [1.0, 2.0])])
def test_bad_fit_input_raises(x, y):
    with pytest.raises(MeasurementError):
        linear_fit(x, y)


def test_inl_needs_three_points():
    with pytest.raises(MeasurementError):
        inl([1e-9, 2e-9], [0.1, 0.2], LSB)


@pytest.mark.parametrize("codes", [[10, 12, 50], [10, 48, 50]])
def test_smallest_step_in_any_position(codes):
    assert code_steps(codes).min() == 2


def test_steps_keep_sign():
    assert list(code_steps([10, 50, 45])) == [40, -5]
