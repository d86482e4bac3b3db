# Datasheet plot tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np
import pytest

from synthetic import bus, clock, digital, write_wrdata
from tac import plots
from tac.waves import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
T0 = 6.25e-9
T1 = 25e-9
PHASES = (0, 5, 10, 15)
GAIN = 40e6
RUN = "synthetic run"

# Codes at phases 0, 5, 10 and 15, and the output delays in ps, at each corner
CODES = {
    "tt": {0: (140, 100, 60, 20), 1: (138, 100, 62, 24)},
    "ss_cold": {0: (141, 101, 61, 21), 1: (139, 101, 63, 25)},
    "ff_hot": {0: (139, 99, 59, 19), 1: (137, 99, 61, 23)},
}
DELAYS = {"tt": (160, 180), "ss_cold": (171, 194), "ff_hot": (150, 166)}
MODEL_ERRORS = {"tt": (0, 1, 0, -1), "ss_cold": (1, 0, 0, 0), "ff_hot": (0, 0, -1, 0)}


def interval_of(period, phase):
    return 2 * period - (phase + 0.5) * period / 16


# Synthetic run folders

def write_conv(folder, vdd, corner_codes, skip_last=False):
    edges_r1 = T1 * np.arange(1, 1400)
    edges_r0 = edges_r1[-1] + T0 * np.arange(1, 1700)
    triggers, valid, changes = [], [], []
    for selected, edges, period in ((1, edges_r1, T1), (0, edges_r0, T0)):
        for order, phase in enumerate(PHASES):
            if skip_last and selected == 0 and order == 3:
                continue
            trigger = edges[20 + 320 * order] + (phase + 0.5) * period / 16
            rise = trigger + 150 * period
            triggers += [trigger, trigger + period]
            valid += [rise, rise + period]
            changes.append((rise, corner_codes[selected][order]))
    columns = {
        "trig": digital(triggers, vdd),
        "clk": clock(np.concatenate((edges_r1, edges_r0)), T0, vdd),
        "valid": digital(valid, vdd),
        "rng": digital([edges_r1[-1] + T1 / 4], vdd, first_level=vdd),
        **bus(changes, vdd),
    }
    write_wrdata(folder / "conv.dat", edges_r0[-1], columns)


def inl_bow(phase):
    # Symmetric about the middle phase, so the fitted line leaves it whole
    return 0.04 * ((phase - 7.5) ** 2 - 21.25)


def write_inl(folder, vdd):
    edges = 2e-9 + T0 * np.arange(20)
    lsb = T0 / 128
    for phase in range(16):
        trigger = edges[2] + (phase + 0.5) * T0 / 16
        end = edges[4]
        held = 0.02 + GAIN * (end - trigger) + inl_bow(phase) * GAIN * lsb
        columns = {
            "trig": digital([trigger], vdd),
            "clk": clock(edges, T0, vdd),
            "cap": (np.array([0, trigger, end, end + 5 * T0, end + 9 * T0]),
                    0.45 + np.array([0, 0, held, held, 0])),
            "rep": (np.array([0.0]), np.array([0.45])),
        }
        write_wrdata(folder / f"inl_{phase:02d}.dat", edges[-1], columns)


def write_model(folder, errors):
    rows = ["range,interval_ns,transistor,model"]
    for selected, period in ((0, T0), (1, T1)):
        for phase, code, error in zip(PHASES, (140, 100, 60, 20), errors):
            rows.append(f"{selected},{interval_of(period, phase) * 1e9:.4f},{code},{code + error}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_codes.csv").write_text("\n".join(rows) + "\n")


def write_tac(folder, vdd, delays, code=141):
    edges = 2e-9 + T0 * np.arange(400)
    trigger = edges[10] + 0.5 * T0
    valid_delay, code_delay = (delay * 1e-12 for delay in delays)

    # Every bit that is set moves, the top bit last
    changes = [(edges[300] + code_delay - 40e-12, code & 0x7f), (edges[300] + code_delay, code)]
    columns = {
        "trig": digital([trigger, trigger + 3 * T0], vdd),
        "clk": clock(edges, T0, vdd),
        "valid": digital([edges[300] + valid_delay, edges[301] + valid_delay], vdd),
        **bus(changes, vdd),
    }
    write_wrdata(folder / "tac.dat", edges[-1], columns)


def write_spec(root):
    spec = root / "spec"
    for corner, vdd in plots.CORNERS.items():
        write_conv(spec / "conv" / corner, vdd, CODES[corner])
        write_inl(spec / "inl" / corner, vdd)
        write_model(spec / "model" / corner, MODEL_ERRORS[corner])
        write_tac(spec / "tac" / corner, vdd, DELAYS[corner])
    return spec


@pytest.fixture
def spec(tmp_path, monkeypatch):
    print("plots: writing a synthetic run folder")
    monkeypatch.setattr(plots, "OUTPUT", tmp_path / "plots")
    return write_spec(tmp_path)


def run_main(spec, capsys):
    code = plots.main(["tac.plots", str(spec), RUN])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def expected_transfer(corner, selected):
    period = T0 if selected == 0 else T1
    points = [(interval_of(period, phase), code) for phase, code in zip(PHASES, CODES[corner][selected])]
    return sorted(points)


