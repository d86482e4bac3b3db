# Bench post-processing

import math
import os
import sys
from pathlib import Path

import numpy as np

from tac import codes, fits, interval, noise, power, slopes
from tac.waves import MeasurementError, crossings, read_wrdata, time_mean, value_at

CODE_COLUMNS = [f"code{bit}" for bit in range(codes.BITS)]
INL_PHASES = 16
HOLD_SAMPLE = 3.5
CONVERSIONS_PER_RANGE = 4
STEER_AFTER = 3e-9
STEER_SETTLE = 1e-9
STEER_START = 3e-9
STEER_WINDOW = 0.5e-9
STEER_GUARD = 0.1e-9
RANGE0_PERIOD = 6.25e-9
BOLTZMANN = 1.380649e-23
RESTART_LEAD = 1e-9


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasurementError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not vdd > 0:
        raise MeasurementError(f"SIGNOFF_VDD must be positive, got {vdd}")
    return vdd


def celsius():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP is not a number: {text!r}") from None


def run_folder():
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(text)
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def load(folder, name, columns, log):
    log(f"reading {name}")
    return supply(), read_wrdata(folder / name, columns)


def post_tac(folder, log):
    vdd, waves = load(folder, "tac.dat", ["trig", "clk", "valid", *CODE_COLUMNS, "ivdd"], log)
    time = waves["time"]

    # Measure the interval
    trigger = interval.triggers(time, waves["trig"], vdd)[0]
    edges = interval.clock_edges(time, waves["clk"], vdd)
    length, end, period = interval.spec_interval(edges, trigger)
    log(f"trigger {trigger * 1e9:.4f} ns, end edge {end * 1e9:.4f} ns, T {period * 1e9:.4f} ns")

    # Read the code
    rise, fall = codes.first_valid(codes.valid_pulses(time, waves["valid"], vdd), trigger)
    bits = [waves[name] for name in CODE_COLUMNS]
    code = codes.read_bus(time, bits, (rise + fall) / 2, vdd)
    log(f"valid at {rise * 1e6:.4f} us, code {code}")

    return [
        ("code", code),
        ("interval_ns", length * 1e9),
        ("code_error", codes.code_error(code, length, period)),
        ("tconv_us", (rise - trigger) * 1e6),
        ("power_mw", power.mean_power(time, waves["ivdd"], vdd, trigger, rise) * 1e3),
    ]


def post_inl(folder, log):
    vdd = supply()
    lengths, helds, periods = [], [], []
    for phase in range(INL_PHASES):
        name = f"inl_{phase:02d}.dat"
        log(f"reading {name}")
        waves = read_wrdata(folder / name, ["trig", "clk", "cap", "rep"])
        time = waves["time"]

        # Sample the held voltage after the end of charge
        trigger = interval.triggers(time, waves["trig"], vdd)[0]
        edges = interval.clock_edges(time, waves["clk"], vdd)
        length, end, period = interval.spec_interval(edges, trigger)
        held = value_at(time, waves["cap"] - waves["rep"], end + HOLD_SAMPLE * period, "cap - rep")
        lengths.append(length)
        helds.append(held)
        periods.append(period)

    # Fit gain and offset
    lsb = np.mean(periods) / interval.STRETCH
    gain, _, inl = fits.inl(lengths, helds, lsb)
    log(f"gain {gain * 1e-6:.4f} mV/ns, LSB {lsb * 1e12:.2f} ps")

    figures = [("inl_lsb", fits.worst(inl)), ("gain_mv_per_ns", gain * 1e-6)]
    figures += [(f"held_mv_{phase:02d}", held * 1e3) for phase, held in enumerate(helds)]
    return figures


def charge_pulse(name, time, chg, vdd):
    rises = crossings(time, chg, vdd / 2, "rise")
    falls = crossings(time, chg, vdd / 2, "fall")
    if rises.size != 1 or falls.size != 1 or not falls[0] > rises[0]:
        raise MeasurementError(f"{name}: chg must rise once and then fall once")
    return float(rises[0]), float(falls[0])


