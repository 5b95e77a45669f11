# ----------------------------------------------------------------------------
# kobrel/model.py  Pierce oscillator model: negative resistance, start-up, amplitude
# ----------------------------------------------------------------------------
"""Closed-form model of the Kobrel Pierce oscillator.

Symbols (SI units throughout):

  y11, y12, y21, y22  small-signal y-parameters of the amplifier network (a)
                      at its operating point, port 1 = XI, port 2 = XO
  C1, C2              total capacitance of XI and of XO to ground (MIM + pin stray)
  C0                  crystal shunt capacitance between XI and XO (circuit side)
  Rm, Lm, Cm          motional arm of the crystal
  Zc                  impedance between XI and XO that the motional arm sees

Closed form (two-port algebra, no approximation):

  Y11 = y11 + jw C1      Y12 = y12
  Y21 = y21              Y22 = y22 + jw C2
  Z'  = (Y11 + Y12 + Y21 + Y22) / (Y11 Y22 - Y12 Y21)     floating impedance XI-XO
  Zc  = Z' || 1/(jw C0) = Z' / (1 + jw C0 Z')

For an ideal Pierce (y21 = gm, every other y = 0, C0 = 0) this reduces to
  Zc = -gm / (w^2 C1 C2) + 1 / (jw C1 C2 / (C1 + C2)),
so -Re(Zc) = gm / (w^2 C1 C2).

Start-up: the motional current grows as exp(sigma t) with
  sigma = (-Re(Zc) - Rm) / (2 Lm),
from a noise-level start V_start to the detector threshold V_th at XI;
  t_startup = t_settle + ln(V_th / V_start) / sigma + (1024 + N_sync) / f0
when sigma holds constant. Near the steady amplitude the amplifier compresses and
sigma falls; the envelope time integrates dA / (sigma(A) A) instead. The start is
the crystal's thermal noise plus the noise that the loop (Rm and the circuit side,
F times 4kTRm, F from .noise) feeds the growing resonator (start_variance derives it):
  <i^2>_start = (1 + F Rm / (Rneg - Rm)) kT / Lm,   V_start = sqrt(2 <i^2>_start) |V(XI)/Im|.

Large signal: the describing function N(A) = I1(A) / A of the current that the
amplifier sinks from XO, on the orbit XI = A cos(wt), XO = rho A cos(wt) (rho the
small-signal ratio V(XO) / V(XI), about -C1 / C2), with the DC of both nodes
shifted so that the mean current stays at the operating point's (the PMOS load is
a current source, C2 passes no DC and the gate resistor ties the two DC levels).
The drain conductance's linear share go Re(rho) is taken out, and the active
transadmittance y21 - y12 is scaled by k(A) = (N(A) - go Re(rho)) / gm; the steady
amplitude is where -Re(Zc) at k(A) equals Rm. The orbit sees XO bottom out, so
the amplitude is limited both by the current and by the drain's headroom.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

K_BOLTZMANN = 1.380649e-23  # J/K
QUALIFY_CYCLES = 1024
# CLKR cycles between DET rising and the first CLK pulse beyond the count: two in
# DET's 2-flop synchroniser, one in the clk_en flop, one for the latch to pass
# clk_en in the next low phase (rtl/kobrel_ctrl.sv, architecture.md step 4)
SYNC_CYCLES = 4
THETA_POINTS = 512


class ModelError(ValueError):
    pass


# ---- Input checks -------------------------------------------------------------

def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive finite number, not {value}")
    return value


def _matrix(y):
    if y is None:
        raise ModelError("y-parameters are missing")
    try:
        y = np.asarray(y, dtype=complex)
    except (TypeError, ValueError):
        raise ModelError("y-parameters must be numbers") from None
    if y.shape != (2, 2):
        raise ModelError(f"y-parameters must be a 2 x 2 matrix, not shape {y.shape}")
    if not np.all(np.isfinite(y)):
        raise ModelError("y-parameters hold NaN or infinity")
    return y


# ---- Small signal: the Pierce closed form -------------------------------------

def lumped(y_low, f_low):
    """The amplifier as frequency-independent conductances and capacitances.

    y_low: y-parameters measured at f_low, well below f0, where every device is
    quasi-static; G = Re(y_low), C = Im(y_low) / (2 pi f_low). Returns f -> G + j 2 pi f C
    (one 2 x 2 matrix a frequency), the model's small-signal amplifier at any f.
    """
    y_low = _matrix(y_low)
    f_low = _positive("the low frequency", f_low)
    conductance = np.real(y_low)
    capacitance = np.imag(y_low) / (2 * np.pi * f_low)

    def at(freq):
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        return conductance[None] + 1j * 2 * np.pi * freq[:, None, None] * capacitance[None]
    return at


def scale_active(y, k):
    """y with its active transadmittance y21 - y12 scaled by k (k = 1: as simulated)."""
    y = _matrix(y).copy()
    y[1, 0] = y[0, 1] + k * (y[1, 0] - y[0, 1])
    return y


def circuit_impedance(y, freq, c1, c2, c0=0.0):
    """Zc: impedance between XI and XO seen by the motional arm, C0 on the circuit side."""
    y = _matrix(y)
    w = 2 * np.pi * _positive("frequency", freq)
    c1, c2 = _positive("C1", c1), _positive("C2", c2)
    if c0 is None or not np.isfinite(float(c0)) or float(c0) < 0:
        raise ModelError(f"C0 must be a finite number >= 0, not {c0!r}")
    Y11 = y[0, 0] + 1j * w * c1
    Y22 = y[1, 1] + 1j * w * c2
    Y12, Y21 = y[0, 1], y[1, 0]
    z_prime = (Y11 + Y12 + Y21 + Y22) / (Y11 * Y22 - Y12 * Y21)
    return z_prime / (1 + 1j * w * c0 * z_prime)


def _arm_volts(y, freq, c1, c2, c0):
    """V(XI), V(XO) when one ampere of motional current leaves XI through the arm into XO."""
    y = _matrix(y)
    w = 2 * np.pi * _positive("frequency", freq)
    total = y + np.array([[1j * w * (c1 + c0), -1j * w * c0],
                          [-1j * w * c0, 1j * w * (c2 + c0)]])
    return np.linalg.solve(total, np.array([-1.0, 1.0]))


def xi_per_motional_amp(y, freq, c1, c2, c0=0.0):
    """|V(XI)| per ampere of motional current flowing from XI through the arm to XO."""
    return float(abs(_arm_volts(y, freq, c1, c2, c0)[0]))


def orbit_ratio(y, freq, c1, c2, c0=0.0):
    """V(XO) / V(XI) (complex) when the motional current drives the circuit side."""
    volts = _arm_volts(y, freq, c1, c2, c0)
    return complex(volts[1] / volts[0])


def negative_resistance(y, freq, c1, c2, c0=0.0):
    """-Re(Zc): positive when the circuit can overcome the motional loss."""
    return float(-np.real(circuit_impedance(y, freq, c1, c2, c0)))


def ideal_pierce_rneg(gm, freq, c1, c2):
    """Hand-solved -Re(Zc) of a pure gm (no output conductance, no C0)."""
    w = 2 * np.pi * freq
    return gm / (w ** 2 * c1 * c2)


def motional_reactance(crystal, freq):
    w = 2 * np.pi * freq
    return w * crystal.lm - 1 / (w * crystal.cm)


def oscillation_frequency(ya, crystal, c1, c2, c0):
    """f0: the motional arm resonates with the circuit side, Im(Zarm + Zc) = 0,
    on the branch between fs and fp. ya: callable f -> (n, 2, 2) or a fixed 2 x 2."""
    def y_at(f):
        return _matrix(ya(f)[0] if callable(ya) else ya)

    def imaginary(f):
        return motional_reactance(crystal, f) + np.imag(circuit_impedance(y_at(f), f, c1, c2, c0))

    low, high = crystal.fs * (1 + 1e-9), crystal.fp * (1 - 1e-9)
    if imaginary(low) * imaginary(high) > 0:
        raise ModelError("no series resonance of the motional arm with the circuit between "
                         f"{low:.9g} and {high:.9g} Hz")
    return brentq(imaginary, low, high, xtol=1e-6, rtol=1e-15)


def critical_scale(y, freq, rm, c1, c2, c0):
    """k at which -Re(Zc) of the scaled amplifier equals Rm (loop gain = 1 / k)."""
    rm = _positive("Rm", rm)

    def excess(k):
        return negative_resistance(scale_active(y, k), freq, c1, c2, c0) - rm

    if excess(1.0) <= 0:
        raise ModelError("the amplifier as simulated does not overcome Rm: no oscillation")
    return brentq(excess, 1e-6, 1.0, xtol=1e-12)


# ---- Start-up -----------------------------------------------------------------

def growth_rate(rneg, rm, lm):
    """sigma = (|Re Zc| - Rm) / (2 Lm), in 1/s (rneg = -Re Zc > 0)."""
    return (float(rneg) - _positive("Rm", rm)) / (2 * _positive("Lm", lm))


def growth_time(sigma, v_start, v_end):
    """Time for an envelope growing as exp(sigma t) to go from v_start to v_end."""
    sigma = _positive("growth rate", sigma)
    v_start, v_end = _positive("start amplitude", v_start), _positive("end amplitude", v_end)
    if v_end <= v_start:
        raise ModelError(f"the end amplitude {v_end:.3g} V is not above the start {v_start:.3g} V")
    return np.log(v_end / v_start) / sigma


def envelope_time(sigma_of, v_start, v_end, points=2000):
    """Time of dA/dt = sigma(A) A from v_start to v_end: integral of dA / (sigma(A) A)."""
    times, _ = envelope_curve(sigma_of, v_start, v_end, points)
    return float(times[-1])


def noise_bandwidth(rm, lm):
    """Noise bandwidth of the motional arm's series resonance: B = Rm / (4 Lm) = pi fs / (2 Q)."""
    return _positive("Rm", rm) / (4 * _positive("Lm", lm))


