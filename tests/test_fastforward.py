# ----------------------------------------------------------------------------
# tests/test_fastforward.py  bench view of the logic with its first count shortened
# ----------------------------------------------------------------------------
"""benches/ctrl_fastforward.sv in Icarus, driven by tests/cases/fastforward_tb.sv:
two enables with DET high; the first qualifies 944 CLKR edges early (the count
moved from 16 to 960), the second runs the whole 1,024-cycle count."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "kobrel_ctrl.sv", ROOT / "benches" / "ctrl_fastforward.sv",
           ROOT / "tests" / "cases" / "fastforward_tb.sv"]


def run_bench(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    program = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "fastforward_tb", "-o", str(program),
                    *map(str, SOURCES)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    return done.stdout


def test_first_count_shortened_once(tmp_path):
    out = run_bench(tmp_path)
    assert "count moved from 16 to 960" in out
    ready = [int(n) for n in re.findall(r"ready after (\d+) edges", out)]
    assert "no ready" not in out
    assert len(ready) == 2
    first, second = ready
    # the second count is whole: 1,024 cycles, two of the reset synchroniser,
    # two of DET's and one of the gate-enable flop
    assert second == 1024 + 5
    # the first skips exactly the cycles from 16 to 960
    assert first == second - (960 - 16)