def post_core(folder, log):
    vdd = supply()
    lengths, helds = [], []
    for index in range(INL_PHASES):
        name = f"core_{index:02d}.dat"
        log(f"reading {name}")
        waves = read_wrdata(folder / name, ["chg", "cap", "rep"])
        time = waves["time"]

        # Take the charge time from the steering drive itself
        rise, fall = charge_pulse(name, time, waves["chg"], vdd)
        held = value_at(time, waves["cap"] - waves["rep"], fall + HOLD_SAMPLE * RANGE0_PERIOD, "cap - rep")
        lengths.append(fall - rise)
        helds.append(held)

    # Fit gain and offset
    lsb = RANGE0_PERIOD / interval.STRETCH
    gain, _, inl = fits.inl(lengths, helds, lsb)
    log(f"gain {gain * 1e-6:.4f} mV/ns over {min(lengths) * 1e9:.3f} to {max(lengths) * 1e9:.3f} ns")

    figures = [("inl_lsb", fits.worst(inl)), ("gain_mv_per_ns", gain * 1e-6)]
    figures += [(f"held_mv_{index:02d}", held * 1e3) for index, held in enumerate(helds)]
    return figures


def post_conv(folder, log):
    vdd, waves = load(folder, "conv.dat", ["trig", "clk", "valid", "rng", *CODE_COLUMNS], log)
    time = waves["time"]
    triggers = interval.triggers(time, waves["trig"], vdd)
    edges = interval.clock_edges(time, waves["clk"], vdd)
    pulses = codes.valid_pulses(time, waves["valid"], vdd)
    bits = [waves[name] for name in CODE_COLUMNS]

    # Convert each trigger
    conversions = {0: [], 1: []}
    for index, trigger in enumerate(triggers):
        following = triggers[index + 1] if index + 1 < len(triggers) else None
        length, _, period = interval.spec_interval(edges, trigger)
        rise, fall = codes.first_valid(pulses, trigger, following)
        code = codes.read_bus(time, bits, (rise + fall) / 2, vdd)
        selected = int(value_at(time, waves["rng"], trigger, "rng") >= vdd / 2)
        conversions[selected].append((length, code, rise - trigger, period))
        log(f"range {selected}, interval {length * 1e9:.4f} ns, code {code}")

    # Fit each range
    figures, slopes, steps, times = [], {}, [], {}
    for selected in (0, 1):
        found = sorted(conversions[selected])
        if len(found) != CONVERSIONS_PER_RANGE:
            raise MeasurementError(
                f"range {selected} has {len(found)} conversions, "
                f"expected {CONVERSIONS_PER_RANGE}")
        lengths = np.array([length for length, _, _, _ in found])
        found_codes = [code for _, code, _, _ in found]
        slopes[selected], _, _ = fits.linear_fit(lengths * 1e9, found_codes)
        steps.extend(fits.code_steps(found_codes))
        figures += [(f"code_r{selected}_{index}", code) for index, code in enumerate(found_codes)]

        # Extend the conversion time to the full scale of 2T
        full_scale = 2 * np.mean([period for _, _, _, period in found])
        slope, offset, _ = fits.linear_fit(lengths, [duration for _, _, duration, _ in found])
        times[selected] = slope * full_scale + offset
        log(f"range {selected}: conversion time {times[selected] * 1e6:.4f} us at 2T")

    if slopes[1] == 0:
        raise MeasurementError("range 1 codes do not change with the interval")
    figures += [
        ("slope_r0", slopes[0]),
        ("slope_r1", slopes[1]),
        ("slope_ratio", slopes[0] / slopes[1]),
        ("code_step_min", int(min(steps))),
        ("tconv_r0_us", times[0] * 1e6),
        ("tconv_r1_us", times[1] * 1e6),
    ]
    return figures


def final_mean(time, signal, name):
    # Average over the last 5% of the record
    tail = time[-1] - 0.05 * (time[-1] - time[0])
    return time_mean(time, signal, tail, time[-1], name)


