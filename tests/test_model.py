# ----------------------------------------------------------------------------
# tests/test_model.py  the oscillator model against hand-solved cases
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import loopgain, model  # noqa: E402

F = 16e6
W = 2 * np.pi * F
C1 = C2 = 18e-12
C0 = 3e-12
GM = 1.4e-3


def ideal(gm=GM):
    """A pure transconductance: y21 = gm, no input or output conductance."""
    return np.array([[0, 0], [gm, 0]], dtype=complex)


# ---- closed form ------------------------------------------------------------------

def test_ideal_pierce_by_hand():
    # 1.4e-3 / ((2 pi 16e6)^2 * 18e-12 * 18e-12) = 427.546 ohm, worked on paper
    rneg = model.negative_resistance(ideal(), F, C1, C2, 0.0)
    assert rneg == pytest.approx(427.546, rel=1e-5)
    assert rneg == pytest.approx(model.ideal_pierce_rneg(GM, F, C1, C2), rel=1e-12)
    # the reactance is that of C1 and C2 in series
    z = model.circuit_impedance(ideal(), F, C1, C2, 0.0)
    assert np.imag(z) == pytest.approx(-1 / (W * C1 * C2 / (C1 + C2)), rel=1e-12)


def test_swapped_sign_gives_loss():
    assert model.negative_resistance(ideal(-GM), F, C1, C2) == pytest.approx(-427.546, rel=1e-5)


def test_unequal_capacitors_not_doubled():
    # C2 twice C1 halves the negative resistance
    assert model.negative_resistance(ideal(), F, C1, 2 * C2) == pytest.approx(427.546 / 2,
                                                                              rel=1e-5)


def test_with_c0_exact_expression():
    # pure gm with C0: -Re Zc = gm C1 C2 / ((gm C0)^2 + w^2 (C1 C2 + C0 (C1 + C2))^2)
    want = GM * C1 * C2 / ((GM * C0) ** 2 + W ** 2 * (C1 * C2 + C0 * (C1 + C2)) ** 2)
    assert model.negative_resistance(ideal(), F, C1, C2, C0) == pytest.approx(want, rel=1e-9)


def test_closed_form_matches_probe_algebra():
    # a full y matrix with every term; the probe's floating impedance is other algebra
    y = np.array([[2e-6 + 1j * W * 0.4e-12, -1e-6 - 1j * W * 0.1e-12],
                  [2.5e-3 - 1j * 1e-4, 8e-5 + 1j * W * 0.3e-12]])
    total = y + np.array([[1j * W * (C1 + C0), -1j * W * C0], [-1j * W * C0, 1j * W * (C2 + C0)]])
    assert model.circuit_impedance(y, F, C1, C2, C0) == pytest.approx(
        loopgain.floating_impedance(total), rel=1e-12)


def test_loop_gain_of_ideal_pierce_on_crystal():
    # architecture.md: an ideal 1.40 mS stage on 18 + 18 pF has a true loop gain of 3.00,
    # 0.466 mS is critical
    crystal = loopgain.read_crystal()
    f0 = model.oscillation_frequency(ideal(), crystal, C1, C2, crystal.c0)
    assert 1 / model.critical_scale(ideal(), f0, crystal.rm, C1, C2, crystal.c0) == \
        pytest.approx(3.00, rel=0.01)
    f0 = model.oscillation_frequency(ideal(0.466e-3), crystal, C1, C2, crystal.c0)
    assert model.negative_resistance(ideal(0.466e-3), f0, C1, C2, crystal.c0) == \
        pytest.approx(crystal.rm, rel=0.01)
    # the crystal sees 9 pF: f0 is its load frequency
    assert f0 == pytest.approx(crystal.fl, rel=2e-6)


