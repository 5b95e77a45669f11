# ----------------------------------------------------------------------------
# tests/test_regulation.py  post-processing of benches/regulation.py on made-up waveforms
# ----------------------------------------------------------------------------
import importlib.util
import struct
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("regulation_bench", ROOT / "benches" / "regulation.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

F0 = 16e6
T = np.arange(0, 30e-6, 0.5e-9)  # 30 us at the bench's step
VDD = 1.8
RM = 80.0


def run(xi, xo=None, im=None, isupply=None, det=None, **kw):
    quiet = np.zeros_like(T)
    return bench.measure(T, xi, quiet + 0.7 if xo is None else xo, quiet if im is None else im,
                         quiet + 150e-6 if isupply is None else isupply,
                         quiet + VDD if det is None else det, RM, VDD, **kw)


def test_pure_sine_amplitude_and_no_ripple():
    xi = 0.55 + 0.3 * np.sin(2 * np.pi * F0 * T + 0.4)
    found = run(xi, f_nominal=F0)
    assert found.amplitude_v == pytest.approx(0.3, rel=1e-4)
    assert found.ripple_pct < 0.01
    assert found.xi_mean_v == pytest.approx(0.55, abs=1e-4)
    assert found.freq_hz == pytest.approx(F0, rel=1e-5)
    assert found.i_supply_a == pytest.approx(150e-6)
    assert found.det_low == 0
    assert found.envelope_t.size == pytest.approx(30e-6 * F0, abs=2)


def test_linear_drift_is_the_ripple():
    # the envelope rises 0.3 V to 0.303 V over the last 15 us: ripple 1% of the mean,
    # and a drifting mean must not lose cycles
    rise = 0.003 / 15e-6
    env = 0.3 + rise * (T - 15e-6)
    xi = 0.7 - 2e3 * T + env * np.sin(2 * np.pi * F0 * T)
    found = run(xi)
    window = T >= T[-1] - 15e-6
    expected = (env[window].max() - env[window].min()) / env[window].mean() * 100
    assert found.ripple_pct == pytest.approx(expected, rel=0.02)
    # the last 5 us: the envelope's mean there
    assert found.amplitude_v == pytest.approx(0.3 + rise * 12.5e-6, rel=1e-3)


def test_lowest_xo_and_det_low():
    xi = 0.55 + 0.3 * np.sin(2 * np.pi * F0 * T)
    xo = 0.6 - 0.45 * np.sin(2 * np.pi * F0 * T) + np.where(T > 28e-6, -0.05, 0)
    det = np.where((T > 20e-6) & (T < 20.01e-6), 0.0, VDD)  # one glitch in the window
    found = run(xi, xo=xo, det=det)
    assert found.xo_min_v == pytest.approx(0.6 - 0.45 - 0.05, abs=1e-4)
    assert found.det_low == 1
    early = np.where(T < 10e-6, 0.0, VDD)  # low only before the window
    assert run(xi, det=early).det_low == 0


def test_drive_level_from_a_known_current():
    xi = 0.55 + 0.3 * np.sin(2 * np.pi * F0 * T)
    im = 0.7e-3 * np.sin(2 * np.pi * F0 * T + 1.0)
    found = run(xi, im=im)
    assert found.drive_w == pytest.approx(RM * 0.7e-3 ** 2 / 2, rel=1e-3)


@pytest.mark.parametrize("xi", [
    np.full_like(T, 0.7),  # DC: no crossings
    0.7 + 1e-3 * np.sin(2 * np.pi * F0 * T),  # 1 mV: under the floor
    0.7 + 0.3 * np.sin(2 * np.pi * F0 * T) * np.exp(-T / 1e-6),  # died out
])
def test_no_oscillation_raises(xi):
    with pytest.raises(bench.RegulationError, match="does not oscillate"):
        run(xi)


def test_wrong_frequency_raises():
    xi = 0.55 + 0.3 * np.sin(2 * np.pi * 8e6 * T)
    with pytest.raises(bench.RegulationError, match="MHz"):
        run(xi, f_nominal=F0)


def test_settling_time():
    t = np.linspace(0, 1e-3, 1001)
    a = 0.3 * (1 - 0.2 * np.exp(-t / 1e-4))
    # 0.2 exp(-t / tau) < 0.01 from tau ln 20 on
    assert bench.settling_time(t, a, 0.3) == pytest.approx(1e-4 * np.log(20), abs=2e-6)
    assert bench.settling_time(t, a * (1 + 0.05 * (t > 0.9e-3)), 0.3) is None


def test_false_operating_point_is_caught():
    log = ("Initial Transient Solution\n--------------------------\n\n"
           "Node                                   Voltage\n"
           "----                                   -------\n"
           "vdd                                        1.8\n"
           "xgate.wait                            -1464.57\n"
           "vsupply#branch                      -0.0160162\n\n Reference value : 0\n")
    with pytest.raises(bench.RegulationError, match="xgate.wait"):
        bench.check_op(log, 1.8)
    bench.check_op(log.replace("-1464.57", "1.8"), 1.8)


def test_read_raw(tmp_path):
    names = ["time", "v(xi)", "v(xo)", "v(det)", "i(vsupply)", "i(vim)"]
    rows = np.arange(3 * len(names), dtype=float).reshape(3, len(names))
    head = ("Title: x\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: 3\nVariables:\n"
            + "".join(f"\t{n}\t{name}\tvoltage\n" for n, name in enumerate(names)) + "Binary:\n")
    path = tmp_path / "x.raw"
    path.write_bytes(head.encode() + struct.pack(f"<{rows.size}d", *rows.ravel()))
    vectors = bench.read_raw(path)
    assert np.array_equal(vectors[4], rows[:, 4])
    with pytest.raises(bench.spice.SpiceError, match="missing"):
        bench.read_raw(tmp_path / "none.raw")


def test_unknown_corner_and_missing_file_exit_non_zero(tmp_path):
    assert bench.main(["regulation.py", "--corner", "nonesuch"]) == 1
    with pytest.raises(bench.RegulationError, match="missing include"):
        bench._run("", "", None, tmp_path, [tmp_path / "none.spice"], VDD, 20, 1e-3, 70e-6)


def test_model_curve_is_the_logistic_by_hand(tmp_path):
    # sigma(A) = s0 (1 - A / A_ss): dA/dt = sigma(A) A is the logistic,
    # A(t) = A_ss / (1 + (A_ss / A0 - 1) exp(-s0 t))
    s0, a_ss, a0 = 1e4, 0.3, 0.1
    a = np.geomspace(1e-3, 0.5, 300)
    np.savez(tmp_path / "m.npz", sigma_a=a, sigma_per_s=s0 * (1 - a / a_ss))
    curve = bench.model_curve(tmp_path / "m.npz", 0.0, a0, 1e-3)
    for t in (1e-4, 5e-4, 1e-3):
        exact = a_ss / (1 + (a_ss / a0 - 1) * np.exp(-s0 * t))
        assert curve(t) == pytest.approx(exact, rel=1e-3)


def test_model_curve_needs_the_table(tmp_path):
    np.savez(tmp_path / "m.npz", law_a=np.array([0.1, 0.2]))
    with pytest.raises(ValueError):
        bench.model_curve(tmp_path / "m.npz", 0.0, 0.1, 1e-3)