def settle_time(name, waves, column, log, band=None):
    # A current settles within 1% of its final value, other columns within an absolute band
    time, supply_wave, signal = waves["time"], waves["vdd"], waves[column]

    # Find the start of the supply ramp
    if not supply_wave[-1] > 0:
        raise MeasurementError(f"{name}: vdd does not end positive")
    starts = crossings(time, supply_wave, 0.01 * supply_wave[-1], "rise")
    if starts.size == 0:
        raise MeasurementError(f"{name}: vdd never rises through 1% of its final value")
    start = starts[0]

    final = final_mean(time, signal, column)
    if band is None:
        if final == 0:
            raise MeasurementError(f"{name}: final {column} is zero")
        band, width = 0.01 * abs(final), "1%"
        log(f"ramp starts at {start * 1e6:.4f} us, final {column} {final * 1e6:.4f} uA")
    else:
        width = f"{band * 1e3:g} mV"
        log(f"ramp starts at {start * 1e6:.4f} us, final {column} {final:.4f} V")

    # Find the last exit from the band
    excess = np.abs(signal - final) - band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        raise MeasurementError(f"{name}: {column} is inside the {width} band for the whole record")
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError(f"{name}: {column} is still outside the {width} band at the end of the record")
    t0, t1 = time[last], time[last + 1]
    settled = t0 + excess[last] / (excess[last] - excess[last + 1]) * (t1 - t0)
    return (settled - start) * 1e6


def post_startup(folder, log):
    log("reading startup.dat")
    charge = read_wrdata(folder / "startup.dat", ["vdd", "ichg"])
    log("reading startup_discharge.dat")
    discharge = read_wrdata(folder / "startup_discharge.dat", ["vdd", "idis", "aid"])

    # Take the start-up switch's current where the discharge current is final
    aid = final_mean(discharge["time"], discharge["aid"], "aid")
    log(f"start-up switch {aid * 1e12:.4g} pA at the end of the record")

    return [
        ("settle_us", settle_time("startup.dat", charge, "ichg", log)),
        ("discharge_settle_us", settle_time("startup_discharge.dat", discharge, "idis", log)),
        ("aid_pa", aid * 1e12),
    ]


BIAS_VOLTAGE_BAND = 1e-3


def post_bias(folder, log):
    log("reading startup.dat")
    charge = read_wrdata(folder / "startup.dat", ["vdd", "ichg", "vxref_level", "vcasn_level"])
    log("reading startup_discharge.dat")
    discharge = read_wrdata(folder / "startup_discharge.dat", ["vdd", "idis"])

    # Both currents must flow in their own direction before they can settle
    for name, waves, column in (("startup.dat", charge, "ichg"), ("startup_discharge.dat", discharge, "idis")):
        final = final_mean(waves["time"], waves[column], column)
        if not final > 0:
            raise MeasurementError(f"{name}: final {column} is {final:g} A, not a current into the capacitor")

    times = {
        "charge_settle_us": settle_time("startup.dat", charge, "ichg", log),
        "discharge_settle_us": settle_time("startup_discharge.dat", discharge, "idis", log),
        "vxref_settle_us": settle_time("startup.dat", charge, "vxref_level", log, BIAS_VOLTAGE_BAND),
        "vcasn_settle_us": settle_time("startup.dat", charge, "vcasn_level", log, BIAS_VOLTAGE_BAND),
    }
    latest = max(times, key=times.get)
    log(f"{latest} is the latest, {times[latest]:.4f} us")
    return [("settle_us", times[latest])] + list(times.items())


GAIN_PARKED = 100e-9
GAIN_GUARD = 5e-9


def steered_current(name, time, current, start, stop):
    # Take the settled second half of the window against the parked current before it, clear of both edges
    parked = time_mean(time, current, start - GAIN_GUARD - GAIN_PARKED, start - GAIN_GUARD, name)
    steered = time_mean(time, current, (start + stop) / 2, stop - GAIN_GUARD, name)
    return steered - parked