def _kelvin(temp_c):
    try:
        kelvin = float(temp_c) + 273.15
    except (TypeError, ValueError):
        raise ModelError(f"temperature {temp_c!r} C is not a number") from None
    if not np.isfinite(kelvin) or kelvin <= 0:
        raise ModelError(f"temperature {temp_c!r} C is not physical")
    return kelvin


def thermal_variance(lm, temp_c):
    """<i^2> = kT / Lm: the motional current of the crystal at rest, in equilibrium.

    The motional emf, density 4 k T Rm, over the arm's noise bandwidth B = Rm / (4 Lm)
    drives Rm: <i^2> = 4 k T Rm B / Rm^2 = kT / Lm (equipartition in Lm).
    """
    return K_BOLTZMANN * _kelvin(temp_c) / _positive("Lm", lm)


def start_variance(rm, lm, temp_c, rneg, factor):
    """<i^2>_start = (1 + F Rm / (Rneg - Rm)) kT / Lm: the mean square motional current
    from which the envelope grows as exp(sigma t), sigma = (Rneg - Rm) / (2 Lm).

    F = noise_factor(): the whole series noise emf in the loop, Rm's own and the
    circuit side's open-circuit noise across XI-XO (referred to the arm as a series
    source, Thevenin with Zc), has the one-sided density F 4kTRm near f0.

    Why: near f0 the arm is Lm di/dt + (Rm - Rneg) i + q / Cm = e(t), e white. Its
    mean square (over a cycle) obeys, from the noise alone adding D a second,
      d<i^2>/dt = 2 sigma <i^2> + D,   D proportional to the density of e.
    Damped by Rm alone (sigma = -Rm / (2 Lm)) and driven by 4kTRm, it settles at
    D / (2 |sigma|) = kT / Lm, equipartition: D = kT Rm / Lm^2 for 4kTRm, so
    D = F kT Rm / Lm^2 for F 4kTRm. Growing (sigma > 0) from <i^2>(0) = kT / Lm,
    the crystal's equilibrium at EN:
      <i^2>(t) = exp(2 sigma t) (<i^2>(0) + D (1 - exp(-2 sigma t)) / (2 sigma)),
    and long before the threshold (there 2 sigma t is about 27) exp(-2 sigma t) is
    nil: the envelope is exp(sigma t) times the start
      kT / Lm + D / (2 sigma) = kT / Lm + F kT Rm / (Lm (Rneg - Rm)):
    the equipartition-like variance of a resonator driven by white noise with net
    damping Rneg - Rm, added to the crystal's own. F must be given (F >= 1: it holds
    Rm's own noise); there is no crystal-only fallback.
    """
    rm = _positive("Rm", rm)
    factor = _positive("noise factor F", factor)
    if factor < 1:
        raise ModelError(f"noise factor F = {factor:.4g} is below 1: F = 1 + S / (4 k T Rm) "
                         "holds Rm's own noise")
    try:
        net = float(rneg) - rm
    except (TypeError, ValueError):
        raise ModelError(f"Rneg must be a number, not {rneg!r}") from None
    if not np.isfinite(net) or net <= 0:
        raise ModelError(f"Rneg = {rneg!r} ohm does not overcome Rm = {rm:.4g} ohm: no growth, "
                         "no start")
    return (1 + factor * rm / net) * thermal_variance(lm, temp_c)


