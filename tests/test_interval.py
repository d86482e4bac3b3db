# Trigger, clock edges and interval

import numpy as np
import pytest

from tac.interval import clock_edges, ideal_code, period_at, spec_interval, triggers
from tac.waves import MeasurementError

VDD = 1.8
PERIOD = 6.25e-9


def near(value, rel=1e-9):
    # Bound the relative error only, since approx's default absolute bound swamps SI values
    return pytest.approx(value, rel=rel, abs=0)


def square(crossing_times, first_level=0.0, edge=100e-12):
    # Build a piecewise-linear wave with symmetric edges centred on each crossing
    time, level = [0.0], [first_level]
    for crossing in crossing_times:
        time += [crossing - edge / 2, crossing + edge / 2]
        level += [level[-1], VDD - level[-1]]
    time.append(crossing_times[-1] + 10e-9)
    level.append(level[-1])
    return np.array(time), np.array(level)


def clock(count, start=2e-9, period=PERIOD):
    edges = start + period * np.arange(count)
    return square(np.sort(np.concatenate((edges, edges + period / 2))))


def test_clock_edges_are_rising():
    time, level = clock(6)
    assert clock_edges(time, level, VDD) == near(2e-9 + PERIOD * np.arange(6))


def test_interval_to_second_edge():
    edges = 2e-9 + PERIOD * np.arange(8)
    trigger = edges[3] + 0.4 * PERIOD
    length, end, period = spec_interval(edges, trigger)
    assert end == near(edges[5])
    assert length == near(1.6 * PERIOD)
    assert period == near(PERIOD)


def test_trigger_just_before_edge():
    edges = 2e-9 + PERIOD * np.arange(8)
    length, end, _ = spec_interval(edges, edges[3] - 10e-12)
    assert end == near(edges[4])
    assert length == near(PERIOD + 10e-12)


def test_period_follows_clock_change():
    edges = np.concatenate((25e-9 * np.arange(10), 250e-9 + PERIOD * np.arange(1, 20)))
    assert period_at(edges, 100e-9 + 3e-9) == near(25e-9)
    assert period_at(edges, 300e-9 + 1e-9) == near(PERIOD)
    assert period_at(edges, 258e-9) == near(PERIOD)


def test_first_trigger_is_rising():
    time, level = square([5e-9, 9e-9, 14e-9], first_level=VDD)
    assert triggers(time, level, VDD) == near([9e-9])


def test_ideal_code():
    assert ideal_code(1.5 * PERIOD, PERIOD) == 128
    assert ideal_code(PERIOD, PERIOD) == 64
    assert ideal_code(PERIOD + 0.6 * PERIOD / 128, PERIOD) == 65


def test_missing_trigger_or_edges_raises():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        triggers(time, np.zeros(3), VDD)
    with pytest.raises(MeasurementError):
        clock_edges(time, np.array([0, VDD, VDD]), VDD)
    with pytest.raises(MeasurementError):
        spec_interval(2e-9 + PERIOD * np.arange(4), 2e-9 + 2.5 * PERIOD)