def post_gain(folder, log):
    vdd = supply()
    figures = []
    for selected in (0, 1):
        name = f"gain_r{selected}.dat"
        log(f"reading {name}")
        waves = read_wrdata(folder / name, ["chg", "dis", "icap"])
        time, current = waves["time"], waves["icap"]

        # Find the charge window and the start of the discharge window
        start, stop = charge_pulse(name, time, waves["chg"], vdd)
        ramps = crossings(time, waves["dis"], vdd / 2, "rise")
        if ramps.size != 1 or not ramps[0] > stop + GAIN_GUARD + GAIN_PARKED:
            raise MeasurementError(f"{name}: dis must rise once, after the charge window")

        charge = steered_current(name, time, current, start, stop)
        discharge = -steered_current(name, time, current, float(ramps[0]), float(time[-1]))
        if not charge > 0 or not discharge > 0:
            raise MeasurementError(f"{name}: the charge current must flow into the capacitor "
                                   f"and the discharge current out of it")
        log(f"range {selected}: charge {charge * 1e6:.4f} uA, discharge {discharge * 1e9:.3f} nA")
        figures += [
            (f"ratio_r{selected}", charge / discharge),
            (f"ichg_r{selected}_ua", charge * 1e6),
            (f"idis_r{selected}_na", discharge * 1e9),
        ]
    return figures


def post_window(folder, log):
    vdd = supply()
    names = sorted(path.name for path in folder.glob("window_[0-9][0-9][0-9].dat"))
    if len(names) < 2:
        raise MeasurementError(f"found {len(names)} window_NNN.dat files, need at least 2")

    offsets, rights, chosen = [], [], []
    for name in names:
        log(f"reading {name}")
        waves = read_wrdata(folder / name, ["trig", "clk", "chg", "stop"])
        time = waves["time"]
        trigger = interval.triggers(time, waves["trig"], vdd)[0]
        edges = interval.clock_edges(time, waves["clk"], vdd)
        nearest = int(np.argmin(np.abs(edges - trigger)))

        # Compare the end of charge with the expected edge
        expected = interval.edge_after(edges, trigger, 2)
        following = interval.edge_after(edges, expected, 1)
        ends = crossings(time, waves["chg"], vdd / 2, "fall")
        ends = ends[ends > trigger]
        if ends.size == 0:
            raise MeasurementError(f"{name}: chg never falls after the trigger")
        actual = ends[0]
        offsets.append(trigger - edges[nearest])
        rights.append(expected < actual < following)
        chosen.append(int(np.count_nonzero(edges < actual)) - 1 - nearest)

    offsets = np.array(offsets)
    rights = np.array(rights)
    chosen = np.array(chosen)

    # Take the trigger step from the sorted offsets
    spacing = np.diff(np.unique(offsets))
    if spacing.size == 0:
        raise MeasurementError("every step has the same trigger offset")
    step = float(np.median(spacing))

    wrong = offsets[~rights]
    band = float(np.ptp(wrong) + step) if wrong.size else 0.0

    # Place the boundary between the earlier and the later chosen edge
    early, late = chosen.min(), chosen.max()
    if early == late:
        raise MeasurementError("every step ends on the same edge, the sweep misses the boundary")
    boundary = (offsets[chosen == early].max() + offsets[chosen == late].min()) / 2
    log(f"{len(names)} steps of {step * 1e12:.2f} ps, {wrong.size} wrong")

    return [
        ("decision_band_ps", band * 1e12),
        ("boundary_ps", boundary * 1e12),
        ("wrong_steps", int(wrong.size)),
    ]