def noise_start(rm, lm, temp_c, xi_per_amp, rneg, factor):
    """Peak XI amplitude at the start of the growth: sqrt(2 <i^2>_start) motional amperes
    peak (start_variance), times xi_per_amp volts on XI per ampere."""
    rms = np.sqrt(start_variance(rm, lm, temp_c, rneg, factor))
    return float(np.sqrt(2) * rms * _positive("XI per motional ampere", xi_per_amp))


def startup_time(t_settle, t_growth, f0, sync_cycles=SYNC_CYCLES):
    """Enable to qualified clock: DC settle + growth + (1024 + synchroniser) cycles."""
    if t_settle is None or not np.isfinite(float(t_settle)) or float(t_settle) < 0:
        raise ModelError(f"DC settle must be a finite time >= 0, not {t_settle!r}")
    return float(t_settle) + _positive("growth time", t_growth) + \
        (QUALIFY_CYCLES + sync_cycles) / _positive("f0", f0)


# ---- Large signal: describing function on the orbit ----------------------------

def characteristic(vg, vd, amps, vg_op, vd_op):
    """Callable i(dg, dd): the current that the amplifier sinks from XO, sampled on a
    grid of gate (XI) and drain (XO) voltages, as offsets from the operating point
    and from the operating point's current. amps[i, j] is at vg[i], vd[j]."""
    vg = np.asarray(vg, dtype=float)
    vd = np.asarray(vd, dtype=float)
    amps = np.asarray(amps, dtype=float)
    for name, axis in (("gate", vg), ("drain", vd)):
        if axis.ndim != 1 or axis.size < 4:
            raise ModelError(f"the characteristic needs 4 or more {name} voltages")
        if np.any(np.diff(axis) <= 0):
            raise ModelError(f"the characteristic's {name} voltages must rise")
    if amps.shape != (vg.size, vd.size):
        raise ModelError(f"the characteristic's currents have shape {amps.shape}, not "
                         f"{(vg.size, vd.size)}")
    if not (np.all(np.isfinite(amps)) and np.all(np.isfinite(vg)) and np.all(np.isfinite(vd))):
        raise ModelError("the characteristic holds NaN or infinity")
    if not (vg[0] <= vg_op <= vg[-1] and vd[0] <= vd_op <= vd[-1]):
        raise ModelError(f"operating point ({vg_op}, {vd_op}) V lies outside the sweep")
    # a smooth cubic surface, so that the describing function at a small drive gives
    # back the slope at the operating point
    from scipy.interpolate import RectBivariateSpline
    table = RectBivariateSpline(vg, vd, amps, kx=3, ky=3, s=0)
    i_op = float(table.ev(vg_op, vd_op))

    def current(dg, dd):
        g = vg_op + np.asarray(dg, dtype=float)
        d = vd_op + np.asarray(dd, dtype=float)
        g, d = np.broadcast_arrays(g, d)
        if g.min() < vg[0] or g.max() > vg[-1] or d.min() < vd[0] or d.max() > vd[-1]:
            raise ModelError("the orbit leaves the characteristic's sweep: gate "
                             f"{g.min():.3g} to {g.max():.3g} V, drain {d.min():.3g} to "
                             f"{d.max():.3g} V")
        return table.ev(g, d) - i_op
    current.slopes = (float(table.ev(vg_op, vd_op, dx=1)), float(table.ev(vg_op, vd_op, dy=1)))
    current.operating_point = (float(vg_op), float(vd_op))
    return current


