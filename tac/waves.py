# Waveform files and crossings

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, columns, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")

    # Read header
    with path.open() as stream:
        header = stream.readline().split()
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: header must start with '{scale}'")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: repeated column name in header")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: missing column {', '.join(missing)}")

    # Parse rows
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than 2 data rows")
    if data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[1]} columns, header has {len(header)}")
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasurementError(f"{path}:{bad[0] + 2}: non-finite value")

    # Check the scale
    axis = data[:, 0]
    if np.any(np.diff(axis) < 0):
        raise MeasurementError(f"{path}: {scale} goes backwards")
    if axis[-1] <= axis[0]:
        raise MeasurementError(f"{path}: {scale} does not advance")

    return {name: data[:, header.index(name)] for name in [scale, *columns]}


def crossings(time, signal, level, direction):
    above = np.asarray(signal) >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # Interpolate between the bracketing samples
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 + (level - y0) / (y1 - y0) * (t1 - t0)


def value_at(time, signal, when, name="signal"):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(
            f"{name}: {when * 1e9:.3f} ns is outside the record "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return float(np.interp(when, time, signal))


def segment(time, signal, start, stop, name="signal"):
    if stop <= start:
        raise MeasurementError(f"{name}: empty window")
    for edge in (start, stop):
        value_at(time, signal, edge, name)

    # Keep the record's own grid and add both window ends
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    return grid, values


def integral(time, signal, start, stop, name="signal"):
    grid, values = segment(time, signal, start, stop, name)
    return float(np.trapezoid(values, grid))


def time_mean(time, signal, start, stop, name="signal"):
    return integral(time, signal, start, stop, name) / (stop - start)
