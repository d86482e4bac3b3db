# Window sequence at tt

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "window_sequence.sp"


def test_window_sequence(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")

    # Write the deck with the kit's ngspice settings
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = tmp_path / "window_sequence.sp"
    deck.write_text(DECK.read_text().replace("$ROOT", str(ROOT)))

    # Simulate and judge by the deck's own exit code
    print("window: running the sequence deck at tt")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=900)
    log = result.stdout + result.stderr
    print("\n".join(line for line in log.splitlines() if line.startswith(("pass:", "FAIL:"))))
    assert result.returncode == 0, log[-3000:]
