# Datasheet plots

import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tac import codes, fits, interval
from tac.model import transistor_codes
from tac.post import CODE_COLUMNS, CONVERSIONS_PER_RANGE, HOLD_SAMPLE
from tac.waves import MeasurementError, crossings, read_wrdata, value_at

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
STYLES = {"tt": "o-", "ss_cold": "s--", "ff_hot": "^:"}
RANGES = (0, 1)
PERIODS_NS = {0: 6.25, 1: 25.0}
INL_PHASES = 16
MODEL_HEADER = "range,interval_ns,transistor,model"
SETTLE_AFTER_VALID = 1e-9
OUTPUT = Path("doc/plots")


def corner_folders(spec, bench):
    # Every corner must be there, because a curve left out of a plot is easy to miss
    missing = [corner for corner in CORNERS if not (spec / bench / corner).is_dir()]
    if missing:
        raise MeasurementError(f"{spec / bench} has no run folder for {', '.join(missing)}")
    return {corner: spec / bench / corner for corner in CORNERS}


# Curve data

def conversions(folder, vdd):
    waves = read_wrdata(folder / "conv.dat", ["trig", "clk", "valid", "rng", *CODE_COLUMNS])
    triggers = interval.triggers(waves["time"], waves["trig"], vdd)
    ranges = [int(value_at(waves["time"], waves["rng"], trigger, "rng") >= vdd / 2) for trigger in triggers]
    found = {selected: [] for selected in RANGES}
    for selected, (length, code) in zip(ranges, transistor_codes(waves, vdd, count=None)):
        found[selected].append((length, code))
    for selected, points in found.items():
        if len(points) != CONVERSIONS_PER_RANGE:
            raise MeasurementError(f"{folder}/conv.dat has {len(points)} range-{selected} conversions, "
                                   f"expected {CONVERSIONS_PER_RANGE}")
    return {selected: sorted(points) for selected, points in found.items()}


def inl_per_phase(folder, vdd):
    lengths, helds, periods = [], [], []
    for phase in range(INL_PHASES):
        name = f"inl_{phase:02d}.dat"
        waves = read_wrdata(folder / name, ["trig", "clk", "cap", "rep"])
        time = waves["time"]
        trigger = interval.triggers(time, waves["trig"], vdd)
        if trigger.size != 1:
            raise MeasurementError(f"{folder}/{name}: trig rises {trigger.size} times, expected once")
        edges = interval.clock_edges(time, waves["clk"], vdd)
        length, end, period = interval.spec_interval(edges, trigger[0])
        lengths.append(length)
        helds.append(value_at(time, waves["cap"] - waves["rep"], end + HOLD_SAMPLE * period, "cap - rep"))
        periods.append(period)
    _, _, inl = fits.inl(lengths, helds, np.mean(periods) / interval.STRETCH)
    return np.array(lengths), inl


def model_errors(folder):
    path = folder / "model_codes.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != MODEL_HEADER:
        raise MeasurementError(f"{path}: first line must be {MODEL_HEADER!r}")

    # Model code less transistor code at each interval
    found = {selected: [] for selected in RANGES}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != 4:
                raise ValueError
            selected, length = int(fields[0]), float(fields[1])
            transistor, model_code = int(fields[2]), int(fields[3])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {line!r} is not {MODEL_HEADER}") from None
        if selected not in found or not math.isfinite(length):
            raise MeasurementError(f"{path}:{number}: {line!r} is not {MODEL_HEADER}")
        found[selected].append((length, model_code - transistor))
    for selected, points in found.items():
        if len(points) != CONVERSIONS_PER_RANGE:
            raise MeasurementError(f"{path} has {len(points)} range-{selected} codes, "
                                   f"expected {CONVERSIONS_PER_RANGE}")
    return {selected: sorted(points) for selected, points in found.items()}