def test_closed_form_at_loop_gain_near_8():
    # design review R5: the closed form at a loop gain near 8 (the fast corner). A
    # stage of gm = 8 x 0.466 mS with gds 45 uS, Rf 1 Mohm and Cgd 40 fF: the closed
    # form against a nodal solve written out here
    crystal = loopgain.read_crystal()
    gm, gds, g_rf, cgd = 8 * 0.466e-3, 45e-6, 1e-6, 40e-15
    y = np.array([[g_rf + 1j * W * cgd, -g_rf - 1j * W * cgd],
                  [gm - g_rf - 1j * W * cgd, gds + g_rf + 1j * W * cgd]])
    # nodal: inject 1 A into XI and take it out of XO; Zc = V(XI) - V(XO)
    nodes = y + np.array([[1j * W * (C1 + crystal.c0), -1j * W * crystal.c0],
                          [-1j * W * crystal.c0, 1j * W * (C2 + crystal.c0)]])
    volts = np.linalg.solve(nodes, np.array([1.0, -1.0]))
    assert model.circuit_impedance(y, F, C1, C2, crystal.c0) == \
        pytest.approx(volts[0] - volts[1], rel=1e-12)
    loop_gain = 1 / model.critical_scale(y, F, crystal.rm, C1, C2, crystal.c0)
    assert 7 < loop_gain < 9


# ---- describing function ----------------------------------------------------------

def held(function):
    """A characteristic of the gate alone (drain held): i(dg, dd) = function(dg)."""
    return lambda gate, drain: function(np.asarray(gate))


def test_hard_limiter_four_over_pi():
    current = held(lambda v: 1e-4 * np.sign(v))
    for amplitude in (0.01, 0.3):
        assert model.describing_function(current, amplitude, shift=False) * amplitude / 1e-4 \
            == pytest.approx(4 / np.pi, rel=1e-4)


def test_linear_and_half_wave():
    assert model.describing_function(held(lambda v: 2e-3 * v), 0.5, shift=False) == \
        pytest.approx(2e-3, rel=1e-9)
    # a half-wave rectifier passes half the fundamental...
    half = held(lambda v: 2e-3 * np.maximum(v, 0))
    assert model.describing_function(half, 0.5, shift=False) == pytest.approx(1e-3, rel=1e-4)
    # ...and with the DC held by a shift it is a class-C stage: less again
    assert model.describing_function(half, 0.5) < 0.9e-3


def linear_table(gm, go, vdd=1.8, step=0.05):
    """characteristic() of i = gm g + go d sampled on a grid, operating point mid-rail."""
    vg = vd = np.arange(-0.5, vdd + 0.5 + step / 2, step)
    amps = gm * vg[:, None] + go * vd[None, :]
    return model.characteristic(vg, vd, amps, vdd / 2, vdd / 2)


def test_orbit_linear_by_hand():
    # i = gm g + go d with XO = rho XI: N = gm + go Re(rho), whatever the amplitude,
    # and the compression of the active part stays 1
    current = linear_table(3e-3, 40e-6)
    assert current.slopes == pytest.approx((3e-3, 40e-6), rel=1e-9)
    rho = -1.1 * np.exp(0.05j)
    for amplitude in (0.01, 0.4):
        assert model.describing_function(current, amplitude, rho) == \
            pytest.approx(3e-3 + 40e-6 * np.real(rho), rel=1e-6)
    assert model.compression(current, rho)(0.4) == pytest.approx(1.0, rel=1e-6)


def test_orbit_drain_bottoming_limits():
    # i = gm g while the drain is above 0 V, none below (a stage that dies at the
    # rail): with XO at 0.9 V and rho = -1, the drain reaches 0 V at A = 0.9 V, so the
    # compression is 1 up to there (with the shift 0) and falls beyond it
    step = 0.02
    vg = vd = np.arange(-1.2, 3.0 + step / 2, step)
    amps = 3e-3 * vg[:, None] * (vd[None, :] > 0)
    current = model.characteristic(vg, vd, amps, 0.9, 0.9)
    k = model.compression(current, -1.0)
    assert k(0.5) == pytest.approx(1.0, abs=0.02)
    assert k(1.5) < 0.8


