# Capacitor charge from its voltage

import numpy as np
import pytest

from tac.slopes import ChargeScale
from tac.waves import MeasurementError


def linear_ramp(capacitance=1.5e-12, current=50e-6):
    # Flat at 0.5 V, then the current for 10 ns from 2 ns on, then flat again
    time = np.linspace(0, 15e-9, 1501)
    charge = current * np.clip(time - 2e-9, 0, 10e-9)
    return time, 0.5 + charge / capacitance


def test_charge_of_a_linear_capacitor():
    time, voltage = linear_ramp()
    scale = ChargeScale(time, voltage, 50e-6, 2.1e-9, 11.9e-9)
    print("charge over 0.2 V of 1.5 pF")
    assert scale.charge(0.6, 0.8) == pytest.approx(0.3e-12, rel=1e-6)
    assert scale.charge(0.8, 0.6) == pytest.approx(-0.3e-12, rel=1e-6)


def test_mean_current_of_a_slower_ramp():
    time, voltage = linear_ramp()
    scale = ChargeScale(time, voltage, 50e-6, 2.1e-9, 11.9e-9)
    slow_time, slow_voltage = linear_ramp(current=20e-6)
    print("20 uA read against a 50 uA calibration")
    assert scale.mean_current(slow_time, slow_voltage, 4e-9, 9e-9) == pytest.approx(20e-6, rel=1e-6)


def test_level_outside_the_calibration_fails():
    time, voltage = linear_ramp()
    scale = ChargeScale(time, voltage, 50e-6, 2.1e-9, 11.9e-9)
    with pytest.raises(MeasurementError, match="calibrated span"):
        scale.charge(0.6, 1.0)


def test_window_over_the_flat_part_fails():
    time, voltage = linear_ramp()
    with pytest.raises(MeasurementError, match="does not rise"):
        ChargeScale(time, voltage, 50e-6, 1e-9, 11.9e-9)


def test_window_outside_the_record_fails():
    time, voltage = linear_ramp()
    with pytest.raises(MeasurementError, match="not inside the record"):
        ChargeScale(time, voltage, 50e-6, 2.1e-9, 20e-9)


def test_current_must_be_positive():
    time, voltage = linear_ramp()
    with pytest.raises(MeasurementError, match="positive"):
        ChargeScale(time, voltage, -50e-6, 2.1e-9, 11.9e-9)