def _angles(points=THETA_POINTS):
    return (np.arange(points) + 0.5) * 2 * np.pi / points


def bias_shift(current, amplitude, ratio, low=-1.5, high=1.5):
    """DC shift of XI and XO (tied by the gate resistor) that keeps the mean current at
    the operating point's under drive A on the orbit: the PMOS load is a current source
    and C2 passes no DC."""
    theta = _angles()
    gate = amplitude * np.cos(theta)
    drain = amplitude * abs(ratio) * np.cos(theta + np.angle(ratio))

    def mean(shift):
        return float(np.mean(current(shift + gate, shift + drain)))

    # the sweep's edges bound the shift as well
    low, high = _bracket(mean, low, high)
    return brentq(mean, low, high, xtol=1e-9)


def _bracket(function, low, high, steps=60):
    """Narrow [low, high] to a sign change of function, skipping ends off the sweep."""
    grid = np.linspace(low, high, steps + 1)
    values = []
    for point in grid:
        try:
            values.append(function(point))
        except ModelError:
            values.append(np.nan)
    values = np.array(values)
    for index in range(steps):
        a, b = values[index], values[index + 1]
        if np.isfinite(a) and np.isfinite(b) and a * b <= 0:
            return grid[index], grid[index + 1]
    raise ModelError("no DC shift keeps the mean current at the operating point's")


def describing_function(current, amplitude, ratio=0.0, shift=True):
    """N(A) = I1 / A: the first harmonic of the current on the orbit, in phase with the
    gate drive A cos(theta), with the drain at ratio * A cos(theta) (complex ratio:
    amplitude and phase of XO against XI).

    I1 = (1/pi) * integral over one period of i cos(theta) d(theta). shift=True moves
    the DC of both nodes so that the mean current is unchanged (self-biased stage).
    """
    amplitude = _positive("amplitude", amplitude)
    theta = _angles()
    offset = bias_shift(current, amplitude, ratio) if shift else 0.0
    gate = offset + amplitude * np.cos(theta)
    drain = offset + amplitude * abs(ratio) * np.cos(theta + np.angle(ratio))
    first = 2 * np.mean(current(gate, drain) * np.cos(theta))
    return float(first / amplitude)


