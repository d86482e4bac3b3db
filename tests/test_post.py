# Bench post-processing end to end

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import sici

import synthetic
from synthetic import write_wrdata
from tac import post

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
T0 = 6.25e-9
T1 = 25e-9
EDGE = 100e-12


def digital(crossing_times, first_level=0.0, edge=EDGE):
    return synthetic.digital(crossing_times, VDD, first_level, edge)


def clock_wave(edges, period):
    return synthetic.clock(edges, period, VDD)


def bus_waves(changes):
    return synthetic.bus(changes, VDD)


def run_post(bench, folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd),
                       SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "tac.post", bench], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def run_main(bench, folder, monkeypatch, capsys, vdd=VDD, temperature="27"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    code = post.main([bench])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


# tac bench

def write_tac(folder, code=130, columns_out=(), valid_after=True):
    edges = 2e-9 + T0 * np.arange(400)
    trigger = edges[100] + 0.5 * T0
    rise = trigger + 1.78e-6
    columns = {
        "trig": digital([trigger, trigger + 3 * T0]),
        "clk": clock_wave(edges, T0),
        "valid": digital([0.5e-6, 0.5e-6 + 2 * T0] + [rise, rise + 2 * T0] * valid_after),
        **bus_waves([(0.4e-6, 55), (rise, code), (rise + 2 * T0, 7)]),
        "ivdd": (np.array([0, trigger - 5e-13, trigger + 5e-13, trigger + 1e-6 - 5e-13,
                           trigger + 1e-6 + 5e-13, 3e-6]),
                 np.array([100, 100, 150, 150, 100, 100]) * 1e-6),
    }
    for name in columns_out:
        del columns[name]
    write_wrdata(folder / "tac.dat", 2.6e-6, columns)


def test_tac_end_to_end(tmp_path):
    write_tac(tmp_path)
    code, figures, log = run_post("tac", tmp_path)
    assert code == 0, log
    assert list(figures) == ["code", "interval_ns", "code_error", "tconv_us", "power_mw"]
    assert figures["code"] == 130
    assert figures["interval_ns"] == pytest.approx(1.5 * T0 * 1e9, rel=1e-5)
    assert figures["code_error"] == 2
    assert figures["tconv_us"] == pytest.approx(1.78, rel=1e-5)
    assert figures["power_mw"] == pytest.approx(1.8 * (150 * 1 + 100 * 0.78) / 1.78 * 1e-3,
                                                rel=1e-5)
    assert "tac.post tac:" in log


def test_tac_lower_supply(tmp_path, monkeypatch, capsys):
    write_tac(tmp_path)
    code, figures, log = run_main("tac", tmp_path, monkeypatch, capsys, vdd=1.62)
    assert code == 0, log
    assert figures["power_mw"] == pytest.approx(
        1.62 * (150 * 1 + 100 * 0.78) / 1.78 * 1e-3, rel=1e-5)


@pytest.mark.parametrize("damage, message", [
    ("missing", "file not found"),
    ("column", "missing column ivdd"),
    ("garbled", "could not convert"),
    ("no_valid", "no valid pulse"),
])
def test_tac_bad_input_fails(tmp_path, monkeypatch, capsys, damage, message):
    if damage == "column":
        write_tac(tmp_path, columns_out=["ivdd"])
    elif damage == "no_valid":
        write_tac(tmp_path, valid_after=False)
    elif damage == "garbled":
        write_tac(tmp_path)
        lines = (tmp_path / "tac.dat").read_text().splitlines()
        lines[40] = lines[40].replace("e-", "x-", 1)
        (tmp_path / "tac.dat").write_text("\n".join(lines) + "\n")
    code, figures, log = run_main("tac", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figures == {}
    assert message in log


def test_environment_must_be_set(tmp_path, monkeypatch, capsys):
    write_tac(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["tac"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD")
    assert post.main(["tac"]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


def test_unknown_bench(tmp_path, monkeypatch, capsys):
    code, figures, log = run_main("stab", tmp_path, monkeypatch, capsys)
    assert code == 2 and figures == {} and "usage" in log


# noise bench

NOISE_FREQ = np.logspace(2, 10, 161)


def write_spectrum(path, column, values):
    lines = [f"frequency {column}"] + [f"{f:.9e} {v:.9e}" for f, v in zip(NOISE_FREQ, values)]
    path.write_text("\n".join(lines) + "\n")


def write_noise(folder, charge=1e-12, discharge=1e-13, comparator=1e-6, gain=20.0):
    (folder / "noise.par").write_text(
        "* parameters\ncharge_current = 64e-6\ndischarge_current = 0.5e-6\ncapacitance = 1.6e-12\n")
    write_spectrum(folder / "noise_charge.dat", "density", np.full(NOISE_FREQ.size, charge))
    write_spectrum(folder / "noise_discharge.dat", "density", np.full(NOISE_FREQ.size, discharge))
    write_spectrum(folder / "noise_comp.dat", "density", np.full(NOISE_FREQ.size, comparator))
    write_spectrum(folder / "noise_comp_gain.dat", "gain", np.full(NOISE_FREQ.size, gain))


def test_noise_white_sources(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path)
    code, figures, log = run_main("noise", tmp_path, monkeypatch, capsys)
    assert code == 0, log

    # White current noise on a capacitor over a window Tw, integrated from the post's f_low in closed form
    charge_window = 12.5e-9
    ramp_window = charge_window * 128
    f_low = figures["flicker_limit_hz"]

    def window_integral(window):
        b = np.pi * window
        return (np.sin(f_low * b) ** 2 / f_low + b * (np.pi / 2 - sici(2 * f_low * b)[0])) / np.pi ** 2

    assert window_integral(charge_window) == pytest.approx(charge_window / 2, rel=0.05)
    assert figures["sigma_charge_ps"] == pytest.approx(
        np.sqrt(1e-24 * window_integral(charge_window)) / 64e-6 * 1e12, rel=0.1)
    assert figures["sigma_discharge_ps"] == pytest.approx(
        np.sqrt(1e-26 * window_integral(ramp_window)) / 64e-6 * 1e12, rel=0.1)

    # Comparator noise over the ramp slope and the stretch
    sigma_volts = 1e-6 * np.sqrt(1e10 - f_low) / 20
    assert figures["sigma_comparator_ps"] == pytest.approx(sigma_volts / (0.5e-6 / 1.6e-12) / 128 * 1e12, rel=0.01)
    assert 0 < f_low * ramp_window <= 0.02
    parts = [figures[name] for name in ("sigma_charge_ps", "sigma_discharge_ps", "sigma_comparator_ps", "sigma_reset_ps")]
    assert figures["sigma_t_ps"] == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-4)


def test_noise_discharge_white_over_full_ramp(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, discharge=1e-13)
    code, figures, log = run_main("noise", tmp_path, monkeypatch, capsys)
    assert code == 0, log

    # White noise S over the full-scale ramp tau gives a charge of sqrt(S tau / 2), taken at Ichg
    ramp_window = 2 * T0 * 64e-6 / 0.5e-6
    expected = np.sqrt(1e-26 * ramp_window / 2) / 64e-6 * 1e12
    assert figures["flicker_limit_hz"] > 0
    assert figures["sigma_discharge_ps"] == pytest.approx(expected, rel=0.02)


def test_noise_larger_source_dominates_in_either_order(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, charge=1e-11, discharge=1e-13)
    _, high_charge, _ = run_main("noise", tmp_path, monkeypatch, capsys)
    write_noise(tmp_path, charge=1e-13, discharge=1e-11)
    _, high_discharge, _ = run_main("noise", tmp_path, monkeypatch, capsys)
    assert high_charge["sigma_charge_ps"] > high_charge["sigma_discharge_ps"]
    assert high_discharge["sigma_discharge_ps"] > high_discharge["sigma_charge_ps"]


@pytest.mark.parametrize("damage", ["no_par", "garbled_par", "no_spectrum", "no_temperature"])
def test_noise_bad_input_fails(tmp_path, monkeypatch, capsys, damage):
    write_noise(tmp_path)
    temperature = "27"
    if damage == "no_par":
        (tmp_path / "noise.par").unlink()
    elif damage == "garbled_par":
        (tmp_path / "noise.par").write_text("charge_current = 64u\n")
    elif damage == "no_spectrum":
        (tmp_path / "noise_comp.dat").unlink()
    else:
        temperature = None
    code, figures, log = run_main("noise", tmp_path, monkeypatch, capsys, temperature=temperature)
    assert code == 1 and figures == {} and "error" in log


# inl bench

GAIN = 4e7
LSB = T0 / 128


def inl_bow(phase):
    return 0.04 * ((phase - 7.5) ** 2 - 21.25)


def write_inl(folder, skip=None):
    edges = 2e-9 + T0 * np.arange(20)
    for phase in range(16):
        if phase == skip:
            continue
        trigger = edges[2] + (phase + 0.5) * T0 / 16
        end = edges[4]
        held = 0.02 + GAIN * (end - trigger) + inl_bow(phase) * GAIN * LSB

        # Ramp down one cycle after the sample point, to catch a late sample
        cap = (np.array([0, trigger, end, end + 4 * T0, end + 9 * T0]),
               0.45 + np.array([0, 0, held, held, 0]))
        columns = {"trig": digital([trigger]), "clk": clock_wave(edges, T0), "cap": cap,
                   "rep": (np.array([0.0]), np.array([0.45]))}
        write_wrdata(folder / f"inl_{phase:02d}.dat", edges[-1], columns)


def test_inl_end_to_end(tmp_path):
    write_inl(tmp_path)
    code, figures, log = run_post("inl", tmp_path)
    assert code == 0, log
    assert figures["inl_lsb"] == pytest.approx(1.4, rel=1e-4)
    assert figures["gain_mv_per_ns"] == pytest.approx(40, rel=1e-5)
    for phase in range(16):
        held = 0.02 + GAIN * (2 * T0 - (phase + 0.5) * T0 / 16) + inl_bow(phase) * GAIN * LSB
        assert figures[f"held_mv_{phase:02d}"] == pytest.approx(held * 1e3, rel=1e-5)
    assert len(figures) == 18


def test_inl_missing_phase_fails(tmp_path, monkeypatch, capsys):
    write_inl(tmp_path, skip=7)
    code, figures, log = run_main("inl", tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {} and "inl_07.dat" in log


# conv bench

def write_conv(folder, codes_r0=(124, 84, 44, 4), codes_r1=(124, 86, 48, 10), extra=False):
    phases = [10, 0, 15, 5]
    edges_r1 = T1 * np.arange(1, 1400)
    edges_r0 = edges_r1[-1] + T0 * np.arange(1, 1700)
    triggers, valid, changes = [], [], []

    # Place four conversions a range, range 1 first, with phases out of order
    for edges, period, codes, spacing, longest in (
            (edges_r1, T1, codes_r1, 320, 6.75e-6), (edges_r0, T0, codes_r0, 400, 1.78e-6)):
        for order, phase in enumerate(phases):
            trigger = edges[20 + order * spacing] + (phase + 0.5) * period / 16
            conversion = longest - 130 * (phase + 0.5) * period / 16
            rise = trigger + conversion
            triggers += [trigger, trigger + period]
            valid += [rise, rise + 2 * period]
            changes += [(rise, codes[[0, 5, 10, 15].index(phase)]), (rise + 2 * period, 0)]
    if extra:
        triggers += [edges_r0[-40], edges_r0[-40] + T0]

    columns = {
        "trig": digital(triggers),
        "clk": clock_wave(np.concatenate((edges_r1, edges_r0)), T0),
        "valid": digital(valid),
        "rng": digital([edges_r1[-1] + T1 / 4], first_level=VDD),
        **bus_waves(changes),
    }
    write_wrdata(folder / "conv.dat", edges_r0[-1], columns)


def least_squares_slope(x, y):
    x, y = np.asarray(x), np.asarray(y)
    return np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2)


def test_conv_end_to_end(tmp_path):
    write_conv(tmp_path)
    code, figures, log = run_post("conv", tmp_path)
    assert code == 0, log
    assert [figures[f"code_r0_{index}"] for index in range(4)] == [4, 44, 84, 124]
    assert [figures[f"code_r1_{index}"] for index in range(4)] == [10, 48, 86, 124]
    assert figures["slope_r0"] == pytest.approx(40 / (5 * T0 / 16 * 1e9), rel=1e-5)
    assert figures["slope_r1"] == pytest.approx(38 / (5 * T1 / 16 * 1e9), rel=1e-5)
    assert figures["slope_ratio"] == pytest.approx(4 * 40 / 38, rel=1e-5)
    assert figures["code_step_min"] == 38
    assert figures["tconv_r0_us"] == pytest.approx(1.78, rel=1e-5)
    assert figures["tconv_r1_us"] == pytest.approx(6.75, rel=1e-5)


def test_conv_smallest_step_in_range_0(tmp_path, monkeypatch, capsys):
    write_conv(tmp_path, codes_r0=(124, 84, 50, 4), codes_r1=(130, 86, 48, 6))
    code, figures, log = run_main("conv", tmp_path, monkeypatch, capsys)
    assert code == 0, log
    assert figures["code_step_min"] == 34
    expected = least_squares_slope([0, 5, 10, 15], [4, 50, 84, 124]) / (T0 / 16 * 1e9)
    assert figures["slope_r0"] == pytest.approx(expected, rel=1e-5)


def test_conv_fifth_conversion_fails(tmp_path, monkeypatch, capsys):
    write_conv(tmp_path, extra=True)
    code, figures, log = run_main("conv", tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {}
    assert "no valid pulse" in log or "expected 4" in log


# startup bench

def startup_columns(time, final, tau, delay, overshoot):
    supply_wave = np.interp(time, [0, 1e-6, 2e-6], [0, 0, VDD])
    settling = np.clip(time - delay, 0, None)
    current = final * (1 - (1 - overshoot) * np.exp(-settling / tau))
    current[time < delay] = 0
    return supply_wave, current


def write_startup(folder, overshoot=0.0, stop=5e-6, aid=0.0):
    time = np.unique(np.concatenate(([0, 1e-6, 2e-6], np.arange(1.2e-6, stop + 1e-10, 20e-9))))
    supply_wave, current = startup_columns(time, 64e-6, 0.2e-6, 1.2e-6, overshoot)
    write_wrdata(folder / "startup.dat", stop, {"vdd": (time, supply_wave), "ichg": (time, current)})

    # Discharge settles later, from above, with the start-up switch's leakage beside it
    time = np.unique(np.concatenate(([0, 1e-6, 2e-6], np.arange(2.5e-6, 10e-6 + 1e-10, 20e-9))))
    supply_wave, current = startup_columns(time, 0.5e-6, 0.4e-6, 2.5e-6, 3.0)
    write_wrdata(folder / "startup_discharge.dat", 10e-6,
                 {"vdd": (time, supply_wave), "idis": (time, current), "aid": (time, np.full(time.size, aid))})


def test_startup_end_to_end(tmp_path):
    write_startup(tmp_path, aid=2e-15)
    code, figures, log = run_post("startup", tmp_path)
    assert code == 0, log
    assert list(figures) == ["settle_us", "discharge_settle_us", "aid_pa"]
    assert figures["settle_us"] == pytest.approx(1.2 + 0.2 * np.log(100) - 1.01, abs=1e-3)
    assert figures["discharge_settle_us"] == pytest.approx(2.5 + 0.4 * np.log(200) - 1.01, abs=1e-3)
    assert figures["aid_pa"] == pytest.approx(2e-3, rel=1e-6)


def test_startup_settles_from_above(tmp_path, monkeypatch, capsys):
    # Start at 1.5 times the final current so it settles from above
    write_startup(tmp_path, overshoot=1.5)
    code, figures, log = run_main("startup", tmp_path, monkeypatch, capsys)
    assert code == 0, log
    assert figures["settle_us"] == pytest.approx(1.2 + 0.2 * np.log(50) - 1.01, abs=1e-3)


def test_startup_not_settled_fails(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, stop=1.6e-6)
    code, figures, log = run_main("startup", tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {} and "still outside" in log


def test_startup_discharge_record_missing_fails(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path)
    (tmp_path / "startup_discharge.dat").unlink()
    code, figures, log = run_main("startup", tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {} and "startup_discharge.dat" in log


# bias bench, on the start-up records

def write_bias(folder, stop=8e-6, discharge_sign=1.0):
    # The charge record carries the two voltages, settling at their own rates
    time = np.unique(np.concatenate(([0, 1e-6, 2e-6], np.arange(1.2e-6, stop + 1e-10, 20e-9))))
    supply_wave, charge = startup_columns(time, 64e-6, 0.2e-6, 1.2e-6, 0.0)
    _, reference = startup_columns(time, 1.55, 0.1e-6, 1.2e-6, 0.0)
    _, cascode = startup_columns(time, 0.8, 0.3e-6, 1.2e-6, 0.0)
    write_wrdata(folder / "startup.dat", stop, {
        "vdd": (time, supply_wave),
        "ichg": (time, charge),
        "vxref_level": (time, reference),
        "vcasn_level": (time, cascode),
    })

    # Discharge settles later, from above
    time = np.unique(np.concatenate(([0, 1e-6, 2e-6], np.arange(1.2e-6, 10e-6 + 1e-10, 20e-9))))
    supply_wave, discharge = startup_columns(time, 0.5e-6, 0.5e-6, 1.2e-6, 3.0)
    write_wrdata(folder / "startup_discharge.dat", 10e-6, {
        "vdd": (time, supply_wave),
        "idis": (time, discharge_sign * discharge),
    })


def test_bias_end_to_end(tmp_path):
    write_bias(tmp_path)
    code, figures, log = run_post("bias", tmp_path)
    assert code == 0, log
    assert list(figures) == ["settle_us", "charge_settle_us", "discharge_settle_us", "vxref_settle_us",
                             "vcasn_settle_us"]
    assert figures["charge_settle_us"] == pytest.approx(1.2 + 0.2 * np.log(100) - 1.01, abs=1e-3)
    assert figures["discharge_settle_us"] == pytest.approx(1.2 + 0.5 * np.log(200) - 1.01, abs=1e-3)
    assert figures["vxref_settle_us"] == pytest.approx(1.2 + 0.1 * np.log(1550) - 1.01, abs=1e-3)
    assert figures["vcasn_settle_us"] == pytest.approx(1.2 + 0.3 * np.log(800) - 1.01, abs=1e-3)
    assert figures["settle_us"] == figures["discharge_settle_us"]


def test_bias_not_settled_fails(tmp_path, monkeypatch, capsys):
    write_bias(tmp_path, stop=2e-6)
    code, figures, log = run_main("bias", tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {} and "still outside" in log


def test_bias_reversed_discharge_fails(tmp_path, monkeypatch, capsys):
    write_bias(tmp_path, discharge_sign=-1.0)
    code, figures, log = run_main("bias", tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {} and "idis" in log


# gain bench

def write_gain(folder, selected, charge, discharge, parked=2e-12, dis_rises=1):
    # Windows as the deck steers them: parked, charge, parked, then discharge to the end
    first, length, stop = 200e-9, 300e-9 * (1 + selected), 2e-6 + 2e-6 * selected
    edges = [first, first + length]
    ramp = 2 * first + length
    time = np.unique(np.concatenate((np.arange(0, stop + 1e-12, 5e-9), [ramp + 0.5e-9])))
    current = np.full(time.size, parked)
    current[(time > edges[0] + 1e-9) & (time < edges[1])] += charge
    current[time > ramp + 1e-9] -= discharge
    # Edge spikes that the parked windows must stay clear of
    current[np.abs(time - ramp - 0.5e-9) < 1e-12] += 5e-6
    dis_edges = [ramp] if dis_rises == 1 else [ramp, ramp + 100e-9, ramp + 200e-9]
    write_wrdata(folder / f"gain_r{selected}.dat", stop, {
        "chg": digital(edges),
        "dis": digital(dis_edges),
        "icap": (time, current),
    })


def test_gain_end_to_end(tmp_path):
    write_gain(tmp_path, 0, 66e-6, 0.5e-6)
    write_gain(tmp_path, 1, 16.5e-6, 0.125e-6)
    code, figures, log = run_post("gain", tmp_path)
    assert code == 0, log
    assert list(figures) == ["ratio_r0", "ichg_r0_ua", "idis_r0_na", "ratio_r1", "ichg_r1_ua", "idis_r1_na"]
    assert figures["ratio_r0"] == pytest.approx(132, rel=1e-5)
    assert figures["ichg_r0_ua"] == pytest.approx(66, rel=1e-5)
    assert figures["idis_r0_na"] == pytest.approx(500, rel=1e-5)
    assert figures["ratio_r1"] == pytest.approx(132, rel=1e-5)
    assert "range 1" in log


def test_gain_discharge_in_wrong_direction_fails(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path, 0, 66e-6, -0.5e-6)
    write_gain(tmp_path, 1, 16.5e-6, 0.125e-6)
    code, figures, log = run_main("gain", tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {} and "out of it" in log


def test_gain_repeated_dis_edges_fail(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path, 0, 66e-6, 0.5e-6, dis_rises=3)
    write_gain(tmp_path, 1, 16.5e-6, 0.125e-6)
    code, figures, log = run_main("gain", tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {} and "dis must rise once" in log


# window bench

def write_window(folder, wrong_offsets):
    edges = 2e-9 + T0 * np.arange(10)
    for index, offset_ps in enumerate(range(-95, 100, 10)):
        trigger = edges[3] + offset_ps * 1e-12
        counted = edges[3] if offset_ps < 0 else edges[4]
        if offset_ps in wrong_offsets:
            counted += T0
        end = counted + T0 + 300e-12
        columns = {"trig": digital([trigger]), "clk": clock_wave(edges, T0),
                   "chg": digital([trigger + 200e-12, end]),
                   "stop": digital([end - 150e-12, end + T0])}
        write_wrdata(folder / f"window_{index:03d}.dat", edges[-1], columns)


def test_window_end_to_end(tmp_path):
    write_window(tmp_path, wrong_offsets=(-25, -15, -5))
    code, figures, log = run_post("window", tmp_path)
    assert code == 0, log
    assert figures["decision_band_ps"] == pytest.approx(30, abs=1e-3)
    assert figures["boundary_ps"] == pytest.approx(-30, abs=1e-3)
    assert figures["wrong_steps"] == 3


def test_window_late_band(tmp_path, monkeypatch, capsys):
    # Count triggers just after the edge from that edge, so they end one edge early
    edges = 2e-9 + T0 * np.arange(10)
    for index, offset_ps in enumerate(range(-95, 100, 10)):
        trigger = edges[3] + offset_ps * 1e-12
        counted = edges[3] if offset_ps < 30 else edges[4]
        end = counted + T0 + 300e-12
        columns = {"trig": digital([trigger]), "clk": clock_wave(edges, T0),
                   "chg": digital([trigger + 200e-12, end]), "stop": digital([end])}
        write_wrdata(tmp_path / f"window_{index:03d}.dat", edges[-1], columns)
    code, figures, log = run_main("window", tmp_path, monkeypatch, capsys)
    assert code == 0, log
    assert figures["decision_band_ps"] == pytest.approx(30, abs=1e-3)
    assert figures["boundary_ps"] == pytest.approx(30, abs=1e-3)
    assert figures["wrong_steps"] == 3


def test_window_clean_sweep(tmp_path, monkeypatch, capsys):
    write_window(tmp_path, wrong_offsets=())
    code, figures, log = run_main("window", tmp_path, monkeypatch, capsys)
    assert code == 0, log
    assert figures["decision_band_ps"] == 0 and figures["wrong_steps"] == 0
    assert figures["boundary_ps"] == pytest.approx(0, abs=1e-3)


def test_window_without_files_fails(tmp_path, monkeypatch, capsys):
    code, figures, log = run_main("window", tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {}


# steer bench

STEER_RISE = 20e-9
STEER_REPLICA = 0.5
STEER_CAPACITANCE = 1.6e-12
STEER_CALIBRATION = 64e-6


def charge_to_voltage(charge, coefficient):
    # Invert Q = C (v + a v^2 / 2), v above the replica, for a capacitance C (1 + a v)
    if coefficient == 0:
        return STEER_REPLICA + charge / STEER_CAPACITANCE
    above = (np.sqrt(1 + 2 * coefficient * charge / STEER_CAPACITANCE) - 1) / coefficient
    return STEER_REPLICA + above


def ramp_wave(grid, current, coefficient):
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(grid))))
    return charge_to_voltage(charge, coefficient)


def write_steer_calibration(folder, coefficient=0.0, stop=36.1e-9):
    grid = np.arange(0, 45e-9, 2e-12)
    current = np.interp(grid, [0, STEER_RISE, STEER_RISE + 0.1e-9, stop, stop + 0.1e-9, 45e-9],
                        [0, 0, STEER_CALIBRATION, STEER_CALIBRATION, 0, 0])
    columns = {"chg": (grid, np.zeros_like(grid)), "cap": (grid, ramp_wave(grid, current, coefficient)),
               "rep": (grid, np.full_like(grid, STEER_REPLICA))}
    write_wrdata(folder / "steer_calibration.dat", grid[-1], columns)
    (folder / "steer.par").write_text(
        "* steer bench calibration\n"
        f"calibration_current = {STEER_CALIBRATION}\n"
        "calibration_start = 20.1e-9\n"
        f"calibration_stop = {stop}\n")


def write_steer_charge(folder, length, droop=0.0, start_step=0.0, crossing=0.0, coefficient=0.0):
    # Charge current 64 uA, low by start_step over the first 3 ns, falling linearly by droop from
    # T + 0.25 ns to the end, then a 0.3 ns tail that delivers the crossing charge
    rise, fall = STEER_RISE, STEER_RISE + length
    knee = STEER_RISE + T0 + 0.25e-9
    grid = np.arange(0, 60e-9, 2e-12)
    current = np.where((grid >= rise) & (grid < fall), 64e-6, 0.0)
    current = np.where((grid >= rise) & (grid < rise + 3e-9), 64e-6 * (1 - start_step), current)
    late = (grid >= knee) & (grid < fall)
    current[late] *= 1 - droop * (grid[late] - knee) / (fall - knee)
    after = grid >= fall
    current[after] += crossing / 0.3e-9 * np.exp(-(grid[after] - fall) / 0.3e-9)
    columns = {"chg": digital([rise, fall], edge=20e-12), "cap": (grid, ramp_wave(grid, current, coefficient)),
               "rep": (grid, np.full_like(grid, STEER_REPLICA))}
    name = "steer_short.dat" if length < 1.5 * T0 else "steer_long.dat"
    write_wrdata(folder / name, grid[-1], columns)


def write_steer(folder, droop=0.004, start_step=0.02, crossing=(15e-15, 16e-15), coefficient=0.0):
    write_steer_calibration(folder, coefficient)
    write_steer_charge(folder, T0, crossing=crossing[0], coefficient=coefficient)
    write_steer_charge(folder, 2 * T0, droop, start_step, crossing[1], coefficient)


def expected_droop(droop):
    # Mean of the linear fall over the top window, 0.6 to 0.1 ns before the end
    fall = STEER_RISE + 2 * T0
    knee = STEER_RISE + T0 + 0.25e-9
    return 100 * droop * (fall - 0.35e-9 - knee) / (fall - knee)


def test_steer_end_to_end(tmp_path):
    write_steer(tmp_path)
    code, figures, log = run_post("steer", tmp_path)
    assert code == 0, log
    assert figures["droop_pct"] == pytest.approx(expected_droop(0.004), abs=2e-3)
    assert figures["start_step_pct"] == pytest.approx(2.0, abs=0.02)
    assert figures["current_ua"] == pytest.approx(64.0, abs=0.02)
    assert figures["capacitance_pf"] == pytest.approx(1.6, abs=1e-3)
    assert figures["replica_v"] == pytest.approx(0.5)
    assert figures["q_cross_short_fc"] == pytest.approx(15.0, abs=0.05)
    assert figures["q_cross_long_fc"] == pytest.approx(16.0, abs=0.05)
    assert figures["q_cross_delta_fc"] == pytest.approx(1.0, abs=0.05)


def test_steer_rising_current_and_larger_short_crossing(tmp_path, monkeypatch, capsys):
    write_steer(tmp_path, droop=-0.01, start_step=-0.03, crossing=(18e-15, 12e-15))
    code, figures, log = run_main("steer", tmp_path, monkeypatch, capsys)
    assert code == 0, log
    assert figures["droop_pct"] == pytest.approx(expected_droop(-0.01), abs=2e-3)
    assert figures["start_step_pct"] == pytest.approx(-3.0, abs=0.02)
    assert figures["q_cross_delta_fc"] == pytest.approx(-6.0, abs=0.05)


def test_steer_capacitance_that_rises_with_voltage(tmp_path, monkeypatch, capsys):
    # A constant capacitance would read this 5%/V rise as a droop of about 1.2%
    write_steer(tmp_path, droop=0.0, coefficient=0.05)
    code, figures, log = run_main("steer", tmp_path, monkeypatch, capsys)
    assert code == 0, log
    assert figures["droop_pct"] == pytest.approx(0.0, abs=2e-3)
    assert figures["q_cross_long_fc"] == pytest.approx(16.0, abs=0.05)


def test_steer_calibration_below_the_top_fails(tmp_path, monkeypatch, capsys):
    write_steer(tmp_path)
    write_steer_calibration(tmp_path, stop=30e-9)
    code, figures, log = run_main("steer", tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {} and "outside the calibrated span" in log


def test_steer_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_steer(tmp_path)
    (tmp_path / "steer_long.dat").unlink()
    code, figures, log = run_main("steer", tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {} and "steer_long.dat" in log


def test_steer_garbled_parameters_fail(tmp_path, monkeypatch, capsys):
    write_steer(tmp_path)
    (tmp_path / "steer.par").write_text("calibration_current = 64e-6\ncalibration_start 20.1e-9\n")
    code, figures, log = run_main("steer", tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {} and "steer.par" in log


# settle bench

def write_settle(folder, first_code=120, settled_code=121, triggers=2):
    edges = 2e-9 + T0 * np.arange(800)
    first = edges[150] + 8.5 * T0 / 16
    second = edges[450] + 8.5 * T0 / 16
    moments = [first, second][:triggers]
    columns = {
        "trig": digital(sum(([when, when + 3e-9] for when in moments), [])),
        "clk": clock_wave(edges, T0),
        "valid": digital([first + 1.3e-6, first + 1.3e-6 + T0, second + 1.3e-6, second + 1.3e-6 + T0]),
        **bus_waves([(first + 1.3e-6, first_code), (second + 1.3e-6, settled_code)]),
    }
    write_wrdata(folder / "settle.dat", 4.9e-6, columns)


def test_settle_difference_sign(tmp_path):
    write_settle(tmp_path, first_code=118, settled_code=121)
    code, figures, log = run_post("settle", tmp_path)
    assert code == 0, log
    assert figures["code_first"] == 118 and figures["code_settled"] == 121
    assert figures["range_change_error"] == -3
    write_settle(tmp_path, first_code=124, settled_code=121)
    _, figures, _ = run_post("settle", tmp_path)
    assert figures["range_change_error"] == 3


def test_settle_needs_two_triggers(tmp_path):
    write_settle(tmp_path, triggers=1)
    code, figures, log = run_post("settle", tmp_path)
    assert code == 1 and figures == {} and "2 triggers" in log


# discard bench

def write_discard(folder, early_valid=False, early_stop=True):
    edges = 2e-9 + T0 * np.arange(400)
    early = edges[7] + 1e-9
    last = edges[40] + 8.5 * T0 / 16
    rise = last + 1.3e-6
    stop_edges = [edges[9] + 3e-10, edges[11] + 3e-10] if early_stop else []
    stop_edges += [edges[42] + 3e-10, edges[44] + 3e-10]
    valid_edges = ([edges[20], edges[21]] if early_valid else []) + [rise, rise + T0]
    columns = {
        "trig": digital([early, early + 3e-9, last, last + 3e-9]),
        "clk": clock_wave(edges, T0),
        "valid": digital(valid_edges),
        "stop": digital(stop_edges),
        **bus_waves([(rise, 133)]),
    }
    write_wrdata(folder / "discard.dat", 2.4e-6, columns)


def test_discard_clean(tmp_path):
    write_discard(tmp_path)
    code, figures, log = run_post("discard", tmp_path)
    assert code == 0, log
    assert figures["early_triggers"] == 1
    assert figures["early_stops"] == 1 and figures["early_valids"] == 0
    assert figures["code"] == 133


def test_discard_counts_a_false_conversion(tmp_path):
    write_discard(tmp_path, early_valid=True)
    _, figures, _ = run_post("discard", tmp_path)
    assert figures["early_valids"] == 1


def test_discard_sees_a_missing_stop(tmp_path):
    write_discard(tmp_path, early_stop=False)
    _, figures, _ = run_post("discard", tmp_path)
    assert figures["early_stops"] == 0


def test_discard_missing_column_fails(tmp_path):
    write_discard(tmp_path)
    path = tmp_path / "discard.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("stop", "stopx")] + lines[1:]) + "\n")
    code, figures, log = run_post("discard", tmp_path)
    assert code == 1 and figures == {} and "stop" in log


# rampstart bench

RAMPSTART_REPLICA = 0.5
RAMPSTART_EDGE = 200e-9
RAMPSTART_CASES = {
    # held level above the replica, loss and steady slope
    (0, "low"): (0.125, 0.4e-3, -0.31e6),
    (0, "high"): (0.5, 1.2e-3, -0.31e6),
    (1, "low"): (0.12, 0.1e-3, -0.078e6),
    (1, "high"): (0.49, 0.9e-3, -0.078e6),
}


def write_rampstart(folder, skip=None, sign=1, edges=(RAMPSTART_EDGE,)):
    stop = RAMPSTART_EDGE + 400e-9
    time = np.concatenate((np.linspace(0, RAMPSTART_EDGE, 201),
                           RAMPSTART_EDGE + np.linspace(1e-11, 400e-9, 4001)))
    after = np.clip(time - RAMPSTART_EDGE, 0, None)
    for (selected, level), (above, loss, slope) in RAMPSTART_CASES.items():
        if (selected, level) == skip:
            continue
        # The loss settles within a few ns, long before the fit window
        held = RAMPSTART_REPLICA + above
        cap = held - loss * (1 - np.exp(-after / 2e-9)) + sign * slope * after
        columns = {
            "cap": (time, cap),
            "rep": (np.array([0, stop]), np.array([RAMPSTART_REPLICA, RAMPSTART_REPLICA])),
            "dis": digital(list(edges)),
        }
        write_wrdata(folder / f"rampstart_r{selected}_{level}.dat", stop, columns)


def test_rampstart_end_to_end(tmp_path):
    write_rampstart(tmp_path)
    code, figures, log = run_post("rampstart", tmp_path)
    assert code == 0, log
    for (selected, level), (above, loss, _) in RAMPSTART_CASES.items():
        name = f"r{selected}_{level}"
        assert figures[f"loss_{name}_mv"] == pytest.approx(loss * 1e3, rel=1e-4)
        assert figures[f"loss_{name}_pct"] == pytest.approx(100 * loss / above, rel=1e-4)
        assert figures[f"level_{name}_mv"] == pytest.approx(above * 1e3, rel=1e-6)


def test_rampstart_growth_difference_sign(tmp_path):
    write_rampstart(tmp_path)
    _, figures, _ = run_post("rampstart", tmp_path)
    growth = {}
    for selected in (0, 1):
        (low, low_loss, _), (high, high_loss, _) = (RAMPSTART_CASES[selected, "low"],
                                                   RAMPSTART_CASES[selected, "high"])
        growth[selected] = 100 * (high_loss - low_loss) / (high - low)
    assert figures["loss_growth_r0_pct"] == pytest.approx(growth[0], rel=1e-3)
    assert figures["loss_growth_r1_pct"] == pytest.approx(growth[1], rel=1e-3)
    assert figures["loss_growth_diff_pct"] == pytest.approx(growth[0] - growth[1], rel=1e-3)
    assert growth[0] != growth[1]


def test_rampstart_rising_ramp_fails(tmp_path):
    write_rampstart(tmp_path, sign=-1)
    code, figures, log = run_post("rampstart", tmp_path)
    assert code == 1 and figures == {} and "does not ramp down" in log


def test_rampstart_missing_case_fails(tmp_path):
    write_rampstart(tmp_path, skip=(1, "high"))
    code, figures, log = run_post("rampstart", tmp_path)
    assert code == 1 and figures == {} and "rampstart_r1_high.dat" in log


def test_rampstart_needs_one_dis_edge(tmp_path):
    write_rampstart(tmp_path, edges=(RAMPSTART_EDGE, RAMPSTART_EDGE + 20e-9, RAMPSTART_EDGE + 40e-9))
    code, figures, log = run_post("rampstart", tmp_path)
    assert code == 1 and figures == {} and "dis rises 2 times" in log
