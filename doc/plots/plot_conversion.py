# Steering plot of one charge
# Generator of doc/plots/steering.png, from the steer bench run named in RUN

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tac.post import read_parameters
from tac.slopes import ChargeScale
from tac.waves import read_wrdata

RUN = "signoff sim signoff/tac.toml steer --corner tt"
DEFAULT_FOLDER = Path("build/signoff/plot-steer/spec/steer/tt")
WINDOW = 0.5e-9


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else DEFAULT_FOLDER
    print(f"plot: reading {folder}")
    parameters = read_parameters(folder / "steer.par")
    calibration = read_wrdata(folder / "steer_calibration.dat", ["cap"])
    scale = ChargeScale(calibration["time"], calibration["cap"], parameters["calibration_current"],
                        parameters["calibration_start"], parameters["calibration_stop"])
    waves = read_wrdata(folder / "steer_long.dat", ["chg", "cap", "rep"])
    time, cap = waves["time"], waves["cap"]

    # Take the charge current from the capacitor over short windows
    starts = np.arange(21e-9, 32e-9, WINDOW / 2)
    current = [scale.mean_current(time, cap, start, start + WINDOW) for start in starts]

    # Draw current and voltages
    figure, (currents, voltages) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    currents.plot((starts + WINDOW / 2) * 1e9, np.array(current) * 1e6, "k.-", linewidth=1)
    currents.set_ylabel("into capacitor (uA)")
    voltages.plot(time * 1e9, waves["chg"], label="chg")
    voltages.plot(time * 1e9, cap, label="capacitor")
    voltages.plot(time * 1e9, waves["rep"], label="replica")
    voltages.set_ylabel("voltage (V)")
    voltages.set_xlabel("time (ns)")
    voltages.legend(loc="center right", fontsize=8)
    figure.suptitle(f"Full-scale charge, range 0, extracted core ({RUN})", fontsize=9)
    figure.tight_layout()

    output = Path("doc/plots/steering.png")
    figure.savefig(output, dpi=90)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    main(sys.argv)
