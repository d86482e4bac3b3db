# Model bench tests

import shutil
import subprocess

import numpy as np
import pytest

from tac import model
from tac.waves import MeasurementError

KIT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def write_deck(folder):
    (folder / "cells.spice").write_text(".subckt block a b\nR1 a b 1k\n.ends block\n")
    (folder / "hierarchy.spice").write_text(
        ".subckt block a b\nR1 a b 2k\n.ends block\n"
        ".subckt upper a b\nXb a b block\n.ends upper\n")
    deck = folder / "bench.sp"
    deck.write_text(
        "Bench title\n.include hierarchy.spice\n.param level=1\n"
        "Xu in 0 upper\nXi in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2\n"
        ".model logic d_cosim (simulation=\"$ROOT/build/lib.so\")\n.end\n")
    return deck


# Deck assembly

def test_compose_drops_supplied_cells_and_adds_kit_cells(tmp_path):
    deck = write_deck(tmp_path)
    path = model.compose(deck, "out", tmp_path, "header.spice", tmp_path / "cells.spice", KIT,
                         [(r"^\.param level=", ".param level=2")])
    text = path.read_text()
    assert text.splitlines()[0] == "Bench title"
    assert "R1 a b 2k" not in text
    assert ".subckt upper a b" in text
    assert ".param level=2" in text and ".param level=1" not in text
    assert "sky130_fd_sc_hd__buf_2 A VGND" in text
    assert "sky130_fd_sc_hd__inv_1 A VGND" not in text
    assert str(model.ROOT) + "/build/lib.so" in text


def test_compose_missing_include_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Bench\n.include nowhere.spice\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(MeasurementError, match="not found"):
        model.compose(deck, "out", tmp_path, "h", tmp_path / "cells.spice", KIT)


def test_compose_unknown_kit_cell_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Bench\nXi a 0 0 vdd vdd b sky130_fd_sc_hd__nand2_1\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(MeasurementError, match="nand2_1"):
        model.compose(deck, "out", tmp_path, "h", tmp_path / "cells.spice", KIT)


def test_substitute_needs_exactly_one_line():
    lines = [".param a=1", ".param a=2"]
    with pytest.raises(MeasurementError):
        model.substitute(lines, r"^\.param a=", ".param a=3")
    with pytest.raises(MeasurementError):
        model.substitute(lines, r"^\.param b=", ".param b=3")


def test_conv_deck_in_one_range():
    lines = (model.ROOT / "benches" / "conv.sp").read_text().splitlines()
    for selected in model.RANGES:
        changed = lines
        for pattern, replacement in model.conversion_changes(selected, f"model_conv_r{selected}"):
            changed = model.substitute(changed, pattern, replacement)
        assert f".param first_range={selected}" in changed
        assert ".param range_change=0" in changed
        assert any(line.startswith(f"wrdata model_conv_r{selected}.dat trig clk valid rng code0") for line in changed)


def test_printed_figures():
    output = "noise\ntrip_delay_r0_ns = 2.5\ntrip_delay_r1_ns = -1\n"
    assert model.printed(output, ["trip_delay_r0_ns", "trip_delay_r1_ns"], "deck") == [2.5, -1.0]
    with pytest.raises(MeasurementError, match="trip_delay_r1_ns"):
        model.printed("trip_delay_r0_ns = 2.5\n", ["trip_delay_r0_ns", "trip_delay_r1_ns"], "deck")
    with pytest.raises(MeasurementError, match="not a number"):
        model.printed("trip_delay_r0_ns = fast\n", ["trip_delay_r0_ns"], "deck")


# Block measurements