def compression(current, ratio, a_small=1e-4):
    """k(A): the amplifier's large-signal transconductance on the orbit against its
    small-signal gm. The drain's own conductance go on the orbit (go Re(ratio)) is
    linear and taken out, so k(A) scales the active part alone."""
    gm, go = current.slopes
    if not gm > 0:
        raise ModelError(f"the characteristic's gm at the operating point is {gm:.3g} S")

    def k(amplitude):
        return (describing_function(current, amplitude, ratio) - go * np.real(ratio)) / gm
    # at a small amplitude the describing function must give gm back
    if abs(k(a_small) - 1) > 0.02:
        raise ModelError(f"the describing function at {a_small:g} V gives k = {k(a_small):.4f}, "
                         "not 1: the characteristic is too coarse at the operating point")
    return k


def steady_amplitude(k_of, k_crit, low, high, points=60):
    """A at which the compression k(A) falls to k_crit: the first crossing above low."""
    if not k_of(low) > k_crit:
        raise ModelError(f"the amplifier is already compressed below k = {k_crit:.3g} at "
                         f"{low:.3g} V")
    grid = np.geomspace(low, high, points)
    previous = low
    for point in grid[1:]:
        if k_of(point) <= k_crit:
            return brentq(lambda a: k_of(a) - k_crit, previous, point, xtol=1e-6)
        previous = point
    raise ModelError(f"no steady amplitude below {high:.3g} V")


def drive_level(rm, amplitude, xi_per_amp):
    """Power in Rm at steady state: Rm Im^2 / 2, Im = A / (XI volts per motional ampere)."""
    current = _positive("amplitude", amplitude) / _positive("XI per motional ampere", xi_per_amp)
    return _positive("Rm", rm) * current ** 2 / 2


# ---- A crystal of lower Q for the transistor reference -------------------------

def scaled_crystal(crystal, factor):
    """Lm, Cm and fs of the crystal with its Q divided by factor at the same Rm, C0 and
    load frequency fl (fs moved down so that the larger Cm pulls it back to fl):
    the circuit side sees the same frequency, so the same negative resistance, and the
    envelope settles factor times faster."""
    factor = _positive("Q scale", factor)
    cm = crystal.cm * factor
    fs = crystal.fl / np.sqrt(1 + cm / (crystal.c0 + crystal.cl))
    lm = 1 / ((2 * np.pi * fs) ** 2 * cm)
    return lm, cm, fs


# ---- The whole model ----------------------------------------------------------

@dataclass
class Result:
    f0_hz: float
    rneg_ohm: float
    loop_gain: float
    sigma_per_s: float
    noise_factor: float
    v_start_v: float
    v_thermal_v: float
    growth_s: float
    growth_small_signal_s: float
    startup_s: float
    amplitude_v: float
    drive_w: float
    ratio: complex


@dataclass
class Loop:
    """The small- and large-signal loop at f0: what run() and an envelope need."""
    f0: float
    y0: np.ndarray
    rneg: float
    k_crit: float
    ratio: complex
    k_of: object
    sigma_of: object


def loop(ya, crystal, c1, c2, c0, current):
    """f0, Re(Zc), the critical scale, the orbit and the envelope's growth rate sigma(A)."""
    for name in ("ya", "crystal", "current"):
        if locals()[name] is None:
            raise ModelError(f"the model needs {name}")
    f0 = oscillation_frequency(ya, crystal, c1, c2, c0)
    y0 = _matrix(ya(f0)[0] if callable(ya) else ya)
    rneg = negative_resistance(y0, f0, c1, c2, c0)
    k_crit = critical_scale(y0, f0, crystal.rm, c1, c2, c0)
    # the orbit at steady state, where the active part is scaled down to k_crit
    ratio = orbit_ratio(scale_active(y0, k_crit), f0, c1, c2, c0)
    k_of = compression(current, ratio)

    def sigma_of(a):
        return growth_rate(negative_resistance(scale_active(y0, min(k_of(a), 1.0)), f0,
                                               c1, c2, c0), crystal.rm, crystal.lm)
    return Loop(f0, y0, rneg, k_crit, ratio, k_of, sigma_of)


