# Datasheet plots
# Generator of doc/plots/transfer.png, inl.png and model.png, from the run folders of one
# `signoff run signoff/tac.toml` (build/signoff/tac/spec/BENCH/CORNER)

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tac import codes, fits, interval
from tac.model import transistor_codes
from tac.post import CODE_COLUMNS, HOLD_SAMPLE
from tac.waves import MeasurementError, crossings, read_wrdata, value_at

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
STYLES = {"tt": "o-", "ss_cold": "s--", "ff_hot": "^:"}
INL_PHASES = 16
OUTPUT = Path("doc/plots")


def corner_folders(spec, bench):
    found = {corner: spec / bench / corner for corner in CORNERS if (spec / bench / corner).is_dir()}
    if not found:
        raise MeasurementError(f"no {bench} run folder under {spec}")
    return found


def conversions(folder, vdd):
    waves = read_wrdata(folder / "conv.dat", ["trig", "clk", "valid", "rng", *CODE_COLUMNS])
    triggers = interval.triggers(waves["time"], waves["trig"], vdd)
    ranges = [int(value_at(waves["time"], waves["rng"], trigger, "rng") >= vdd / 2) for trigger in triggers]
    found = transistor_codes(waves, vdd, count=None)
    return [(selected, length, code) for selected, (length, code) in zip(ranges, found)]


def inl_per_phase(folder, vdd):
    lengths, helds, periods = [], [], []
    for phase in range(INL_PHASES):
        waves = read_wrdata(folder / f"inl_{phase:02d}.dat", ["trig", "clk", "cap", "rep"])
        time = waves["time"]
        trigger = interval.triggers(time, waves["trig"], vdd)[0]
        edges = interval.clock_edges(time, waves["clk"], vdd)
        length, end, period = interval.spec_interval(edges, trigger)
        lengths.append(length)
        helds.append(value_at(time, waves["cap"] - waves["rep"], end + HOLD_SAMPLE * period, "cap - rep"))
        periods.append(period)
    _, _, inl = fits.inl(lengths, helds, np.mean(periods) / interval.STRETCH)
    return np.array(lengths), inl


def plot_transfer(spec, run):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.4))
    for corner, folder in corner_folders(spec, "conv").items():
        print(f"plot: transfer curve from {folder}")
        found = conversions(folder, CORNERS[corner])
        for selected, axis in zip((0, 1), axes):
            points = sorted((length, code) for chosen, length, code in found if chosen == selected)
            axis.plot([length * 1e9 for length, _ in points], [code for _, code in points],
                      STYLES[corner], label=corner, markersize=4)
    for selected, axis in zip((0, 1), axes):
        period = 6.25 if selected == 0 else 25.0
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
    return save(figure, "transfer.png")


def plot_inl(spec, run):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner, folder in corner_folders(spec, "inl").items():
        print(f"plot: INL from {folder}")
        lengths, inl = inl_per_phase(folder, CORNERS[corner])
        axis.plot(lengths * 1e9, inl, STYLES[corner], label=corner, markersize=4)
    axis.axhline(0, color="k", linewidth=0.5)
    axis.set_xlabel("interval (ns)")
    axis.set_ylabel("INL (LSB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(f"INL of the end-of-charge voltage, range 0, extracted core ({run})", fontsize=8)
    figure.tight_layout()
    return save(figure, "inl.png")


def plot_model(spec, run):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.4))
    for corner, folder in corner_folders(spec, "model").items():
        print(f"plot: model against transistors from {folder}")
        rows = (folder / "model_codes.csv").read_text().splitlines()[1:]
        if not rows:
            raise MeasurementError(f"{folder}/model_codes.csv has no codes")
        for selected, axis in zip((0, 1), axes):
            points = [row.split(",") for row in rows if row.split(",")[0] == str(selected)]
            lengths = [float(length) for _, length, _, _ in points]
            errors = [int(model_code) - int(code) for _, _, code, model_code in points]
            axis.plot(lengths, errors, STYLES[corner], label=corner, markersize=4)
    for selected, axis in zip((0, 1), axes):
        axis.axhline(0, color="k", linewidth=0.5)
        axis.set_ylim(-1.5, 1.5)
        axis.set_title(f"range {selected}", fontsize=9)
        axis.set_xlabel("interval (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("model code less transistor code (LSB)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Model against transistors ({run})", fontsize=8)
    figure.tight_layout()
    return save(figure, "model.png")


def output_delays(spec):
    # Delay of valid and of the last code bit to settle after the clock edge that set them
    for corner, folder in corner_folders(spec, "tac").items():
        vdd = CORNERS[corner]
        waves = read_wrdata(folder / "tac.dat", ["clk", "valid", *CODE_COLUMNS])
        time = waves["time"]
        edges = interval.clock_edges(time, waves["clk"], vdd)
        rise = codes.valid_pulses(time, waves["valid"], vdd)[0][0]
        edge = edges[edges < rise][-1]
        settled = [crossings(time, waves[name], vdd / 2, direction)
                   for name in CODE_COLUMNS for direction in ("rise", "fall")]
        moves = [moment for found in settled for moment in found if edge < moment < rise + 1e-9]
        last = max(moves) if moves else rise
        print(f"timing {corner}: valid {1e12 * (rise - edge):.0f} ps and the code within "
              f"{1e12 * (last - edge):.0f} ps after the clock edge")


def save(figure, name):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plot: wrote {path}")
    return path


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m tac.plots SPEC_FOLDER RUN", file=sys.stderr)
        return 2
    spec, run = Path(argv[1]), argv[2]
    try:
        plot_transfer(spec, run)
        plot_inl(spec, run)
        plot_model(spec, run)
        output_delays(spec)
    except MeasurementError as error:
        print(f"plot: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
