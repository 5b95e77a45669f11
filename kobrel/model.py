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
from a noise-level start V_noise to the detector threshold V_th at XI;
  t_startup = t_settle + ln(V_th / V_noise) / sigma + (1024 + N_sync) / f0
when sigma holds constant. Near the steady amplitude the amplifier compresses and
sigma falls; the envelope time integrates dA / (sigma(A) A) instead.

Large signal: the describing function N(A) = I1(A) / A of the amplifier's
current against gate drive, with the gate's DC shifted so that the mean current
stays at the operating point's (the PMOS load is a current source and C2 passes no
DC). The active transadmittance y21 - y12 is scaled by k(A) = N(A) / N(0); the
steady amplitude is where -Re(Zc) at k(A) equals Rm.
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


def xi_per_motional_amp(y, freq, c1, c2, c0=0.0):
    """|V(XI)| per ampere of motional current flowing from XI through the arm to XO."""
    y = _matrix(y)
    w = 2 * np.pi * _positive("frequency", freq)
    total = y + np.array([[1j * w * (c1 + c0), -1j * w * c0],
                          [-1j * w * c0, 1j * w * (c2 + c0)]])
    # the arm takes current out of XI and returns it into XO
    volts = np.linalg.solve(total, np.array([-1.0, 1.0]))
    return float(abs(volts[0]))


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
    v_start, v_end = _positive("start amplitude", v_start), _positive("end amplitude", v_end)
    if v_end <= v_start:
        raise ModelError(f"the end amplitude {v_end:.3g} V is not above the start {v_start:.3g} V")
    log_a = np.linspace(np.log(v_start), np.log(v_end), points)
    sigma = np.array([sigma_of(a) for a in np.exp(log_a)], dtype=float)
    if not np.all(np.isfinite(sigma)) or np.any(sigma <= 0):
        raise ModelError(f"the envelope stops growing below {v_end:.3g} V: it never gets there")
    # dt = d(ln A) / sigma
    return float(np.trapezoid(1 / sigma, log_a))


def noise_bandwidth(rm, lm):
    """Noise bandwidth of the motional arm's series resonance: B = Rm / (4 Lm) = pi fs / (2 Q)."""
    return _positive("Rm", rm) / (4 * _positive("Lm", lm))


def noise_start(rm, lm, temp_c, xi_per_amp):
    """Peak XI amplitude of the crystal's thermal noise, the start of the growth.

    The motional emf sqrt(4 k T Rm B) over the arm's noise bandwidth B = Rm / (4 Lm)
    drives Rm: motional current rms sqrt(kT / Lm) (equipartition in Lm); peak
    sqrt(2) times that, and XI moves xi_per_amp volts per ampere of it.
    """
    kelvin = float(temp_c) + 273.15
    if not np.isfinite(kelvin) or kelvin <= 0:
        raise ModelError(f"temperature {temp_c!r} C is not physical")
    emf = np.sqrt(4 * K_BOLTZMANN * kelvin * rm * noise_bandwidth(rm, lm))
    return float(np.sqrt(2) * emf / rm * _positive("XI per motional ampere", xi_per_amp))


def startup_time(t_settle, t_growth, f0, sync_cycles=SYNC_CYCLES):
    """Enable to qualified clock: DC settle + growth + (1024 + synchroniser) cycles."""
    if t_settle is None or not np.isfinite(float(t_settle)) or float(t_settle) < 0:
        raise ModelError(f"DC settle must be a finite time >= 0, not {t_settle!r}")
    return float(t_settle) + _positive("growth time", t_growth) + \
        (QUALIFY_CYCLES + sync_cycles) / _positive("f0", f0)


# ---- Large signal: describing function ----------------------------------------

def characteristic(volts, amps, v_op):
    """Callable i(v) of the amplifier's sampled current against gate drive, v from the
    operating point v_op and i from the operating point's current; clamped at the ends."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.ndim != 1 or volts.shape != amps.shape or volts.size < 4:
        raise ModelError("the characteristic needs matching 1-D arrays of 4 or more samples")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise ModelError("the characteristic holds NaN or infinity")
    if np.any(np.diff(volts) <= 0):
        raise ModelError("the characteristic's gate voltages must rise")
    if not volts[0] <= v_op <= volts[-1]:
        raise ModelError(f"operating point {v_op} V lies outside the sweep")
    i_op = np.interp(v_op, volts, amps)
    return lambda v: np.interp(v_op + np.asarray(v, dtype=float), volts, amps) - i_op


def _angles(points=THETA_POINTS):
    return (np.arange(points) + 0.5) * 2 * np.pi / points


def bias_shift(current, amplitude, low=-2.0, high=2.0):
    """Gate DC shift that keeps the mean current at the operating point's under drive A."""
    cosine = np.cos(_angles())

    def mean(shift):
        return float(np.mean(current(shift + amplitude * cosine)))

    if mean(low) * mean(high) > 0:
        raise ModelError(f"no gate shift keeps the mean current at drive {amplitude:.3g} V")
    return brentq(mean, low, high, xtol=1e-9)


