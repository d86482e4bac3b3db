# Noise integration

import numpy as np
import pytest

from tac.noise import (charge_to_time, integrated_charge_variance, quadrature,
                       sampled_voltage_variance, voltage_to_time)
from tac.waves import MeasurementError

WINDOW = 12.5e-9


def near(value, rel=1e-9):
    # Bound the relative error only, since approx's default absolute bound swamps SI values
    return pytest.approx(value, rel=rel, abs=0)


def log_grid(start, stop, per_decade=20):
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def test_white_current_on_log_grid():
    freq = log_grid(1e3, 1e12)
    variance = integrated_charge_variance(freq, np.full(freq.size, 1e-12), WINDOW)
    assert variance == near(1e-24 * WINDOW / 2, 0.01)


def test_low_frequency_limit():
    freq = log_grid(1, 1e3)
    variance = integrated_charge_variance(freq, np.full(freq.size, 1e-12), WINDOW)
    assert variance == near(1e-24 * WINDOW ** 2 * (1e3 - 1), 1e-6)


def test_flicker_voltage_with_clipping():
    freq = log_grid(1, 1e9)
    density = np.sqrt(1e-12 / freq)
    expected = 1e-12 * np.log(1e9 / 1e3)
    assert sampled_voltage_variance(freq, density, 1e3) == near(expected, 0.01)
    assert sampled_voltage_variance(freq, density) == near(
        1e-12 * np.log(1e9), 0.01)


def test_clipping_between_grid_points():
    freq = np.array([1e3, 1e4, 1e5, 1e6])
    variance = sampled_voltage_variance(freq, np.full(4, 1e-8), f_low=2e4)
    assert variance == near(1e-16 * (1e6 - 2e4))


@pytest.mark.parametrize("f_low", [0.5, 1e10])
def test_f_low_outside_spectrum_raises(f_low):
    freq = log_grid(1, 1e9)
    with pytest.raises(MeasurementError):
        sampled_voltage_variance(freq, np.ones(freq.size), f_low)


def test_bad_spectrum_raises():
    with pytest.raises(MeasurementError):
        sampled_voltage_variance([1e3, 1e2], [1.0, 1.0])
    with pytest.raises(MeasurementError):
        sampled_voltage_variance([1e2, 1e3], [1.0, -1.0])
    with pytest.raises(MeasurementError):
        integrated_charge_variance([1e2, 1e3], [1.0, 1.0], 0)


def test_timing_helpers():
    assert charge_to_time(4e-30, 64e-6) == near(2e-15 / 64e-6)
    assert voltage_to_time(1e-8, 3.125e5, stretch=128) == near(1e-4 / 3.125e5 / 128)
    assert quadrature(3, 4) == near(5)