def output_delays(folder, vdd):
    # Delay of valid and of the last code bit to settle after the clock edge that set them
    waves = read_wrdata(folder / "tac.dat", ["trig", "clk", "valid", *CODE_COLUMNS])
    time = waves["time"]
    trigger = interval.triggers(time, waves["trig"], vdd)[0]
    edges = interval.clock_edges(time, waves["clk"], vdd)
    rise, _ = codes.first_valid(codes.valid_pulses(time, waves["valid"], vdd), trigger)
    before = edges[edges < rise]
    if before.size == 0:
        raise MeasurementError(f"{folder}/tac.dat: no clock edge before valid")
    edge = before[-1]
    moves = [moment for name in CODE_COLUMNS for direction in ("rise", "fall")
             for moment in crossings(time, waves[name], vdd / 2, direction)
             if edge < moment < rise + SETTLE_AFTER_VALID]
    if not moves:
        raise MeasurementError(f"{folder}/tac.dat: no code bit moves after the clock edge that raises valid")
    return rise - edge, max(moves) - edge


# Drawing

def draw_transfer(transfer, run):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.4))
    for corner, found in transfer.items():
        for selected, axis in zip(RANGES, axes):
            points = found[selected]
            axis.plot([length * 1e9 for length, _ in points], [code for _, code in points],
                      STYLES[corner], label=corner, markersize=4)
    for selected, axis in zip(RANGES, axes):
        period = PERIODS_NS[selected]
        ideal = np.linspace(period, 2 * period, 3)
        axis.plot(ideal, ideal / period * interval.STRETCH - interval.PEDESTAL, "k-", linewidth=0.6,
                  label="t/LSB - 64")
        axis.set_title(f"range {selected}", fontsize=9)
        axis.set_xlabel("interval (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Transfer curve, four full conversions a range, transistors ({run})", fontsize=8)
    figure.tight_layout()
    return figure


def draw_inl(inl, run):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner, (lengths, values) in inl.items():
        axis.plot(lengths * 1e9, values, STYLES[corner], label=corner, markersize=4)
    axis.axhline(0, color="k", linewidth=0.5)
    axis.set_xlabel("interval (ns)")
    axis.set_ylabel("INL (LSB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(f"INL of the end-of-charge voltage, range 0, extracted core ({run})", fontsize=8)
    figure.tight_layout()
    return figure


def draw_model(errors, run):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.4))
    for corner, found in errors.items():
        for selected, axis in zip(RANGES, axes):
            points = found[selected]
            axis.plot([length for length, _ in points], [error for _, error in points],
                      STYLES[corner], label=corner, markersize=4)
    for selected, axis in zip(RANGES, axes):
        axis.axhline(0, color="k", linewidth=0.5)
        axis.set_ylim(-1.5, 1.5)
        axis.set_title(f"range {selected}", fontsize=9)
        axis.set_xlabel("interval (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("model code less transistor code (LSB)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Model against transistors ({run})", fontsize=8)
    figure.tight_layout()
    return figure


def save(figure, name):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plot: wrote {path}")
    return path


def read_runs(spec):
    # Read every run folder before drawing, so a bad one leaves the old plots in place
    data = {"transfer": {}, "inl": {}, "model": {}, "timing": {}}
    for corner, folder in corner_folders(spec, "conv").items():
        print(f"plot: transfer curve from {folder}")
        data["transfer"][corner] = conversions(folder, CORNERS[corner])
    for corner, folder in corner_folders(spec, "inl").items():
        print(f"plot: INL from {folder}")
        data["inl"][corner] = inl_per_phase(folder, CORNERS[corner])
    for corner, folder in corner_folders(spec, "model").items():
        print(f"plot: model against transistors from {folder}")
        data["model"][corner] = model_errors(folder)
    for corner, folder in corner_folders(spec, "tac").items():
        print(f"plot: output delays from {folder}")
        data["timing"][corner] = output_delays(folder, CORNERS[corner])
    return data


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m tac.plots SPEC_FOLDER RUN", file=sys.stderr)
        return 2
    spec, run = Path(argv[1]), argv[2]
    try:
        if not spec.is_dir():
            raise MeasurementError(f"{spec} is not a folder")
        data = read_runs(spec)
    except MeasurementError as error:
        print(f"plot: error: {error}", file=sys.stderr)
        return 1

    save(draw_transfer(data["transfer"], run), "transfer.png")
    save(draw_inl(data["inl"], run), "inl.png")
    save(draw_model(data["model"], run), "model.png")
    for corner, (valid, code) in data["timing"].items():
        print(f"timing {corner}: valid {1e12 * valid:.0f} ps and the code within "
              f"{1e12 * code:.0f} ps after the clock edge")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