def envelope_curve(sigma_of, v_start, v_end, points=400):
    """(t, A): the envelope dA/dt = sigma(A) A from v_start, t = integral of d(ln A) / sigma."""
    v_start, v_end = _positive("start amplitude", v_start), _positive("end amplitude", v_end)
    if v_end <= v_start:
        raise ModelError(f"the end amplitude {v_end:.3g} V is not above the start {v_start:.3g} V")
    log_a = np.linspace(np.log(v_start), np.log(v_end), points)
    rate = np.array([sigma_of(a) for a in np.exp(log_a)], dtype=float)
    if not np.all(np.isfinite(rate)) or np.any(rate <= 0):
        raise ModelError(f"the envelope stops growing below {v_end:.3g} V: it never gets there")
    steps = np.diff(log_a) * (1 / rate[1:] + 1 / rate[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)]), np.exp(log_a)


def run(ya, crystal, c1, c2, c0, current, temp_c, v_threshold, t_settle, factor,
        a_min=1e-3, a_max=1.5, at=None):
    """Every figure of the model.

    ya: amplifier y-parameters, callable f -> (n, 2, 2) or a fixed 2 x 2 matrix;
    c1, c2: node capacitances including strays; c0: crystal C0 plus any XI-XO
    coupling of the circuit; current: large-signal characteristic i(dg, dd) (see
    characteristic()); v_threshold: detector threshold, peak volts at XI;
    t_settle: DC settle after EN in s; factor: the noise factor F of the same
    network at f0 (noise_factor()), which sets the start (start_variance());
    at: this loop() if the caller has it (to run its noise analysis at f0 first).
    """
    if at is None:
        at = loop(ya, crystal, c1, c2, c0, current)
    sigma = growth_rate(at.rneg, crystal.rm, crystal.lm)
    xi_per_amp = xi_per_motional_amp(at.y0, at.f0, c1, c2, c0)
    v_start = noise_start(crystal.rm, crystal.lm, temp_c, xi_per_amp, at.rneg, factor)
    v_thermal = float(np.sqrt(2 * thermal_variance(crystal.lm, temp_c)) * xi_per_amp)
    v_threshold = _positive("detector threshold", v_threshold)
    # below a_min the amplifier is linear: the envelope grows at sigma
    if v_threshold <= a_min:
        growth = growth_time(sigma, v_start, v_threshold)
    else:
        growth = growth_time(sigma, v_start, a_min) + envelope_time(at.sigma_of, a_min,
                                                                     v_threshold)
    amplitude = steady_amplitude(at.k_of, at.k_crit, a_min, a_max)
    drive = drive_level(crystal.rm, amplitude,
                        xi_per_motional_amp(scale_active(at.y0, at.k_crit), at.f0, c1, c2, c0))
    return Result(f0_hz=at.f0, rneg_ohm=at.rneg, loop_gain=1 / at.k_crit, sigma_per_s=sigma,
                  noise_factor=float(factor), v_start_v=v_start, v_thermal_v=v_thermal,
                  growth_s=growth,
                  growth_small_signal_s=growth_time(sigma, v_start, v_threshold),
                  startup_s=startup_time(t_settle, growth, at.f0), amplitude_v=amplitude,
                  drive_w=drive, ratio=at.ratio)


# ---- Noise: the start of the growth, and a phase-noise estimate ----------------

def noise_factor(emf_density, rm, temp_c):
    """F = 1 + S_amp / (4 k T Rm): the circuit side's open-circuit noise emf across XI-XO
    (V^2/Hz, from .noise with the motional arm removed) against Rm's own thermal noise.
    F 4kTRm is then the whole series noise in the loop: it sets the start of the growth
    (start_variance) and the phase-noise estimate (leeson)."""
    kelvin = _kelvin(temp_c)
    try:
        density = float(emf_density)
    except (TypeError, ValueError):
        raise ModelError(f"noise density must be a number >= 0, not {emf_density!r}") from None
    if not np.isfinite(density) or density < 0:
        raise ModelError(f"noise density must be a number >= 0, not {emf_density!r}")
    return 1 + density / (4 * K_BOLTZMANN * kelvin * _positive("Rm", rm))


def leeson(offset, f0, q, factor, power, temp_c):
    """Estimate, not a periodic noise analysis: Leeson's form without flicker,
    L(df) = F k T / (2 P) (1 + (f0 / (2 Q df))^2), P the power in Rm, in dBc/Hz."""
    kelvin = float(temp_c) + 273.15
    ratio = _positive("f0", f0) / (2 * _positive("Q", q) * _positive("offset", offset))
    value = _positive("noise factor", factor) * K_BOLTZMANN * kelvin / \
        (2 * _positive("power", power)) * (1 + ratio ** 2)
    return float(10 * np.log10(value))


# ---- The amplitude regulator (kobrel_aac) ----------------------------------------
#
# The regulator sources I_inj into IBAMP: the load's diode carries I_b - I_inj and the
# load's 23 copies fall with it. Its static law I_inj(A) comes from a forced-XI
# transistor run, the load's change from a DC sweep with an ideal current into IBAMP.