def post_steer(folder, log):
    vdd = supply()
    calibration_current, calibration_start, calibration_stop = read_parameters(
        folder / "steer.par", "calibration_current", "calibration_start", "calibration_stop")
    log("reading steer_calibration.dat")
    calibration = read_wrdata(folder / "steer_calibration.dat", ["cap"])
    scale = slopes.ChargeScale(calibration["time"], calibration["cap"], calibration_current,
                               calibration_start, calibration_stop)

    runs, crossing_charge = {}, {}
    for length in ("short", "long"):
        name = f"steer_{length}.dat"
        log(f"reading {name}")
        waves = read_wrdata(folder / name, ["chg", "cap", "rep"])
        time, cap = waves["time"], waves["cap"]
        rise, fall = charge_pulse(name, time, waves["chg"], vdd)
        runs[length] = (waves, rise, fall)

        # Take the charge that still reaches the capacitor after chg falls
        crossing_charge[length] = scale.charge(value_at(time, cap, fall, "cap"),
                                               value_at(time, cap, fall + STEER_AFTER, "cap"))
        log(f"{length}: crossing charge {crossing_charge[length] * 1e15:.4f} fC")

    # Check the long charge is twice the short one
    _, short_rise, short_fall = runs["short"]
    period = short_fall - short_rise
    waves, rise, fall = runs["long"]
    if not 1.9 * period < fall - rise < 2.1 * period:
        raise MeasurementError(f"long charge lasts {(fall - rise) * 1e9:.3f} ns, "
                               f"not twice the short one ({period * 1e9:.3f} ns)")
    time, cap = waves["time"], waves["cap"]

    # Compare the current at the ramp top with the current at the start of the measured half
    middle = rise + period
    at_middle = scale.mean_current(time, cap, middle - STEER_WINDOW / 2, middle + STEER_WINDOW / 2)
    at_top = scale.mean_current(time, cap, fall - STEER_GUARD - STEER_WINDOW, fall - STEER_GUARD)
    if not at_middle > 0:
        raise MeasurementError("charge current at the start of the measured half is not positive")
    log(f"charge current {at_middle * 1e6:.3f} uA after T, {at_top * 1e6:.3f} uA at the ramp top")

    # Compare the current just after the steering edge with the current after T
    at_start = scale.mean_current(time, cap, rise + STEER_SETTLE, rise + STEER_START)
    bottom = value_at(time, cap, rise + STEER_SETTLE, "cap")
    top = value_at(time, cap, fall, "cap")

    return [
        ("droop_pct", 100 * (1 - at_top / at_middle)),
        ("start_step_pct", 100 * (1 - at_start / at_middle)),
        ("current_ua", at_middle * 1e6),
        ("capacitance_pf", scale.charge(bottom, top) / (top - bottom) * 1e12),
        ("replica_v", float(waves["rep"][0])),
        ("q_cross_short_fc", crossing_charge["short"] * 1e15),
        ("q_cross_long_fc", crossing_charge["long"] * 1e15),
        ("q_cross_delta_fc", (crossing_charge["long"] - crossing_charge["short"]) * 1e15),
    ]


def read_parameters(path, *names):
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        name, equals, text = line.partition("=")
        try:
            if not equals:
                raise ValueError
            values[name.strip()] = float(text)
        except ValueError:
            raise MeasurementError(f"{path.name} line {number} is not 'name = number': {line!r}") from None
    if not names:
        return values
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path.name} has no {', '.join(missing)}")
    return tuple(values[name] for name in names)


def post_noise(folder, log):
    charge_current, discharge_current, capacitance = read_parameters(
        folder / "noise.par", "charge_current", "discharge_current", "capacitance")
    if min(charge_current, discharge_current, capacitance) <= 0:
        raise MeasurementError("currents and capacitance must be positive")
    temperature = celsius() + 273.15

    # Windows of a range-0 full-scale conversion
    stretch = charge_current / discharge_current
    charge_window = 2 * RANGE0_PERIOD
    ramp_window = charge_window * stretch

    # Integrate every spectrum from 1 kHz, three decades under 1/ramp_window (about 0.6 MHz), so
    # each window's white noise is taken over its whole transfer (0.3% of the ramp's is lost). The
    # limit is kept for flicker noise, because a current that wanders slower than a millisecond
    # moves the gain of many successive conversions together and is counted as gain drift.
    f_low = 1e3
    log(f"flicker limit {f_low:.4g} Hz, against 1/ramp of {1 / ramp_window:.4g} Hz")

    charge = read_wrdata(folder / "noise_charge.dat", ["density"], scale="frequency")
    discharge = read_wrdata(folder / "noise_discharge.dat", ["density"], scale="frequency")
    comparator = read_wrdata(folder / "noise_comp.dat", ["density"], scale="frequency")
    gain = read_wrdata(folder / "noise_comp_gain.dat", ["gain"], scale="frequency")

    # Integrate each source over its window
    sigma_charge = noise.charge_to_time(
        noise.integrated_charge_variance(charge["frequency"], charge["density"], charge_window, f_low), charge_current)
    sigma_discharge = noise.charge_to_time(
        noise.integrated_charge_variance(discharge["frequency"], discharge["density"], ramp_window, f_low),
        charge_current)
    input_variance = noise.sampled_voltage_variance(comparator["frequency"], comparator["density"], f_low) / gain["gain"][0] ** 2
    sigma_comparator = noise.voltage_to_time(input_variance, discharge_current / capacitance, stretch)
    sigma_reset = math.sqrt(BOLTZMANN * temperature * capacitance) / charge_current
    total = noise.quadrature(sigma_charge, sigma_discharge, sigma_comparator, sigma_reset)

    return [
        ("sigma_t_ps", total * 1e12),
        ("sigma_charge_ps", sigma_charge * 1e12),
        ("sigma_discharge_ps", sigma_discharge * 1e12),
        ("sigma_comparator_ps", sigma_comparator * 1e12),
        ("sigma_reset_ps", sigma_reset * 1e12),
        ("flicker_limit_hz", f_low),
    ]