def test_capacitance_known_answer():
    time = np.linspace(0, 200e-9, 2001)
    cap = 0.6 + 8e-6 / 1.7e-12 * np.clip(time - 30e-9, 0, 100e-9)
    waves = {"time": time, "cap": cap, "rep": np.full_like(time, 0.6)}
    assert model.capacitance(waves, 8e-6, 30e-9, 130e-9) == pytest.approx(1.7e-12, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.capacitance({**waves, "cap": 1.2 - cap + 0.6}, 8e-6, 30e-9, 130e-9)


def run(width, interval, current=66e-6, cap=1.7e-12, pedestal=0.8e-3):
    return {"interval": interval, "width": width, "delay": 0.3e-9,
            "held": current * width / cap + pedestal}


def test_charge_parameters_in_either_order():
    runs = [run(12.5e-9, 12.3e-9), run(6.65e-9, 6.45e-9)]
    for ordered in (runs, runs[::-1]):
        current, offset, pedestal, delay = model.charge_parameters(ordered, 1.7e-12)
        assert current == pytest.approx(66e-6, rel=1e-9)
        assert offset == pytest.approx(0.2e-9, rel=1e-9)
        assert pedestal == pytest.approx(0.8e-3, rel=1e-6)
        assert delay == pytest.approx(0.3e-9)


def test_charge_parameters_refuse_a_falling_level():
    runs = [run(12.5e-9, 12.3e-9), run(6.65e-9, 6.45e-9)]
    runs[1]["held"] = 1.0
    with pytest.raises(MeasurementError):
        model.charge_parameters(runs, 1.7e-12)


def test_ramp_parameters_known_answer():
    cap, current = 1.7e-12, 0.52e-6

    def level(held, loss):
        return {"held": held, "start_loss": 2 * loss, "duration": cap * (held - loss) / current,
                "slope": -current / cap, "offset": 0.1e-9}

    low, high = level(0.125, 0.001 + 0.01 * 0.125), level(0.5, 0.001 + 0.01 * 0.5)
    found = model.ramp_parameters(low, high, cap)
    assert found == pytest.approx((current, 0.001, 0.01, 0.1e-9), rel=1e-9)
    with pytest.raises(MeasurementError):
        model.ramp_parameters(high, low, cap)


def test_ramp_takes_the_steady_slope_and_the_crossing():
    # Held 0.4 V over a 0.5 V replica, 2 mV lost at the edge that comes back within 100 ns
    time = np.linspace(0, 2e-6, 20001)
    edge, slope = 100e-9, -0.3e6
    after = np.clip(time - edge, 0, None)
    cap = 0.9 + slope * after - 2e-3 * np.exp(-after / 30e-9) * (time > edge)
    waves = {"time": time, "cap": cap, "rep": np.full_like(time, 0.5),
             "dis": np.where(time > edge, 1.8, 0.0)}
    found = model.ramp("ramp", waves, 1.8, edge - 0.2e-9)
    assert found["slope"] == pytest.approx(slope, rel=1e-6)
    assert found["duration"] == pytest.approx(0.4 / 0.3e6, rel=1e-4)
    assert found["offset"] == pytest.approx(0.2e-9, abs=0.1e-9)


# Model output

def test_density_dnl_known_answer():
    hits = {10: 3, 11: 10, 12: 12, 13: 8, 14: 10, 15: 1}
    assert model.density_dnl(hits) == pytest.approx([0.0, 0.2, -0.2, 0.0])
    with pytest.raises(MeasurementError, match="missed"):
        model.density_dnl({10: 3, 11: 10, 13: 8, 14: 10, 15: 1})


def test_code_errors_keep_sign_and_order():
    assert model.code_errors([100, 52], [99, 54]) == [1, -2]
    assert model.code_errors([52, 100], [54, 99]) == [-2, 1]
    with pytest.raises(MeasurementError):
        model.code_errors([1, 2], [1])


def test_model_output_needs_one_clean_mismatch_count():
    text = "conversion 0 interval_ns 12.3047 code 190 held_mv 492.2\nhits 70 16\nmismatches 0\n"
    conversions, hits = model.model_output(text)
    assert conversions == [(0, pytest.approx(12.3047e-9), 190, pytest.approx(0.4922))]
    assert hits == {70: 16}
    with pytest.raises(MeasurementError, match="mismatch"):
        model.model_output("conversion 0 interval_ns 12.3 code 190 held_mv 1\n")
    with pytest.raises(MeasurementError, match="differs"):
        model.model_output("mismatches 2\n")


# Model in Icarus

def model_codes(tmp_path, **parameters):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    binary = tmp_path / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    command += [f"-Pmodel_tb.{name}={value}" for name, value in parameters.items()]
    command += [str(model.ROOT / source) for source in model.MODEL_SOURCES]
    subprocess.run(command, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), "+range=0"], check=True,
                            capture_output=True, text=True)
    conversions, _ = model.model_output(result.stdout)
    return [code for _, _, code, _ in conversions]


def test_model_codes_known_answer(tmp_path):
    # 128 t/T counts of ramp, half a count of trip delay, one more for the synchroniser, less 64
    codes = model_codes(tmp_path, TRIP_DELAY_0=3.125e-9)
    assert codes == [190, 150, 110, 70]


def test_model_codes_follow_the_discharge_current(tmp_path):
    codes = model_codes(tmp_path, TRIP_DELAY_0=3.125e-9, DISCHARGE_CURRENT_0=1e-6)
    assert codes == [64, 44, 24, 4]


def test_reported_parameters_carry_units():
    figures = dict(model.reported({"CAPACITANCE": 1.7e-12, "LOSS_GROWTH_1": 0.004, "TRIP_DELAY_0": 5e-9}))
    assert figures == pytest.approx({"capacitance_pf": 1.7, "loss_growth_r1_pct": 0.4, "trip_delay_r0_ns": 5.0})
    with pytest.raises(MeasurementError, match="no unit"):
        model.reported({"GAIN_0": 1.0})