def test_current_limited_amplitude():
    # saturating stage i = gm clip(v, -a, a): N / gm = (2/pi)(asin r + r sqrt(1 - r^2)),
    # r = a / A; at k = 1/3, r = 0.264932 (bisection on the formula), A = 3.77455 a
    a = 0.05
    current = held(lambda v: GM * np.clip(v, -a, a))
    n0 = model.describing_function(current, 1e-4)
    amplitude = model.steady_amplitude(
        lambda x: model.describing_function(current, x) / n0, 1 / 3, 1e-4, 2.0)
    r = a / amplitude
    assert 2 / np.pi * (np.arcsin(r) + r * np.sqrt(1 - r * r)) == pytest.approx(1 / 3, rel=1e-4)
    assert amplitude == pytest.approx(3.77455 * a, rel=1e-4)


def test_lumped_by_hand():
    # 1 mS and 2 pF at 1 MHz: Im(y) = 2 pi 1e6 2e-12 = 12.566 uS; at 16 MHz 201.06 uS
    y_low = np.array([[1e-6 + 2j * np.pi * 1e6 * 2e-12, 0], [1e-3, 5e-5]], dtype=complex)
    y = model.lumped(y_low, 1e6)(16e6)[0]
    assert y[0, 0] == pytest.approx(1e-6 + 201.062e-6j, rel=1e-5)
    assert y[1, 0] == pytest.approx(1e-3, rel=1e-12)


def test_orbit_ratio_of_ideal_pierce():
    # with gm = 0, the arm's current divides between C1 and C2 in series: XO / XI = -C1 / C2
    assert model.orbit_ratio(ideal(0.0), F, 20e-12, 10e-12) == pytest.approx(-2.0, rel=1e-9)


