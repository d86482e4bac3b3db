# Waveform reader and crossings

from pathlib import Path

import numpy as np
import pytest

from tac.waves import MeasurementError, crossings, read_wrdata, time_mean, value_at

CASES = Path(__file__).parent / "cases"


def near(value, rel=1e-9):
    # Bound the relative error only, since approx's default absolute bound swamps SI values
    return pytest.approx(value, rel=rel, abs=0)


def test_reads_ngspice_layout():
    waves = read_wrdata(CASES / "wrdata_good.dat", ["clk"])
    assert list(waves) == ["time", "clk"]
    assert waves["time"] == near([0, 1e-9, 2e-9, 2e-9, 3e-9])
    assert waves["clk"] == near([1.8, 1.8, 0, 0, 1.8])


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat",
                                  "wrdata_backwards.dat", "wrdata_nan.dat", "absent.dat"])
def test_bad_file_raises(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name, ["trig", "clk"])


def test_missing_column_raises():
    with pytest.raises(MeasurementError, match="missing column valid"):
        read_wrdata(CASES / "wrdata_good.dat", ["trig", "valid"])


def test_header_without_time_raises(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("trig clk\n0 1\n1 0\n")
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(path, ["trig"])


def test_rising_and_falling_crossings():
    time = np.array([0, 1, 2, 4, 5, 6]) * 1e-9
    pulse = np.array([0, 0, 1.8, 1.8, 0, 0])
    assert crossings(time, pulse, 0.9, "rise") == near([1.5e-9])
    assert crossings(time, pulse, 0.9, "fall") == near([4.5e-9])
    assert crossings(time, pulse, 0.45, "rise") == near([1.25e-9])
    assert crossings(time, pulse, 0.45, "fall") == near([4.75e-9])


def test_crossing_on_repeated_time_point():
    time = np.array([0, 1, 1, 2]) * 1e-9
    step = np.array([0, 0, 1.8, 1.8])
    assert crossings(time, step, 0.9, "rise") == near([1e-9])
    assert crossings(time, step, 0.9, "fall").size == 0


def test_time_mean_weights_by_time():
    # Sample the low half densely so a plain sample mean would be wrong
    time = np.concatenate((np.linspace(0, 1e-6, 101), [1e-6, 2e-6]))
    current = np.concatenate((np.full(101, 1e-3), [3e-3, 3e-3]))
    assert time_mean(time, current, 0, 2e-6) == near(2e-3)
    assert time_mean(time, current, 0.5e-6, 2e-6) == near(7 / 3 * 1e-3)


def test_outside_record_raises():
    time = np.array([0.0, 1e-9])
    with pytest.raises(MeasurementError):
        value_at(time, np.array([0.0, 1.0]), 2e-9)
    with pytest.raises(MeasurementError):
        time_mean(time, np.array([0.0, 1.0]), 0.5e-9, 2e-9)
