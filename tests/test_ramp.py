# ----------------------------------------------------------------------------
# tests/test_ramp.py  supply-ramp post script
# ----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kobrel import spice  # noqa: E402

SPEC = importlib.util.spec_from_file_location("ramp_post", ROOT / "benches" / "ramp_post.py")
ramp_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ramp_post)

VDD = 1.8


def ramp(rise, tau, clk_peak=0.0, rdy_peak=0.0, nodes=True, span=40e-6):
    """One run: VDD ramps over rise, each node settles as exp(-t/tau) after it."""
    t = np.linspace(0, rise + span, 40001)
    supply = VDD * np.clip(t / rise, 0, 1)
    clk = clk_peak * np.exp(-((t - rise / 2) / (rise / 10)) ** 2)
    rdy = rdy_peak * np.exp(-((t - rise / 2) / (rise / 10)) ** 2)
    waves = [supply, clk, rdy]
    if nodes:
        after = np.clip(t - rise, 0, None)
        for final in (0.7, 0.7, 1.0, 0.7, 1.0, 0.9, 0.23, 0.8, 0.9, 0.55):
            waves.append(final * (1 - np.exp(-after / tau)))
    return t, waves


def write(folder, name, t, waves):
    data = np.column_stack([column for wave in waves for column in (t, wave)])
    np.savetxt(Path(folder) / f"ramp_{name}.txt", data)


def post(folder, vdd=VDD):
    env = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)}
    return subprocess.run([sys.executable, "benches/ramp_post.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def four(folder, fast_tau=1e-6, slow_tau=2e-6, clk_peak=0.0, rdy_peak=0.0):
    write(folder, "1us_en_high", *ramp(1e-6, fast_tau))
    write(folder, "1ms_en_high", *ramp(1e-3, slow_tau))
    write(folder, "1ms_en_low", *ramp(1e-3, 1e-6, clk_peak, rdy_peak, nodes=False))
    write(folder, "1us_en_low", *ramp(1e-6, 1e-6, nodes=False))


@pytest.mark.parametrize("fast_tau, slow_tau, worst", [(1e-6, 2e-6, 2e-6), (2e-6, 1e-6, 2e-6)])
def test_worst_settle_over_the_enabled_ramps(tmp_path, fast_tau, slow_tau, worst):
    four(tmp_path, fast_tau, slow_tau)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = spice.figures(done.stdout)
    # a first-order node enters its 5% band at tau ln(20) after VDD is up
    assert figures["settle_us"] == pytest.approx(worst * np.log(20) * 1e6, rel=0.01)
    assert figures["settle_1us_ramp_us"] == pytest.approx(fast_tau * np.log(20) * 1e6, rel=0.01)
    assert figures["outputs_high"] == 0


@pytest.mark.parametrize("clk_peak, rdy_peak, count", [(0.17, 0.0, 0), (0.19, 0.0, 1),
                                                       (0.0, 0.19, 1), (0.5, 1.8, 2)])
def test_outputs_above_a_tenth_of_vdd(tmp_path, clk_peak, rdy_peak, count):
    four(tmp_path, clk_peak=clk_peak, rdy_peak=rdy_peak)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert spice.figures(done.stdout)["outputs_high"] == count


def test_supply_up_at_the_end_of_the_ramp():
    t = np.linspace(0, 10e-6, 10001)
    start, final = ramp_post.supply_up(t, VDD * np.clip(t / 4e-6, 0, 1))
    assert start == pytest.approx(4e-6, abs=2e-9)
    assert final == VDD


def test_bad_supply_raises():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        ramp_post.supply_up(t, np.full_like(t, VDD))
    with pytest.raises(ValueError):
        ramp_post.supply_up(t, np.zeros_like(t))
    dip = VDD * np.clip(t / 2e-6, 0, 1)
    dip[50] = 1.0
    with pytest.raises(ValueError):
        ramp_post.supply_up(t, dip)


def test_missing_or_garbled_runs_fail(tmp_path):
    four(tmp_path)
    (tmp_path / "ramp_1ms_en_low.txt").unlink()
    done = post(tmp_path)
    assert done.returncode != 0 and "ramp_post: error:" in done.stderr
    assert not spice.figures(done.stdout)
    four(tmp_path)
    (tmp_path / "ramp_1us_en_high.txt").write_text("0 0 1\n")
    assert post(tmp_path).returncode != 0
    four(tmp_path)
    assert post(tmp_path, vdd=1.5).returncode != 0


# node: index in ramp_post.NODES (0 XI, 5 the slicer's input)
@pytest.mark.parametrize("node, start, shift", [(0, 1.1, 0.0), (0, 0.0, 1.7), (5, 0.0, -1.6e6)])
def test_false_solutions_fail(tmp_path, node, start, shift):
    """A node away from 0 V where VDD is 0, or beyond half a volt outside the rails
    (the res_xhigh_po false solutions that the ramp bench met), is an error."""
    four(tmp_path)
    t, waves = ramp(1e-3, 2e-6)
    waves[3 + node] = waves[3 + node] + start * (t < 1e-6) + shift * (t > 0.5e-3)
    write(tmp_path, "1ms_en_high", t, waves)
    done = post(tmp_path)
    assert done.returncode != 0 and "ramp_post: error:" in done.stderr
    assert not spice.figures(done.stdout)
