# Control bench command tests

import os
import shutil
import subprocess
import sys

import pytest

from tac import ctrl
from tac.waves import MeasurementError

STUB = """
module stub;
    initial begin
        $display("range 0 random intervals: 4 checks, 0 failed");
%s
        $finish;
    end
endmodule
"""


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def stub_bench(tmp_path, lines):
    path = tmp_path / "stub.sv"
    path.write_text(STUB % "\n".join(f'        $display("{line}");' for line in lines))
    return [path]


# Summary parsing

def test_known_summary():
    text = "reset: 2 checks, 0 failed\n  FAIL code 0, model 255\nfailures 3\nreset_unknowns 0\n"
    assert ctrl.summary(text) == {"failures": 3, "reset_unknowns": 0}
    assert ctrl.summary("failures 0\nreset_unknowns 27\n") == {"failures": 0, "reset_unknowns": 27}


@pytest.mark.parametrize("text", [
    "",
    "failures 0\n",
    "reset_unknowns 0\n",
    "failures 0\nfailures 1\nreset_unknowns 0\n",
    "failures 1x\nreset_unknowns 0\n",
    "failures -1\nreset_unknowns 0\n",
    "failures = 0\nreset_unknowns 0\n",
    "failures\nreset_unknowns 0\n",
    "failures 0\nreset_unknowns 0.5\n",
])
def test_garbled_or_missing_summary_raises(text):
    with pytest.raises(MeasurementError):
        ctrl.summary(text)


# Command failures

def test_stub_bench_with_a_garbled_count_raises(tmp_path):
    require("iverilog")
    require("vvp")
    with pytest.raises(MeasurementError, match="whole number"):
        ctrl.run_bench(tmp_path, stub_bench(tmp_path, ["failures two", "reset_unknowns 0"]))


def test_stub_bench_without_a_summary_raises(tmp_path):
    require("iverilog")
    require("vvp")
    with pytest.raises(MeasurementError, match="'failures' lines"):
        ctrl.run_bench(tmp_path, stub_bench(tmp_path, ["reset_unknowns 0"]))


def test_simulator_error_raises_despite_a_summary(tmp_path):
    require("iverilog")
    require("vvp")
    bench = tmp_path / "fatal.sv"
    bench.write_text('module fatal;\n    initial begin\n        $display("failures 0");\n'
                     '        $display("reset_unknowns 0");\n        $fatal(1, "bench error");\n'
                     '    end\nendmodule\n')
    with pytest.raises(MeasurementError, match="vvp exited"):
        ctrl.run_bench(tmp_path, [bench])


def test_bench_that_does_not_compile_raises(tmp_path):
    require("iverilog")
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n    initial begin\nendmodule\n")
    with pytest.raises(MeasurementError, match="iverilog exited"):
        ctrl.run_bench(tmp_path, [broken])


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="not on PATH"):
        ctrl.run_bench(tmp_path)


def test_unset_folder_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ctrl.main() != 0
    assert capsys.readouterr().out == ""


# Real run

def test_bench_passes(tmp_path):
    require("iverilog")
    require("vvp")
    print("ctrl: running python3 -m tac.ctrl")
    result = subprocess.run(
        [sys.executable, "-m", "tac.ctrl"], cwd=ctrl.ROOT, capture_output=True, text=True,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    print(result.stderr)
    assert result.returncode == 0, result.stderr[-2000:]
    assert result.stdout == "failures = 0\nreset_unknowns = 0\n"
    assert (tmp_path / "ctrl.log").is_file()
