# Steering plot of one charge
# Generator of doc/plots/steering.png, from the steer bench run named in RUN

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tac.waves import read_wrdata

RUN = "signoff sim signoff/tac.toml steer --corner tt"
DEFAULT_FOLDER = Path("build/signoff/plot-steer/spec/steer/tt")


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else DEFAULT_FOLDER
    print(f"plot: reading {folder / 'steer_long.dat'}")
    waves = read_wrdata(folder / "steer_long.dat", ["chg", "icap", "irep", "isrc", "src", "cap", "rep"])
    time_ns = waves["time"] * 1e9

    # Draw currents and voltages
    figure, (currents, voltages) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    currents.plot(time_ns, waves["isrc"] * 1e6, "k--", linewidth=1, label="source", zorder=3)
    currents.plot(time_ns, waves["icap"] * 1e6, label="into capacitor")
    currents.plot(time_ns, waves["irep"] * 1e6, label="into replica")
    currents.set_ylabel("current (uA)")
    currents.legend(loc="center right", fontsize=8)
    voltages.plot(time_ns, waves["src"], label="common node (src)")
    voltages.plot(time_ns, waves["cap"], label="capacitor")
    voltages.plot(time_ns, waves["rep"], label="replica")
    voltages.set_ylabel("voltage (V)")
    voltages.set_xlabel("time (ns)")
    voltages.legend(loc="center right", fontsize=8)
    figure.suptitle(f"Full-scale charge, range 0 ({RUN})", fontsize=9)
    figure.tight_layout()

    output = Path("doc/plots/steering.png")
    figure.savefig(output, dpi=90)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    main(sys.argv)