def convert(waves, trigger, following, vdd):
    time = waves["time"]
    edges = interval.clock_edges(time, waves["clk"], vdd)
    length, _, period = interval.spec_interval(edges, trigger)
    rise, fall = codes.first_valid(codes.valid_pulses(time, waves["valid"], vdd), trigger, following)
    code = codes.read_bus(time, [waves[name] for name in CODE_COLUMNS], (rise + fall) / 2, vdd)
    return code, length, period


def post_settle(folder, log):
    vdd, waves = load(folder, "settle.dat", ["trig", "clk", "valid", *CODE_COLUMNS], log)
    found = interval.triggers(waves["time"], waves["trig"], vdd)
    if found.size != 2:
        raise MeasurementError(f"expected 2 triggers, found {found.size}")

    # Compare the first code after the range change with a settled one
    first, first_length, period = convert(waves, found[0], found[1], vdd)
    settled, settled_length, _ = convert(waves, found[1], None, vdd)
    expected = interval.ideal_code(first_length, period) - interval.ideal_code(settled_length, period)
    log(f"first code {first}, settled code {settled}")
    return [
        ("code_first", first),
        ("code_settled", settled),
        ("range_change_error", first - settled - expected),
    ]


def post_discard(folder, log):
    vdd, waves = load(folder, "discard.dat", ["trig", "clk", "valid", "stop", *CODE_COLUMNS], log)
    time = waves["time"]
    found = interval.triggers(time, waves["trig"], vdd)
    if found.size < 2:
        raise MeasurementError(f"expected an early and a last trigger, found {found.size}")
    early, last = found[0], found[-1]

    # Count what the early triggers left between the first trigger and the last one
    stops = crossings(time, waves["stop"], vdd / 2, "rise")
    valids = crossings(time, waves["valid"], vdd / 2, "rise")
    early_stops = int(np.count_nonzero((stops > early) & (stops < last)))
    early_valids = int(np.count_nonzero((valids > early) & (valids < last)))
    log(f"{found.size - 1} early triggers, {early_stops} stops, {early_valids} valid pulses before the last")

    code, length, period = convert(waves, last, None, vdd)
    return [
        ("early_triggers", int(found.size - 1)),
        ("early_stops", early_stops),
        ("early_valids", early_valids),
        ("code", code),
        ("code_error", codes.code_error(code, length, period)),
    ]


def post_abort(folder, log):
    vdd, waves = load(folder, "abort.dat", ["trig", "clk", "rst_n", "valid", *CODE_COLUMNS, "cap", "rep"], log)
    time = waves["time"]
    found = interval.triggers(time, waves["trig"], vdd)
    if found.size != 2:
        raise MeasurementError(f"expected 2 triggers, found {found.size}")
    first, second = found
    resets = crossings(time, waves["rst_n"], vdd / 2, "fall")
    resets = resets[(resets > first) & (resets < second)]
    if resets.size != 1:
        raise MeasurementError(f"expected one reset between the triggers, found {resets.size}")

    # Count valid pulses of the aborted conversion
    valids = crossings(time, waves["valid"], vdd / 2, "rise")
    aborted = int(np.count_nonzero((valids > first) & (valids < second)))

    # Take the capacitor against the replica just before the second charge
    offset = value_at(time, waves["cap"] - waves["rep"], second - RESTART_LEAD, "cap - rep")
    log(f"reset at {resets[0] * 1e9:.3f} ns, {aborted} valid pulses before the second trigger, "
        f"cap - rep {offset * 1e3:.4f} mV")

    code, length, period = convert(waves, second, None, vdd)
    return [
        ("aborted_valids", aborted),
        ("restart_offset_mv", abs(offset) * 1e3),
        ("code", code),
        ("code_error", codes.code_error(code, length, period)),
    ]