def load_change(vd, injected, sink):
    """dI(vd, I_inj) = i_XO(vd; I_inj) - i_XO(vd; 0): the change of the current that the
    amplifier sinks from XO when I_inj is sourced into IBAMP.

    Measured with the NMOS off (XI at the sweep's low end), where i_XO is minus the
    load's current plus what flows from XO to XI (the gate resistor, the pass switch),
    the same in every row, which cancels.
    sink[i, j] at injected[i], vd[j]; injected[0] must be 0. Linear in I_inj, cubic in
    vd; an I_inj beyond the table's last row is held at that row.
    """
    vd = np.asarray(vd, dtype=float)
    injected = np.asarray(injected, dtype=float)
    sink = np.asarray(sink, dtype=float)
    if vd.ndim != 1 or vd.size < 4 or np.any(np.diff(vd) <= 0):
        raise ModelError("the load's change needs 4 or more rising drain voltages")
    if injected.ndim != 1 or injected.size < 2 or injected[0] != 0 or \
            np.any(np.diff(injected) <= 0):
        raise ModelError("the load's change needs rising injected currents from 0")
    if sink.shape != (injected.size, vd.size) or not np.all(np.isfinite(sink)):
        raise ModelError(f"the load's change has shape {sink.shape}, not "
                         f"{(injected.size, vd.size)}, or holds NaN")
    from scipy.interpolate import RectBivariateSpline
    table = RectBivariateSpline(injected, vd, sink - sink[0], kx=1, ky=3, s=0)

    def change(drain, i_inj):
        drain = np.asarray(drain, dtype=float)
        if drain.min() < vd[0] or drain.max() > vd[-1]:
            raise ModelError(f"the orbit's drain {drain.min():.3g} to {drain.max():.3g} V "
                             "leaves the load's sweep")
        i_inj = float(np.clip(i_inj, 0.0, injected[-1]))
        return table.ev(np.full(drain.shape, i_inj), drain)
    change.top = float(injected[-1])
    return change


def regulated(current, change, i_inj):
    """i_r(dg, dd) = i(dg, dd) + dI(VD_op + dd, I_inj): the full-current characteristic
    (characteristic(): offsets from its operating point and current) with the load's
    current lowered by I_inj into IBAMP; the NMOS's part is unchanged."""
    vd_op = current.operating_point[1]

    def shifted(dg, dd):
        dg, dd = np.broadcast_arrays(np.asarray(dg, dtype=float), np.asarray(dd, dtype=float))
        return current(dg, dd) + change(vd_op + dd, i_inj)
    shifted.slopes = current.slopes
    shifted.operating_point = current.operating_point
    return shifted


def _law_table(amplitudes, injected):
    amplitudes = np.asarray(amplitudes, dtype=float)
    injected = np.asarray(injected, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size < 3 or amplitudes.shape != injected.shape:
        raise ModelError("the regulator's law needs 3 or more (amplitude, current) pairs")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(injected))):
        raise ModelError("the regulator's law holds NaN or infinity")
    if np.any(np.diff(amplitudes) <= 0):
        raise ModelError("the regulator's law: the XI amplitudes must rise step by step")
    return amplitudes, injected


def injection_law(amplitudes, injected):
    """I_inj(A): the regulator's static law, a monotone cubic (PCHIP) through the running
    maximum of the measured currents, held at its end values outside the table."""
    amplitudes, injected = _law_table(amplitudes, injected)
    from scipy.interpolate import PchipInterpolator
    monotone = np.maximum.accumulate(injected)
    spline = PchipInterpolator(amplitudes, monotone, extrapolate=False)
    slope = spline.derivative()

    def law(amplitude):
        return float(spline(np.clip(amplitude, amplitudes[0], amplitudes[-1])))

    def gain(amplitude):
        """dI_inj/dA: 0 outside the table, where the law is held."""
        if not amplitudes[0] <= amplitude <= amplitudes[-1]:
            return 0.0
        return float(slope(amplitude))
    law.slope = gain
    return law


def law_amplitude(amplitudes, injected, target):
    """A at which the law first reaches target, straight between the table's points:
    A = A_k + (target - I_k) (A_k+1 - A_k) / (I_k+1 - I_k)."""
    amplitudes, injected = _law_table(amplitudes, injected)
    target = float(target)
    if injected[0] >= target:
        raise ModelError(f"the regulator already sources {injected[0] * 1e6:.4g} uA at "
                         f"{amplitudes[0]:.3g} V, at or above {target * 1e6:.4g} uA")
    above = np.nonzero(injected >= target)[0]
    if not above.size:
        raise ModelError(f"the regulator's current never reaches {target * 1e6:.4g} uA up to "
                         f"{amplitudes[-1]:.3g} V (at most {injected.max() * 1e6:.4g} uA)")
    k = int(above[0]) - 1
    return float(amplitudes[k] + (target - injected[k]) * (amplitudes[k + 1] - amplitudes[k])
                 / (injected[k + 1] - injected[k]))