# Known answer

def test_backend_is_headless():
    assert matplotlib.get_backend().lower() == "agg"


def test_curve_data(spec):
    for corner, vdd in plots.CORNERS.items():
        found = plots.conversions(spec / "conv" / corner, vdd)
        for selected in plots.RANGES:
            lengths = [length for length, _ in found[selected]]
            assert [code for _, code in found[selected]] == [code for _, code in expected_transfer(corner, selected)]
            assert lengths == pytest.approx([length for length, _ in expected_transfer(corner, selected)],
                                            rel=1e-9)

        lengths, inl = plots.inl_per_phase(spec / "inl" / corner, vdd)
        phases = np.arange(16)
        assert lengths == pytest.approx(interval_of(T0, phases), rel=1e-9)
        assert inl == pytest.approx(inl_bow(phases), abs=1e-6)

        errors = plots.model_errors(spec / "model" / corner)
        for selected in plots.RANGES:
            assert [error for _, error in errors[selected]] == list(MODEL_ERRORS[corner])[::-1]

        valid, code = plots.output_delays(spec / "tac" / corner, vdd)
        assert (valid * 1e12, code * 1e12) == pytest.approx(DELAYS[corner], abs=1e-3)


def test_drawn_transfer_curve(spec):
    transfer = {corner: plots.conversions(spec / "conv" / corner, vdd) for corner, vdd in plots.CORNERS.items()}
    figure = plots.draw_transfer(transfer, RUN)
    for selected, axis in zip(plots.RANGES, figure.axes):
        lines = axis.get_lines()
        assert [line.get_label() for line in lines] == [*plots.CORNERS, "t/LSB - 64"]
        for corner, line in zip(plots.CORNERS, lines):
            expected = expected_transfer(corner, selected)
            assert list(line.get_ydata()) == [code for _, code in expected]
            assert line.get_xdata() == pytest.approx([length * 1e9 for length, _ in expected], rel=1e-9)
    matplotlib.pyplot.close(figure)


def test_main_draws_and_prints(spec, capsys):
    code, out, err = run_main(spec, capsys)
    assert code == 0, err
    for name in ("transfer.png", "inl.png", "model.png"):
        assert (plots.OUTPUT / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    timing = [line for line in out.splitlines() if line.startswith("timing")]
    assert timing == [f"timing {corner}: valid {valid} ps and the code within {last} ps after the clock edge"
                      for corner, (valid, last) in DELAYS.items()]


def test_command_runs_headless(tmp_path):
    print("plots: running python3 -m tac.plots without a display")
    spec = write_spec(tmp_path)
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("DISPLAY", "WAYLAND_DISPLAY", "MPLBACKEND")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "tac.plots", str(spec), RUN], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "doc" / "plots").iterdir()) == \
        ["inl.png", "model.png", "transfer.png"]
    assert "timing ss_cold: valid 171 ps and the code within 194 ps" in result.stdout


# Missing or garbled run folders

def damage_missing_spec(spec):
    shutil.rmtree(spec)


def damage_missing_corner(spec):
    shutil.rmtree(spec / "inl" / "ff_hot")


def damage_missing_phase(spec):
    (spec / "inl" / "tt" / "inl_07.dat").unlink()


def damage_garbled_wave(spec):
    path = spec / "conv" / "ss_cold" / "conv.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def damage_short_range(spec):
    write_conv(spec / "conv" / "tt", plots.CORNERS["tt"], CODES["tt"], skip_last=True)


def damage_model_row(spec):
    path = spec / "model" / "ff_hot" / "model_codes.csv"
    path.write_text(path.read_text().replace(",140,", ",,", 1))


def damage_model_range(spec):
    path = spec / "model" / "tt" / "model_codes.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("1,")) + "\n")


def damage_model_header(spec):
    path = spec / "model" / "tt" / "model_codes.csv"
    path.write_text(path.read_text().split("\n", 1)[1])


def damage_still_code(spec):
    write_tac(spec / "tac" / "tt", plots.CORNERS["tt"], DELAYS["tt"], code=0)


def damage_no_valid(spec):
    folder = spec / "tac" / "ff_hot"
    vdd = plots.CORNERS["ff_hot"]
    write_tac(folder, vdd, DELAYS["ff_hot"])
    path = folder / "tac.dat"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("valid")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0.000000000000000e+00"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


@pytest.mark.parametrize("damage, message", [
    (damage_missing_spec, "is not a folder"),
    (damage_missing_corner, "no run folder for ff_hot"),
    (damage_missing_phase, "inl_07.dat: file not found"),
    (damage_garbled_wave, "conv.dat"),
    (damage_short_range, "3 range-0 conversions"),
    (damage_model_row, "model_codes.csv:2"),
    (damage_model_range, "0 range-1 codes"),
    (damage_model_header, "first line must be"),
    (damage_still_code, "no code bit moves"),
    (damage_no_valid, "no valid pulse"),
])
def test_bad_run_folder_fails(spec, capsys, damage, message):
    damage(spec)
    code, out, err = run_main(spec, capsys)
    print(err)
    assert code == 1
    assert message in err
    assert not plots.OUTPUT.exists()
    assert "timing" not in out
