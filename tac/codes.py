# Output bus and valid pulses

from tac.interval import ideal_code
from tac.waves import MeasurementError, crossings, value_at

BITS = 8


def valid_pulses(time, valid, vdd):
    rises = crossings(time, valid, vdd / 2, "rise")
    falls = crossings(time, valid, vdd / 2, "fall")
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        fall = float(later[0]) if later.size else None
        pulses.append((float(rise), fall))
    return pulses


def first_valid(pulses, after, before=None):
    for rise, fall in pulses:
        if rise <= after:
            continue
        if before is not None and rise >= before:
            break
        if fall is None:
            raise MeasurementError(
                f"valid pulse at {rise * 1e9:.3f} ns does not fall before the record ends")
        return rise, fall
    if before is None:
        raise MeasurementError(f"no valid pulse after {after * 1e9:.3f} ns")
    raise MeasurementError(
        f"no valid pulse between {after * 1e9:.3f} and {before * 1e9:.3f} ns")


def read_bus(time, bits, when, vdd):
    if len(bits) != BITS:
        raise ValueError(f"expected {BITS} bits, got {len(bits)}")
    code = 0
    for weight, bit in enumerate(bits):
        level = value_at(time, bit, when, f"code{weight}")

        # Refuse a bit between the bridge thresholds because it is still moving
        if 0.3 * vdd < level < 0.7 * vdd:
            raise MeasurementError(
                f"code{weight} is {level:.3f} V at {when * 1e9:.3f} ns, not a logic level")
        if level >= vdd / 2:
            code |= 1 << weight
    return code


def code_error(code, interval, period):
    return code - ideal_code(interval, period)
