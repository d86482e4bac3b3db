# Control bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from tac.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/tac_ctrl.sv", "model/tac_model.sv", "benches/ctrl_tb.sv"]
INCLUDE = ROOT / "benches"
FIGURES = ("failures", "reset_unknowns")


def log(message):
    print(f"tac.ctrl: {message}", file=sys.stderr, flush=True)


def summary(text):
    # Take each figure from its one line, as a whole number
    figures = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name}\b(.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise MeasurementError(f"the bench printed {len(lines)} '{name}' lines, expected one")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise MeasurementError(f"'{name} {value}' does not end in a whole number")
        figures[name] = int(value)
    return figures


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH")
    return path


def run_bench(folder, sources=None):
    folder = Path(folder)
    sources = [ROOT / source for source in SOURCES] if sources is None else sources
    iverilog, vvp = tool("iverilog"), tool("vvp")

    # Compile
    log("compiling with Icarus")
    binary = folder / "ctrl_tb.vvp"
    result = subprocess.run([iverilog, "-g2012", f"-I{INCLUDE}", "-o", str(binary), *map(str, sources)],
                            capture_output=True, text=True)
    (folder / "ctrl_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog exited with {result.returncode}: {result.stderr.strip()}")

    # Run, passing the bench's progress on as it comes
    log("running the bench")
    lines = []
    with subprocess.Popen([vvp, "-n", str(binary)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if not line.startswith(FIGURES):
                log(line.rstrip())
    output = "".join(lines)
    (folder / "ctrl.log").write_text(output)
    if process.returncode != 0:
        raise MeasurementError(f"vvp exited with {process.returncode}")
    return summary(output)


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder or not Path(folder).is_dir():
            raise MeasurementError("SIGNOFF_DIR must name an existing folder")
        figures = run_bench(folder)
    except MeasurementError as error:
        log(f"error: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 1:
        print("usage: python3 -m tac.ctrl", file=sys.stderr)
        sys.exit(2)
    sys.exit(main())
