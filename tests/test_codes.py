# Output bus and valid pulses

import numpy as np
import pytest

from tac.codes import code_error, first_valid, read_bus, valid_pulses
from tac.waves import MeasurementError

VDD = 1.8
PERIOD = 6.25e-9
TIME = np.array([0.0, 1e-9])


def near(value, rel=1e-9):
    # Bound the relative error only, since approx's default absolute bound swamps SI values
    return pytest.approx(value, rel=rel, abs=0)


def bus(code, low=0.0, high=VDD):
    return [np.full(2, high if code >> bit & 1 else low) for bit in range(8)]


@pytest.mark.parametrize("code", [1, 128, 165, 90])
def test_bit_order(code):
    assert read_bus(TIME, bus(code), 0.5e-9, VDD) == code


def test_logic_levels_near_the_rails():
    assert read_bus(TIME, bus(165, low=0.2, high=1.6), 0.5e-9, VDD) == 165


def test_moving_bit_raises():
    bits = bus(0)
    bits[3] = np.array([0.0, VDD])
    with pytest.raises(MeasurementError, match="code3"):
        read_bus(TIME, bits, 0.5e-9, VDD)


def test_valid_pulses_and_first_after():
    time = np.array([0, 1, 1.1, 2, 2.1, 5, 5.1, 7, 7.1, 9]) * 1e-6
    valid = np.array([0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    pulses = valid_pulses(time, valid, VDD)
    assert np.ravel(pulses) == near([1.05e-6, 2.05e-6, 5.05e-6, 7.05e-6])
    assert first_valid(pulses, 0.5e-6) == near((1.05e-6, 2.05e-6))
    assert first_valid(pulses, 3e-6) == near((5.05e-6, 7.05e-6))
    with pytest.raises(MeasurementError, match="no valid pulse"):
        first_valid(pulses, 3e-6, before=4e-6)
    with pytest.raises(MeasurementError):
        first_valid(pulses, 6e-6)


def test_valid_without_fall_raises():
    time = np.array([0, 1, 1.1, 2]) * 1e-6
    pulses = valid_pulses(time, np.array([0, 0, VDD, VDD]), VDD)
    with pytest.raises(MeasurementError, match="does not fall"):
        first_valid(pulses, 0)


def test_code_error_sign():
    assert code_error(130, 1.5 * PERIOD, PERIOD) == 2
    assert code_error(126, 1.5 * PERIOD, PERIOD) == -2
    assert code_error(64, 2 * PERIOD, PERIOD) == -128
