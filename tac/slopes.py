# Capacitor charge from its voltage

import numpy as np

from tac.waves import MeasurementError, value_at


class ChargeScale:
    def __init__(self, time, voltage, current, start, stop):
        if not current > 0:
            raise MeasurementError(f"calibration current must be positive, got {current}")
        if not time[0] <= start < stop <= time[-1]:
            raise MeasurementError(
                f"calibration window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the record")

        # Keep the record while the known current flows, without samples that repeat the window ends
        margin = 1e-6 * (stop - start)
        inside = (time > start + margin) & (time < stop - margin)
        self.time = np.concatenate(([start], time[inside], [stop]))
        self.voltage = np.interp(self.time, time, voltage)
        if np.any(np.diff(self.voltage) <= 0):
            raise MeasurementError("calibration voltage does not rise over the whole window")
        self.current = current

    def charge(self, low, high):
        # Charge that carries the capacitor from low to high, from the time the calibration took
        for level in (low, high):
            if not self.voltage[0] <= level <= self.voltage[-1]:
                raise MeasurementError(
                    f"{level:.4f} V is outside the calibrated span "
                    f"({self.voltage[0]:.4f} to {self.voltage[-1]:.4f} V)")
        times = np.interp([low, high], self.voltage, self.time)
        return self.current * float(times[1] - times[0])

    def mean_current(self, time, voltage, start, stop, name="cap"):
        if stop <= start:
            raise MeasurementError(f"{name}: empty window")
        low = value_at(time, voltage, start, name)
        high = value_at(time, voltage, stop, name)
        return self.charge(low, high) / (stop - start)
