# Core bench post-processing

import numpy as np

from test_post import T0, digital, run_post, write_wrdata

GAIN = 40e6


def write_core(folder, bow=0.0, skip=None, chg_edges=2):
    for index in range(16):
        if index == skip:
            continue
        start = 20e-9
        width = T0 + (index + 0.5) * T0 / 16
        end = start + width

        # Held voltage is linear in the charge time plus a bow at the middle charge
        held = GAIN * width + (bow if index == 8 else 0.0)
        columns = {
            "chg": digital([start, end][:chg_edges]),
            "cap": (np.array([0, start, end, 60e-9]), np.array([0.5, 0.5, 0.5 + held, 0.5 + held])),
            "rep": (np.array([0, 60e-9]), np.array([0.5, 0.5])),
        }
        write_wrdata(folder / f"core_{index:02d}.dat", 60e-9, columns)


def test_core_straight_line(tmp_path):
    write_core(tmp_path)
    code, figures, log = run_post("core", tmp_path)
    assert code == 0, log
    assert figures["inl_lsb"] < 1e-3
    assert abs(figures["gain_mv_per_ns"] - 40) < 1e-3
    assert abs(figures["held_mv_00"] - GAIN * (T0 + 0.5 * T0 / 16) * 1e3) < 1e-3


def test_core_bow_in_lsb(tmp_path):
    # One LSB is T/128 of charge time, so GAIN * T/128 of held voltage
    lsb_volts = GAIN * T0 / 128
    write_core(tmp_path, bow=3 * lsb_volts)
    _, figures, _ = run_post("core", tmp_path)

    # A lone step of 3 LSB leaves 3 * 15/16 after the fit takes its mean
    assert 2.5 < figures["inl_lsb"] < 3.0
    write_core(tmp_path, bow=-3 * lsb_volts)
    _, negative, _ = run_post("core", tmp_path)
    assert abs(negative["inl_lsb"] - figures["inl_lsb"]) < 0.01


def test_core_missing_charge_fails(tmp_path):
    write_core(tmp_path, skip=11)
    code, figures, log = run_post("core", tmp_path)
    assert code == 1 and figures == {} and "core_11.dat" in log


def test_core_charge_without_end_fails(tmp_path):
    write_core(tmp_path, chg_edges=1)
    code, figures, log = run_post("core", tmp_path)
    assert code == 1 and figures == {} and "fall" in log
