# Conversion control tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tac import ctrl

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "tac_ctrl.sv", ROOT / "model" / "tac_model.sv", ROOT / "tests" / "ctrl_tb.sv"]
COSIM_DECK = ROOT / "tests" / "cases" / "ctrl_cosim.sp"

SUMMARY = re.compile(r"^(\d+) checks in (\d+) cycles$", re.MULTILINE)
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.MULTILINE)
SIMULATOR_ERRORS = ("failed to load", "Timestep too small", "aborted", "Error", "failed")

DELAYS = (
    "arm_rise_delay",
    "arm_fall_delay",
    "dis_rise_delay",
    "dis_fall_delay",
    "rst_req_fall_delay",
    "rst_req_rise_delay",
)


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH")
    return path


def parse_summary(log):
    matches = SUMMARY.findall(log)
    if len(matches) != 1:
        raise ValueError("testbench printed no single 'N checks in N cycles' line")
    checks, cycles = (int(value) for value in matches[0])
    return checks, cycles


def parse_measures(log, names):
    found = {name: value for name, value in MEASURE.findall(log)}
    measures = {}
    for name in names:
        if name not in found:
            raise ValueError(f"measure {name} missing")
        measures[name] = float(found[name])
    return measures


def expand_deck(path):
    # Inline $ROOT includes and substitute $ROOT, as signoff does, because
    # ngspice leaves $ROOT alone in the d_cosim library path.
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.extend(expand_deck(ROOT / words[1][len("$ROOT/"):]))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def test_summary_parser():
    assert parse_summary("x\n84 checks in 3805 cycles\n") == (84, 3805)
    with pytest.raises(ValueError):
        parse_summary("")
    with pytest.raises(ValueError):
        parse_summary("84 checks\n")


def test_measure_parser():
    log = "code                =  3.60000e+01\narm_rise_delay      =  1.2e-10 targ=  4.4e-08\n"
    assert parse_measures(log, ("code", "arm_rise_delay")) == {"code": 36.0, "arm_rise_delay": 1.2e-10}
    with pytest.raises(ValueError):
        parse_measures(log, ("valid_cycles",))
    with pytest.raises(ValueError):
        parse_measures("code = failed\n", ("code",))


def test_logic_testbench(tmp_path):
    require("iverilog")
    require("vvp")

    # Compile
    print("ctrl_tb: compiling with Icarus")
    program = tmp_path / "ctrl_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", f"-I{ctrl.INCLUDE}", "-o", str(program), *map(str, SOURCES)],
        check=True,
    )

    # Run
    print("ctrl_tb: running")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # Judge
    checks, _ = parse_summary(result.stdout)
    figures = ctrl.summary(result.stdout)
    assert checks > 0
    assert figures["failures"] == 0, f"{figures['failures']} testbench checks failed"
    assert figures["reset_unknowns"] == 0


def test_cosim_conversion(tmp_path):
    require("make")
    require("ngspice")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")

    # Build the library
    print("cosim: make cosim")
    subprocess.run(["make", "-f", "mk/cosim.mk", "cosim"], cwd=ROOT, check=True)

    # Write the deck with the kit's ngspice settings
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = tmp_path / "ctrl_cosim.sp"
    deck.write_text("\n".join(expand_deck(COSIM_DECK)) + "\n")

    # Simulate
    print("cosim: running ngspice on one conversion")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (tmp_path / "ctrl_cosim.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    for message in SIMULATOR_ERRORS:
        assert message not in log, f"ngspice reported '{message}'"

    # Judge
    measures = parse_measures(log, ("code", "valid_cycles") + DELAYS)
    print(f"cosim: code = {measures['code']:.0f}, valid for {measures['valid_cycles']:.2f} cycles")
    assert measures["code"] == 36
    assert 0.9 < measures["valid_cycles"] < 1.1
    for name in DELAYS:
        print(f"cosim: {name} = {measures[name] * 1e12:.1f} ps")
        assert 20e-12 < measures[name] < 1e-9, name