def describing_function(current, amplitude, shift=False):
    """N(A) = I1 / A: first harmonic of i(shift + A cos theta), in phase with the drive.

    I1 = (1/pi) * integral over one period of i cos theta d theta. shift=True moves the
    gate's DC so that the mean current is unchanged (self-biased stage).
    """
    amplitude = _positive("amplitude", amplitude)
    theta = _angles()
    offset = bias_shift(current, amplitude) if shift else 0.0
    first = 2 * np.mean(current(offset + amplitude * np.cos(theta)) * np.cos(theta))
    return float(first / amplitude)


def steady_amplitude(compression, k_crit, low, high):
    """A at which the compression k(A) = N(A) / N(0) falls to k_crit."""
    if not compression(low) > k_crit:
        raise ModelError(f"the amplifier is already compressed below k = {k_crit:.3g} at "
                         f"{low:.3g} V")
    if compression(high) > k_crit:
        raise ModelError(f"no steady amplitude below {high:.3g} V")
    return brentq(lambda a: compression(a) - k_crit, low, high, xtol=1e-6)


def drive_level(rm, amplitude, xi_per_amp):
    """Power in Rm at steady state: Rm Im^2 / 2, Im = A / (XI volts per motional ampere)."""
    current = _positive("amplitude", amplitude) / _positive("XI per motional ampere", xi_per_amp)
    return _positive("Rm", rm) * current ** 2 / 2


# ---- The whole model ----------------------------------------------------------

@dataclass
class Result:
    f0_hz: float
    rneg_ohm: float
    loop_gain: float
    sigma_per_s: float
    v_noise_v: float
    growth_s: float
    growth_small_signal_s: float
    startup_s: float
    amplitude_v: float
    drive_w: float


def run(ya, crystal, c1, c2, c0, current, temp_c, v_threshold, t_settle,
        a_min=1e-4, a_max=1.5):
    """Every figure of the model.

    ya: amplifier y-parameters, callable f -> (n, 2, 2) or a fixed 2 x 2 matrix;
    c1, c2: node capacitances including strays; c0: crystal C0 plus any XI-XO
    coupling of the circuit; current: large-signal characteristic i(v) (see
    characteristic()); v_threshold: detector threshold, peak volts at XI;
    t_settle: DC settle after EN in s.
    """
    for name in ("ya", "crystal", "current"):
        if locals()[name] is None:
            raise ModelError(f"the model needs {name}")
    f0 = oscillation_frequency(ya, crystal, c1, c2, c0)
    y0 = _matrix(ya(f0)[0] if callable(ya) else ya)
    rneg = negative_resistance(y0, f0, c1, c2, c0)
    k_crit = critical_scale(y0, f0, crystal.rm, c1, c2, c0)
    sigma = growth_rate(rneg, crystal.rm, crystal.lm)

    n0 = describing_function(current, a_min, shift=True)
    if not n0 > 0:
        raise ModelError("the large-signal characteristic has no positive slope at the "
                         "operating point")

    def compression(a):
        return describing_function(current, a, shift=True) / n0

    def sigma_of(a):
        return growth_rate(negative_resistance(scale_active(y0, min(compression(a), 1.0)), f0,
                                               c1, c2, c0), crystal.rm, crystal.lm)

    v_noise = noise_start(crystal.rm, crystal.lm, temp_c, xi_per_motional_amp(y0, f0, c1, c2, c0))
    v_threshold = _positive("detector threshold", v_threshold)
    growth = envelope_time(sigma_of, v_noise, v_threshold)
    amplitude = steady_amplitude(compression, k_crit, a_min, a_max)
    drive = drive_level(crystal.rm, amplitude,
                        xi_per_motional_amp(scale_active(y0, k_crit), f0, c1, c2, c0))
    return Result(f0_hz=f0, rneg_ohm=rneg, loop_gain=1 / k_crit, sigma_per_s=sigma,
                  v_noise_v=v_noise, growth_s=growth,
                  growth_small_signal_s=growth_time(sigma, v_noise, v_threshold),
                  startup_s=startup_time(t_settle, growth, f0), amplitude_v=amplitude,
                  drive_w=drive)


# ---- Phase noise: an estimate -------------------------------------------------

def noise_factor(emf_density, rm, temp_c):
    """F = 1 + S_amp / (4 k T Rm): the circuit side's open-circuit noise emf across XI-XO
    (V^2/Hz, from .noise with the motional arm removed) against Rm's own thermal noise."""
    kelvin = float(temp_c) + 273.15
    if not np.isfinite(float(emf_density)) or float(emf_density) < 0:
        raise ModelError(f"noise density must be a number >= 0, not {emf_density!r}")
    return 1 + float(emf_density) / (4 * K_BOLTZMANN * kelvin * _positive("Rm", rm))


def leeson(offset, f0, q, factor, power, temp_c):
    """Estimate, not a periodic noise analysis: Leeson's form without flicker,
    L(df) = F k T / (2 P) (1 + (f0 / (2 Q df))^2), P the power in Rm, in dBc/Hz."""
    kelvin = float(temp_c) + 273.15
    ratio = _positive("f0", f0) / (2 * _positive("Q", q) * _positive("offset", offset))
    value = _positive("noise factor", factor) * K_BOLTZMANN * kelvin / \
        (2 * _positive("power", power)) * (1 + ratio ** 2)
    return float(10 * np.log10(value))
