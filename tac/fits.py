# Linear fits, INL and code steps

import numpy as np

from tac.waves import MeasurementError


def linear_fit(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasurementError("fit needs two equal-length 1-D arrays")
    if x.size < 2 or np.ptp(x) == 0:
        raise MeasurementError("fit needs at least 2 distinct x values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("fit input is not finite")

    slope, offset = np.polyfit(x, y, 1)
    residual = y - (slope * x + offset)
    return float(slope), float(offset), residual


def inl(interval, held, lsb):
    if np.asarray(interval).size < 3:
        raise MeasurementError("INL needs at least 3 points")
    gain, offset, residual = linear_fit(interval, held)
    if gain <= 0:
        raise MeasurementError("held voltage does not rise with the interval")
    return gain, offset, residual / (gain * lsb)


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("nothing to pick the worst of")
    return float(np.max(np.abs(values)))


def code_steps(codes):
    codes = np.asarray(codes)
    if codes.size < 2:
        raise MeasurementError("code steps need at least 2 codes")
    return np.diff(codes)