def test_scaled_crystal_keeps_load_frequency():
    crystal = loopgain.read_crystal()
    lm, cm, fs = model.scaled_crystal(crystal, 200)
    assert cm == pytest.approx(200 * crystal.cm, rel=1e-12)
    assert 1 / (2 * np.pi * np.sqrt(lm * cm)) == pytest.approx(fs, rel=1e-12)
    assert fs * np.sqrt(1 + cm / (crystal.c0 + crystal.cl)) == pytest.approx(crystal.fl, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.scaled_crystal(crystal, 0)


# ---- start-up -----------------------------------------------------------------------

def test_growth_time():
    # ln(1000) / 1000 per s = 6.9078 ms
    assert model.growth_time(1000.0, 1e-6, 1e-3) == pytest.approx(6.907755e-3, rel=1e-6)
    assert model.envelope_time(lambda a: 1000.0, 1e-6, 1e-3) == pytest.approx(6.907755e-3,
                                                                               rel=1e-6)


def test_envelope_curve_at_a_constant_rate():
    # sigma = 8 per ms from 1 mV: A = 1 mV exp(8 t / ms), 100 mV at ln(100) / 8 ms
    t, a = model.envelope_curve(lambda amplitude: 8e3, 1e-3, 0.1)
    assert t[-1] == pytest.approx(np.log(100) / 8e3, rel=1e-9)
    assert np.interp(0.25e-3, t, a) == pytest.approx(1e-3 * np.exp(2.0), rel=1e-3)
    with pytest.raises(model.ModelError):
        model.envelope_curve(lambda amplitude: 8e3 if amplitude < 0.05 else -1.0, 1e-3, 0.1)


def test_growth_rate_sign_and_factor():
    # (400 - 80) / (2 * 0.02) = 8000 per s
    assert model.growth_rate(400.0, 80.0, 0.02) == pytest.approx(8000.0, rel=1e-12)
    assert model.growth_rate(40.0, 80.0, 0.02) < 0


def test_startup_sum():
    want = 10e-6 + 1e-3 + (1024 + model.SYNC_CYCLES) / 16e6
    assert model.startup_time(10e-6, 1e-3, 16e6) == pytest.approx(want, rel=1e-12)


def test_thermal_variance_equipartition():
    # the crystal at rest: motional current rms sqrt(kT / Lm) at 300 K, which is
    # 4kTRm over the arm's noise bandwidth Rm / (4 Lm) = 837.58 Hz, through Rm
    lm = 0.0238773645893
    want = model.K_BOLTZMANN * 300.0 / lm
    assert model.thermal_variance(lm, 300.0 - 273.15) == pytest.approx(want, rel=1e-12)
    assert model.noise_bandwidth(80.0, lm) == pytest.approx(837.58, rel=1e-4)
    emf_squared = 4 * model.K_BOLTZMANN * 300.0 * 80.0 * model.noise_bandwidth(80.0, lm)
    assert emf_squared / 80.0 ** 2 == pytest.approx(want, rel=1e-12)


def test_start_with_the_circuit_noise_by_hand():
    # design review D9: the start (1 + F Rm / (Rneg - Rm)) kT / Lm. Rm = 80 ohm,
    # Lm = 0.0238773645893 H, Rneg = 400 ohm, F = 1001, 300 K, 500 V on XI per motional
    # ampere, solved on paper:
    #   1 + 1001 * 80 / (400 - 80) = 1 + 250.25 = 251.25
    #   kT = 1.380649e-23 * 300 = 4.141947e-21 J; kT / Lm = 1.734675e-19 A^2
    #   <i^2> = 251.25 * 1.734675e-19 = 4.358371e-17 A^2
    #   peak sqrt(2 * 4.358371e-17) = 9.33635e-9 A, times 500 V/A = 4.66817 uV on XI,
    #   against the crystal alone: sqrt(2 * 1.734675e-19) * 500 = 0.294506 uV,
    #   sqrt(251.25) = 15.8509 times larger
    #   sigma = (400 - 80) / (2 * 0.0238773645893) = 6700.907 per s: the growth is
    #   ln(15.8509) / 6700.907 = 2.763224 / 6700.907 = 0.41237 ms shorter
    lm, temp = 0.0238773645893, 300.0 - 273.15
    assert model.start_variance(80.0, lm, temp, 400.0, 1001.0) == pytest.approx(4.358371e-17,
                                                                                rel=1e-6)
    v_start = model.noise_start(80.0, lm, temp, 500.0, 400.0, 1001.0)
    assert v_start == pytest.approx(4.66817e-6, rel=1e-5)
    v_thermal = np.sqrt(2 * model.thermal_variance(lm, temp)) * 500.0
    assert v_thermal == pytest.approx(0.294506e-6, rel=1e-5)
    assert v_start / v_thermal == pytest.approx(15.8509, rel=1e-5)
    sigma = model.growth_rate(400.0, 80.0, lm)
    assert sigma == pytest.approx(6700.907, rel=1e-6)
    shorter = model.growth_time(sigma, v_thermal, 0.1) - model.growth_time(sigma, v_start, 0.1)
    assert shorter == pytest.approx(0.41237e-3, rel=1e-4)
    # a noiseless circuit (F = 1, Rm's own noise only) at Rneg = 2 Rm doubles the
    # crystal's kT / Lm: 1 + 1 * 80 / 80 = 2
    assert model.start_variance(80.0, lm, temp, 160.0, 1.0) == \
        pytest.approx(2 * 1.734675e-19, rel=1e-6)


def exact_resonator(lm, cm, rm, rneg, factor, temp_c, t_end, steps=4000):
    """<i^2>(t_end) exp(-2 sigma t_end) of the whole second-order arm, no envelope
    approximation: Lm di/dt = (Rneg - Rm) i - q / Cm + e, dq/dt = i, e white of
    one-sided density F 4kTRm (two-sided 2 F kT Rm), from equilibrium (kT / Lm,
    kT Cm). The covariance stepped exactly (Van Loan); <i^2> over a cycle as the
    stored energy over Lm."""
    from scipy.linalg import expm
    kt = model.K_BOLTZMANN * (temp_c + 273.15)
    a = np.array([[(rneg - rm) / lm, -1 / (lm * cm)], [1.0, 0.0]])
    drive = np.array([[2 * factor * kt * rm / lm ** 2, 0.0], [0.0, 0.0]])
    step = expm(np.block([[-a, drive], [np.zeros((2, 2)), a.T]]) * (t_end / steps))
    phi = step[2:, 2:].T
    added = phi @ step[:2, 2:]
    cov = np.diag([kt / lm, kt * cm])
    for _ in range(steps):
        cov = phi @ cov @ phi.T + added
    energy = lm * cov[0, 0] / 2 + cov[1, 1] / (2 * cm)
    return np.exp(-2 * model.growth_rate(rneg, rm, lm) * t_end) * energy / lm


@pytest.mark.parametrize("rneg, factor", [(0.03, 5.0), (0.02, 1.0), (0.05, 50.0)])
def test_start_variance_against_the_exact_resonator(rneg, factor):
    # a resonator of w0 = 1 rad/s (Lm = Cm = 1), Q = 100 (Rm = 0.01 ohm), grown until
    # 2 sigma t = 30: the exact covariance against (1 + F Rm / (Rneg - Rm)) kT / Lm,
    # 3.5, 2 and 13.5 times kT / Lm; the envelope's ripple leaves under 0.1 %
    sigma = model.growth_rate(rneg, 0.01, 1.0)
    exact = exact_resonator(1.0, 1.0, 0.01, rneg, factor, 26.85, 15 / sigma)
    assert exact == pytest.approx(model.start_variance(0.01, 1.0, 26.85, rneg, factor),
                                  rel=2e-3)


@pytest.mark.parametrize("factor", [None, np.nan, np.inf, 0.0, -3.0, "F", 0.5])
def test_start_needs_a_noise_factor(factor):
    # no silent crystal-only start: F missing, not a positive finite number, or under
    # 1 (F holds Rm's own noise) is an error
    with pytest.raises(model.ModelError):
        model.start_variance(80.0, 0.0238773645893, 27.0, 400.0, factor)
    with pytest.raises(model.ModelError):
        model.noise_start(80.0, 0.0238773645893, 27.0, 500.0, 400.0, factor)


def test_start_needs_growth_and_run_needs_f():
    import inspect
    for rneg in (80.0, 40.0, np.nan, None):
        with pytest.raises(model.ModelError):
            model.start_variance(80.0, 0.0238773645893, 27.0, rneg, 1001.0)
    # the model has no default F to fall back on
    assert inspect.signature(model.run).parameters["factor"].default is inspect.Parameter.empty
    with pytest.raises(model.ModelError):
        model.noise_factor(None, 80.0, 27.0)
    with pytest.raises(model.ModelError):
        model.noise_factor(np.nan, 80.0, 27.0)


# ---- bad inputs -----------------------------------------------------------------------

@pytest.mark.parametrize("y", [None, [[0, 0], [1e-3]], [[0, 0], [np.nan, 0]], "y21",
                               np.zeros((3, 3))])
def test_garbled_y_raises(y):
    with pytest.raises(model.ModelError):
        model.negative_resistance(y, F, C1, C2)


@pytest.mark.parametrize("c1, c2, c0", [(-1e-12, C2, 0), (C1, None, 0), (C1, C2, np.nan),
                                        (C1, "18p", 0)])
def test_bad_capacitors_raise(c1, c2, c0):
    with pytest.raises(model.ModelError):
        model.circuit_impedance(ideal(), F, c1, c2, c0)


def test_bad_start_up_inputs_raise():
    with pytest.raises(model.ModelError):
        model.growth_time(-5.0, 1e-6, 1e-3)
    with pytest.raises(model.ModelError):
        model.growth_time(1000.0, 1e-3, 1e-6)
    with pytest.raises(model.ModelError):
        model.envelope_time(lambda a: 1000.0 if a < 1e-4 else -1.0, 1e-6, 1e-3)
    with pytest.raises(model.ModelError):
        model.startup_time(None, 1e-3, 16e6)
    with pytest.raises(model.ModelError):
        model.characteristic([0, 1, 0.5, 2], [0, 1, 2, 3], np.zeros((4, 4)), 0.5, 0.5)
    with pytest.raises(model.ModelError):
        model.characteristic([0, 1, 2, 3], [0, 1, 2, 3], np.zeros((4, 3)), 0.5, 0.5)
    with pytest.raises(model.ModelError):
        model.characteristic([0, 1, 2, 3], [0, 1, 2, 3], np.full((4, 4), np.nan), 0.5, 0.5)
    with pytest.raises(model.ModelError):
        linear_table(3e-3, 40e-6)(2.0, 0.0)  # off the sweep


def test_no_oscillation_raises():
    crystal = loopgain.read_crystal()
    with pytest.raises(model.ModelError):
        model.critical_scale(ideal(0.2e-3), crystal.fl, crystal.rm, C1, C2, crystal.c0)


def test_leeson_estimate():
    # F = 2, 100 uW, 300 K, Q = 30,000, 1 kHz: 2 k 300 / 2e-4 = 4.1419e-17, times
    # 1 + (16e6 / 6e7)^2 = 1.071111: 4.4365e-17, -163.530 dBc/Hz
    assert model.leeson(1e3, 16e6, 3e4, 2.0, 1e-4, 300 - 273.15) == pytest.approx(-163.530,
                                                                                abs=0.01)
    assert model.noise_factor(4 * model.K_BOLTZMANN * 300 * 80, 80, 300 - 273.15) == \
        pytest.approx(2.0, rel=1e-12)


# ---- the amplitude regulator ---------------------------------------------------

GO = 40e-6


def plane(gm=GM, go=GO, vg_op=0.7, vd_op=0.8):
    """A linear characteristic i = gm (vg - vg_op) + go (vd - vd_op) over the rails."""
    vg = np.linspace(-0.5, 2.3, 57)
    vd = np.linspace(-0.5, 2.3, 57)
    amps = gm * (vg[:, None] - vg_op) + go * (vd[None, :] - vd_op)
    return model.characteristic(vg, vd, amps, vg_op, vd_op)


def constant_load(shares=(0.0, 0.5e-6, 1.0e-6)):
    """A load that sinks a constant more at each injected current: 0, 0.5 and 1 uA at
    0, 1 and 2 uA injected, over any drain voltage (row 0 arbitrary: it cancels)."""
    vd = np.linspace(-0.5, 2.3, 57)
    base = -20e-6 + 3e-6 * np.sin(vd)
    return model.load_change(vd, [0.0, 1e-6, 2e-6], base[None] + np.array(shares)[:, None])


def test_load_change_linear_in_the_injected_current():
    change = constant_load()
    assert change(np.array([0.1, 1.2]), 0.0) == pytest.approx([0, 0], abs=1e-15)
    assert change(np.array([0.1, 1.2]), 1.5e-6) == pytest.approx([0.75e-6] * 2, rel=1e-9)
    # held at the last row beyond the table
    assert change(np.array([0.3]), 5e-6) == pytest.approx([1.0e-6], rel=1e-9)


def test_characteristic_shifted_by_a_constant_by_hand():
    # i_r = gm dg + go dd + c: the bias shift s solves gm s + go s + c = 0, so
    # s = -c / (gm + go); the first harmonic is unchanged: N = gm + go Re(rho)
    current, change = plane(), constant_load()
    ratio = -1.1 + 0.05j
    shifted = model.regulated(current, change, 2e-6)
    c = 1.0e-6
    assert model.bias_shift(shifted, 0.3, ratio) == pytest.approx(-c / (GM + GO), rel=1e-6)
    assert model.describing_function(shifted, 0.3, ratio) == pytest.approx(
        GM + GO * np.real(ratio), rel=1e-6)
    xi_mean, xo_min = model.settled_bias(shifted, 0.3, ratio)
    assert xi_mean == pytest.approx(0.7 - c / (GM + GO), rel=1e-6)
    assert xo_min == pytest.approx(0.8 - c / (GM + GO) - 0.3 * abs(ratio), rel=1e-6)


def test_law_table_inverted_by_hand():
    amps, currents = [0.1, 0.2, 0.3, 0.4], [0.0, 2e-6, 6e-6, 8e-6]
    # 4 uA lies halfway between 2 and 6 uA: A = 0.25 V
    assert model.law_amplitude(amps, currents, 4e-6) == pytest.approx(0.25, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.law_amplitude(amps, currents, 9e-6)  # never reached
    with pytest.raises(model.ModelError):
        model.law_amplitude(amps, currents, 0.0)  # already there at the first step
    with pytest.raises(model.ModelError):
        model.law_amplitude([0.1, 0.3, 0.2], [0, 1e-6, 2e-6], 0.5e-6)  # amplitudes must rise


def test_law_monotone_through_its_points():
    law = model.injection_law([0.1, 0.2, 0.3, 0.4], [0.0, 2e-6, 1.9e-6, 8e-6])
    assert law(0.2) == pytest.approx(2e-6) and law(0.3) == pytest.approx(2e-6)
    grid = np.linspace(0.0, 0.5, 101)
    values = np.array([law(a) for a in grid])
    assert np.all(np.diff(values) >= -1e-18)
    assert law(0.0) == law(0.1) == 0 and law(0.5) == pytest.approx(8e-6)
    assert law.slope(0.05) == 0 and law.slope(0.35) > 0


def test_rate_slope_and_crossover_by_hand():
    # sigma(A, I) = 100 - 2e7 I (per s): dsigma/dI = -2e7 /(s A) exactly
    slope = model.rate_slope(lambda a, i: 100 - 2e7 * i, 0.3, 5e-6, 0.5e-6)
    assert slope == pytest.approx(-2e7, rel=1e-9)
    # w_c = A |dsigma/dI| dI/dA = 0.3 * 2e7 * 1e-4 = 600 rad/s
    assert model.crossover(0.3, slope, 1e-4) == pytest.approx(600, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.crossover(0.3, 2e7, 1e-4)  # positive feedback


def test_phase_margin_of_an_integrator_by_hand():
    # integrator alone: crosses at w_c with 90 degrees
    assert model.phase_margin(6e3, ()) == pytest.approx((90.0, 6e3))
    # one pole, w_c = sqrt(2) / tau: w_x^2 (1 + w_x^2 tau^2) = w_c^2 gives w_x = 1 / tau,
    # PM = 90 - atan(1) = 45 degrees exactly
    tau = 1e-4
    pm, w_x = model.phase_margin(np.sqrt(2) / tau, (tau,))
    assert w_x == pytest.approx(1 / tau, rel=1e-9) and pm == pytest.approx(45.0, abs=1e-9)
    # w_c tau small: PM = 90 - atan(w_c tau) to first order
    pm, w_x = model.phase_margin(6e3, (1e-6,))
    assert pm == pytest.approx(90 - np.degrees(np.arctan(6e3 * 1e-6)), abs=1e-4)
    # two poles: the same PM as 90 minus both angles at the crossover found
    pm, w_x = model.phase_margin(6e3, (1e-6, 1e-4))
    assert 6e3 / w_x / np.sqrt((1 + (w_x * 1e-6) ** 2) * (1 + (w_x * 1e-4) ** 2)) == \
        pytest.approx(1, rel=1e-9)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(w_x * 1e-6) + np.arctan(w_x * 1e-4)))
    with pytest.raises(model.ModelError):
        model.phase_margin(6e3, (-1e-6,))


def test_regulated_loop_is_the_loop_where_nothing_is_injected():
    # at I_inj = 0 the regulated characteristic is the full one: k_reg = k(A)
    crystal = loopgain.read_crystal()
    y = ideal(3 * 0.466e-3)
    current = plane(gm=3 * 0.466e-3)
    at = model.loop(y, crystal, C1, C2, crystal.c0, current)
    reg = model.regulated_loop(at, current, constant_load(), lambda a: 0.0, crystal, C1, C2,
                               crystal.c0)
    for a in (0.01, 0.2):
        assert reg.k_of(a) == pytest.approx(at.k_of(a), rel=1e-9)
        assert reg.sigma_of(a) == pytest.approx(at.sigma_of(a), rel=1e-9)