RAMPSTART_HELD_BEFORE = 1e-9
RAMPSTART_FIT_START = 100e-9
RAMPSTART_FIT_STOP = 250e-9


def ramp_start(name, waves, vdd):
    time, cap = waves["time"], waves["cap"]
    edges = crossings(time, waves["dis"], vdd / 2, "rise")
    if edges.size != 1:
        raise MeasurementError(f"{name}: dis rises {edges.size} times, expected once")
    edge = float(edges[0])

    # Take the held level just before the dis edge
    before = edge - RAMPSTART_HELD_BEFORE
    held = value_at(time, cap, before, "cap")
    above = held - value_at(time, waves["rep"], before, "rep")
    if not above > 0:
        raise MeasurementError(f"{name}: the capacitor is not above the replica before the ramp")

    # Extrapolate the steady ramp back to the edge
    start, stop = edge + RAMPSTART_FIT_START, edge + RAMPSTART_FIT_STOP
    for when in (start, stop):
        value_at(time, cap, when, "cap")
    inside = (time >= start) & (time <= stop)
    slope, line, _ = fits.linear_fit(time[inside] - edge, cap[inside])
    if not slope < 0:
        raise MeasurementError(f"{name}: the capacitor does not ramp down after the edge")
    return edge, above, held - line, slope


def post_rampstart(folder, log):
    vdd = supply()
    figures, losses = [], {}
    for selected in (0, 1):
        for level in ("low", "high"):
            name = f"rampstart_r{selected}_{level}.dat"
            log(f"reading {name}")
            waves = read_wrdata(folder / name, ["cap", "rep", "dis"])
            _, above, loss, slope = ramp_start(name, waves, vdd)
            log(f"range {selected} {level}: {above * 1e3:.2f} mV above the replica, "
                f"ramp {slope * 1e-3:.2f} mV/us, loss {loss * 1e3:.4f} mV")
            figures += [
                (f"loss_r{selected}_{level}_mv", loss * 1e3),
                (f"loss_r{selected}_{level}_pct", 100 * loss / above),
                (f"level_r{selected}_{level}_mv", above * 1e3),
            ]
            losses[selected, level] = (above, loss)

    # Compare how the loss grows with the held level, range 0 against range 1
    growth = {}
    for selected in (0, 1):
        (low_level, low_loss), (high_level, high_loss) = losses[selected, "low"], losses[selected, "high"]
        if not high_level > low_level:
            raise MeasurementError(f"range {selected}: the high level is not above the low one")
        growth[selected] = 100 * (high_loss - low_loss) / (high_level - low_level)
    figures += [
        ("loss_growth_r0_pct", growth[0]),
        ("loss_growth_r1_pct", growth[1]),
        ("loss_growth_diff_pct", growth[0] - growth[1]),
    ]
    return figures


BENCHES = {
    "tac": post_tac,
    "inl": post_inl,
    "conv": post_conv,
    "startup": post_startup,
    "bias": post_bias,
    "gain": post_gain,
    "window": post_window,
    "steer": post_steer,
    "noise": post_noise,
    "settle": post_settle,
    "discard": post_discard,
    "rampstart": post_rampstart,
    "abort": post_abort,
    "core": post_core,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m tac.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    def log(message):
        print(f"tac.post {bench}: {message}", file=sys.stderr)

    try:
        figures = BENCHES[bench](run_folder(), log)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except MeasurementError as error:
        print(f"tac.post {bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