@dataclass
class Regulated(Loop):
    """The loop with the regulator: k_of and sigma_of at I_inj(A); k_at and sigma_at at
    any (A, I_inj)."""
    k_at: object = None
    sigma_at: object = None
    law: object = None


def regulated_loop(at, current, change, law, crystal, c1, c2, c0):
    """k_r(A, I) = (N(A; I) - go Re(rho)) / gm: the describing function of the
    characteristic at I_inj = I (regulated(), its DC shifted so that its mean current is
    the operating point's, the new load's) against the full current's small-signal gm;
    k_reg(A) = k_r(A, I_inj(A)) and sigma(A) = (Rneg(k_reg(A)) - Rm) / (2 Lm), which is
    at.sigma_of where I_inj(A) = 0."""
    gm, go = current.slopes

    def k_at(amplitude, i_inj):
        shifted = regulated(current, change, i_inj)
        return (describing_function(shifted, amplitude, at.ratio) - go * np.real(at.ratio)) / gm

    def sigma_at(amplitude, i_inj):
        k = min(k_at(amplitude, i_inj), 1.0)
        return growth_rate(negative_resistance(scale_active(at.y0, k), at.f0, c1, c2, c0),
                           crystal.rm, crystal.lm)

    return Regulated(at.f0, at.y0, at.rneg, at.k_crit, at.ratio,
                     k_of=lambda a: k_at(a, law(a)), sigma_of=lambda a: sigma_at(a, law(a)),
                     k_at=k_at, sigma_at=sigma_at, law=law)


def rate_slope(sigma_at, amplitude, i_inj, step):
    """dsigma/dI_inj at (A, I): (sigma(A, I + h) - sigma(A, I - h)) / (2 h)."""
    step = _positive("current step", step)
    if i_inj - step < 0:
        raise ModelError(f"the current step {step:.3g} A reaches below zero from {i_inj:.3g} A")
    return (sigma_at(amplitude, i_inj + step) - sigma_at(amplitude, i_inj - step)) / (2 * step)


def crossover(amplitude, dsigma_di, di_da):
    """w_c = A_ss |dsigma/dI_inj| dI_inj/dA: the envelope dA/dt = sigma(I) A, linearised
    at A_ss where sigma = 0, is d(dA)/dt = A_ss dsigma/dI dI, and the regulator closes
    dI = (dI/dA) dA; negative feedback needs dsigma/dI < 0 < dI/dA."""
    amplitude = _positive("settled amplitude", amplitude)
    if not (dsigma_di < 0 and di_da > 0):
        raise ModelError(f"dsigma/dI = {dsigma_di:.4g} /(s A) and dI/dA = {di_da:.4g} A/V: the "
                         "amplitude loop is not a negative feedback")
    return amplitude * -dsigma_di * di_da


def phase_margin(w_c, taus):
    """Phase margin of L(s) = (w_c / s) prod_k 1 / (1 + s tau_k): PM = 180 + angle
    L(j w_x) = 90 - sum_k atan(w_x tau_k) degrees, w_x where |L(j w_x)| = 1, found
    numerically. Returns (PM in degrees, w_x in rad/s)."""
    w_c = _positive("crossover w_c", w_c)
    taus = [float(tau) for tau in taus]
    if any(not np.isfinite(tau) or tau < 0 for tau in taus):
        raise ModelError(f"the loop's time constants must be >= 0: {taus}")

    def log_gain(w):
        return np.log(w_c / w) - sum(0.5 * np.log1p((w * tau) ** 2) for tau in taus)

    # |L| falls monotonically and |L(w_c)| <= 1: the crossover lies at or below w_c
    if log_gain(w_c) >= 0:
        w_x = w_c
    else:
        w_x = brentq(log_gain, w_c * 1e-9, w_c, xtol=w_c * 1e-15, rtol=1e-14)
    angle = -np.pi / 2 - sum(np.arctan(w_x * tau) for tau in taus)
    return float(180 + np.degrees(angle)), float(w_x)


def settled_bias(current, amplitude, ratio):
    """(XI mean, lowest XO) on the orbit XI = A cos(wt), XO = rho A cos(wt) at A:
    XI mean = VG_op + s, XO_min = VD_op + s - A |rho|, s = bias_shift() of current."""
    vg_op, vd_op = current.operating_point
    shift = bias_shift(current, _positive("amplitude", amplitude), ratio)
    return vg_op + shift, vd_op + shift - amplitude * abs(ratio)
