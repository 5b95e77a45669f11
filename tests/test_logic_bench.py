# ----------------------------------------------------------------------------
# tests/test_logic_bench.py  logic bench command on the clean RTL
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic.py"


def run_bench(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=900)


def test_clean_rtl_prints_three_figures(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    assert figures == {"failures": "0", "runts": "0", "unknown_outputs": "0"}
    assert (tmp_path / "logic_tb.log").is_file()
    assert (tmp_path / "reset_tb.log").is_file()


def test_garbled_output_fails():
    sys.path.insert(0, str(ROOT / "benches"))
    import logic

    assert logic.parse("logic_tb", "logic_tb: note\nfailures = 0\nrunts = 0\n") == {
        "failures": 0, "runts": 0}
    garbled = ["failures = 0\n",
               "failures = 1\nrunts = 0\n",
               "failures = 0\nruns = 0\n",
               "failures = 0\nrunts = 0\nstray line\n",
               "failures = 0\nfailures = 0\nrunts = 0\n"]
    for text in garbled:
        with pytest.raises(logic.BenchError):
            logic.parse("logic_tb", text)
