# Noise integration

import numpy as np

from tac.waves import MeasurementError


def _spectrum(freq, density, f_low):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise MeasurementError("spectrum needs two equal-length arrays of 2 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasurementError("spectrum is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    if f_low is None:
        return freq, density

    # Clip at f_low, interpolating the density on a log frequency axis
    if not freq[0] <= f_low < freq[-1]:
        raise MeasurementError(
            f"f_low = {f_low:g} Hz is outside the spectrum ({freq[0]:g} to {freq[-1]:g} Hz)")
    keep = freq > f_low
    start = np.interp(np.log(f_low), np.log(freq), density)
    return np.concatenate(([f_low], freq[keep])), np.concatenate(([start], density[keep]))


def integrated_charge_variance(freq, current_density, window_s, f_low=None):
    if window_s <= 0:
        raise MeasurementError("integration window must be positive")
    freq, density = _spectrum(freq, current_density, f_low)

    # Use the mean of the sinc ripple where the grid is coarser than a quarter
    # ripple, because a log grid would otherwise alias it.
    ripple = np.sinc(freq * window_s) ** 2 * window_s ** 2
    mean = 0.5 / (np.pi * freq) ** 2
    step = np.gradient(freq)
    transfer = np.where(step > 0.25 / window_s, np.minimum(mean, window_s ** 2), ripple)

    return float(np.trapezoid(density ** 2 * transfer, freq))


def sampled_voltage_variance(freq, voltage_density, f_low=None):
    freq, density = _spectrum(freq, voltage_density, f_low)
    return float(np.trapezoid(density ** 2, freq))


def charge_to_time(charge_variance, current):
    if current <= 0:
        raise MeasurementError("charge current must be positive")
    return float(np.sqrt(charge_variance) / current)


def voltage_to_time(voltage_variance, slope, stretch=1.0):
    if slope <= 0 or stretch <= 0:
        raise MeasurementError("slope and stretch must be positive")
    return float(np.sqrt(voltage_variance) / slope / stretch)


def quadrature(*sigmas):
    return float(np.sqrt(np.sum(np.square(sigmas))))
