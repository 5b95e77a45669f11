# ----------------------------------------------------------------------------
# kobrel/loopgain.py  y-parameter return-ratio probe of the oscillator
# ----------------------------------------------------------------------------
"""Critical-point loop gain of a shunt-shunt oscillator, after "RF Oscillator
Analysis and Design by the Loop Gain Method" (eqs. 7 and 11).

Network (a) is the amplifier and network (b) the feedback network, joined at
port 1 (XI to ground) and port 2 (XO to ground). The active transadmittance of
(a), y21a - y12a, is scaled by k until det(Ya + Yb) = 0 at a real frequency,
where the loop gain of eq. 7 is 1 at zero phase. Then gm_crit = k gm and the
loop gain is 1/k. The crystal enters (b) in closed form.
"""

import re
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from kobrel import spice

CRYSTAL = spice.ROOT / "benches" / "xtal16m.spice"
STEP_PPM = 0.1
MARGIN_PPM = 1000.0
POINTS = 41
HOLD_VOLTS = 1e-3
HOLD_AMPS = 1e-7


class LoopGainError(RuntimeError):
    pass


# ---- Crystal ------------------------------------------------------------------

@dataclass(frozen=True)
class Crystal:
    fl: float
    cl: float
    q: float
    rm: float
    c0: float
    fs: float
    cm: float
    lm: float
    cstray: float

    @property
    def fp(self):
        return self.fs * np.sqrt(1 + self.cm / self.c0)


def read_crystal(path=CRYSTAL):
    """The crystal's .param lines (xtal_NAME), checked against each other."""
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"missing crystal model {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.match(r"\s*\.param\s+xtal_(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise LoopGainError(f"{path}:{number}: '{match.group(2)}' is not a number "
                                    "(write plain numbers, no units)") from None
    names = [item.name for item in fields(Crystal)]
    missing = [name for name in names if name not in values]
    if missing:
        raise LoopGainError(f"{path}: no .param xtal_{', xtal_'.join(missing)}")
    if not all(np.isfinite(values[name]) and values[name] > 0 for name in names):
        raise LoopGainError(f"{path}: every crystal parameter must be a positive number")
    crystal = Crystal(**{name: values[name] for name in names})

    # the derived values must follow from the datasheet ones
    fs = 1 / (2 * np.pi * np.sqrt(crystal.lm * crystal.cm))
    q = 1 / (2 * np.pi * crystal.fs * crystal.cm * crystal.rm)
    fl = crystal.fs * np.sqrt(1 + crystal.cm / (crystal.c0 + crystal.cl))
    for name, have, want in (("fs", crystal.fs, fs), ("q", crystal.q, q), ("fl", crystal.fl, fl)):
        if abs(have / want - 1) > 1e-8:
            raise LoopGainError(f"{path}: xtal_{name} = {have:.12g} disagrees with the other "
                                f"parameters ({want:.12g})")
    return crystal


def crystal_admittance(crystal, freq):
    """Y of the Butterworth-Van Dyke model: motional arm and C0."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    arm = crystal.rm + 1j * omega * crystal.lm + 1 / (1j * omega * crystal.cm)
    return 1 / arm + 1j * omega * crystal.c0


def span(admittance):
    """Two-port matrix of an admittance connected from port 1 to port 2."""
    y = np.asarray(admittance, dtype=complex)
    return np.stack([np.stack([y, -y], -1), np.stack([-y, y], -1)], -2)


# ---- Two-port algebra ---------------------------------------------------------

def loop_gain_t(y):
    """Eq. 7: T = y12T y21T / (y11T y22T) of the total matrix."""
    return y[..., 0, 1] * y[..., 1, 0] / (y[..., 0, 0] * y[..., 1, 1])


def det_terms(ya, yb):
    """A and B of det(Ya(k) + Yb) = A + k B, where y21a(k) = y12a + k (y21a - y12a)."""
    total = ya + yb
    a = total[..., 0, 0] * total[..., 1, 1] - total[..., 0, 1] * (ya[..., 0, 1] + yb[..., 1, 0])
    b = -total[..., 0, 1] * (ya[..., 1, 0] - ya[..., 0, 1])
    return a, b


def floating_impedance(y):
    """Impedance between the two port nodes of a two-port matrix."""
    u = np.array([1.0, -1.0])
    return u @ np.linalg.solve(y, u)


def interpolate(freq, y):
    """Callable f -> (n, 2, 2) from sampled matrices, by cubic splines."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 4 or np.any(np.diff(freq) <= 0):
        raise LoopGainError("y-parameters need at least 4 rising frequencies")
    real = CubicSpline(freq, np.real(y), axis=0)
    imag = CubicSpline(freq, np.imag(y), axis=0)
    low, high = freq[0], freq[-1]

    def at(f):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        if f.min() < low * (1 - 1e-12) or f.max() > high * (1 + 1e-12):
            raise LoopGainError(f"{f.min():.9g} to {f.max():.9g} Hz lies outside the "
                                f"simulated {low:.9g} to {high:.9g} Hz")
        return real(f) + 1j * imag(f)

    return at


def roots(function, low, high, step_ppm=STEP_PPM):
    """Every zero of a continuous vectorised function, bracketed on a ppm grid."""
    count = max(int(np.ceil((high / low - 1) * 1e6 / step_ppm)), 2)
    grid = np.linspace(low, high, count + 1)
    values = function(grid)
    found = [f for f, v in zip(grid, values) if v == 0]
    for index in np.nonzero(values[:-1] * values[1:] < 0)[0]:
        root = brentq(lambda f: function(f)[0], grid[index], grid[index + 1],
                      xtol=1e-12 * grid[index], rtol=1e-15)
        # a jump in sign that is not a zero
        if abs(function(root)[0]) < 1e-6:
            found.append(root)
    return sorted(found)


# ---- Figures ------------------------------------------------------------------

@dataclass
class Figures:
    loop_gain: float
    f0_hz: float
    f0_ppm: float
    gm_ms: float
    t_eq7: float
    f_eq7_hz: float
    rneg_over_rm: float = None
    warnings: list = field(default_factory=list)

    def lines(self):
        rows = [("loop_gain", f"{self.loop_gain:.6g}"), ("f0_hz", f"{self.f0_hz:.10g}"),
                ("f0_ppm", f"{self.f0_ppm:.4f}"), ("gm_ms", f"{self.gm_ms:.6g}"),
                ("t_eq7", f"{self.t_eq7:.6g}")]
        if self.rneg_over_rm is not None:
            rows.append(("rneg_over_rm", f"{self.rneg_over_rm:.6g}"))
        return [f"{name} = {value}" for name, value in rows]


def analyse(ya, yb, band, target, window=None, crystal=None, reference=None,
            step_ppm=STEP_PPM):
    """Figures of the loop.

    ya, yb: callables f -> (n, 2, 2) admittance matrices; yb holds the feedback
    network without the crystal, which is added here when given. band: the
    critical-point search (low, high) in Hz; window: the eq. 7 search (default
    band); target: the frequency whose branch is wanted, the nearest root;
    reference: the frequency of f0_ppm (default target); step_ppm: the
    bracketing grid, fine enough to split neighbouring roots.
    """
    window = band if window is None else window
    reference = target if reference is None else reference

    def feedback(f):
        y = yb(f)
        return y if crystal is None else y + span(crystal_admittance(crystal, f))

    def critical_phase(f):
        a, b = det_terms(ya(f), feedback(f))
        return np.imag(a * np.conj(b)) / (np.abs(a) * np.abs(b))

    def scale(f):
        a, b = det_terms(ya(f), feedback(f))
        return -np.real(a / b)[0]

    # critical point: A/B real and negative, k > 0
    found = [(f, scale(f)) for f in roots(critical_phase, *band, step_ppm)]
    found = [(f, k) for f, k in found if np.isfinite(k) and k > 0]
    if not found:
        raise LoopGainError(f"no critical point between {band[0]:.9g} and {band[1]:.9g} Hz: "
                            "the active transadmittance can't make det(Ya + Yb) vanish there")
    f0, k = min(found, key=lambda root: abs(root[0] - target))

    # eq. 7 read at its own zero phase
    def t_phase(f):
        t = loop_gain_t(ya(f) + feedback(f))
        return np.imag(t) / np.abs(t)

    zero = [(f, np.real(loop_gain_t(ya(f) + feedback(f)))[0])
            for f in roots(t_phase, *window, step_ppm)]
    zero = [(f, t) for f, t in zero if t > 0]
    if not zero:
        raise LoopGainError(f"T of eq. 7 has no zero-phase point between {window[0]:.9g} and "
                            f"{window[1]:.9g} Hz")
    f_eq7, t_eq7 = min(zero, key=lambda root: abs(root[0] - target))

    active = ya(f0)[0]
    gm = abs(active[1, 0] - active[0, 1])
    rneg = None
    if crystal is not None:
        # circuit side of the motional arm: C0 and strays included, k = 1
        # Signed, so a positive resistance there reads below zero.
        omega = 2 * np.pi * f0
        circuit = active + yb(f0)[0] + span(1j * omega * crystal.c0)
        rneg = -np.real(floating_impedance(circuit)) / crystal.rm

    return Figures(loop_gain=1 / k, f0_hz=f0, f0_ppm=(f0 / reference - 1) * 1e6,
                   gm_ms=gm * 1e3, t_eq7=t_eq7, f_eq7_hz=f_eq7, rneg_over_rm=rneg)


def crystal_band(crystal, margin_ppm=MARGIN_PPM):
    """Simulated band: fs to fp with a margin each side."""
    return crystal.fs * (1 - margin_ppm * 1e-6), crystal.fp * (1 + margin_ppm * 1e-6)


def load_resonance(ya, yb, crystal):
    """Where the crystal resonates with the capacitance of the circuit side (k = 1)."""
    omega = 2 * np.pi * crystal.fl
    circuit = ya(crystal.fl)[0] + yb(crystal.fl)[0]
    load = -1 / (omega * np.imag(floating_impedance(circuit)))
    if not np.isfinite(load) or load <= 0:
        return crystal.fl
    return crystal.fs * np.sqrt(1 + crystal.cm / (crystal.c0 + load))


def analyse_crystal(ya, yb, crystal):
    """Figures of a Pierce loop on the crystal: critical point between fs and fp."""
    low, high = crystal_band(crystal)
    window = (low * (1 + 1e-6), high * (1 - 1e-6))
    band = (crystal.fs * (1 + 1e-9), crystal.fp * (1 - 1e-9))
    target = load_resonance(ya, yb, crystal)
    return analyse(ya, yb, band, target, window=window, crystal=crystal, reference=crystal.fl)


# ---- ngspice ------------------------------------------------------------------

DECK = """\
* loop-gain probe: y-parameters of networks (a) and (b)
{includes}
* network (a)
{network_a}

* network (b)
.subckt kobrel_probe_feedback xi xo
{network_b}
.ends kobrel_probe_feedback
Xprobe_feedback probe_bxi probe_bxo kobrel_probe_feedback

* port sources, open for the operating point
Rprobe_a1 xi probe_a1 1e12
Vprobe_a1 probe_a1 0 dc 0 ac 1
Rprobe_a2 xo probe_a2 1e12
Vprobe_a2 probe_a2 0 dc 0 ac 0
Rprobe_b1 probe_bxi probe_b1 1e12
Vprobe_b1 probe_b1 0 dc 0 ac 1
Rprobe_b2 probe_bxo probe_b2 1e12
Vprobe_b2 probe_b2 0 dc 0 ac 0

.control
set num_threads=1
* Newton's default reltol of 1e-3 leaves up to 0.6 mV on a port, 0.1 to 0.6 uA
* in its hold source at the amplifier's 1 to 3 mS, against the hold check's
* 0.1 uA (design log rows 60 and 89)
option reltol=1e-4
op
echo probe-open-begin
print all
echo probe-open-end
let probe_port1 = v(xi)
let probe_port2 = v(xo)

* hold each port at its own operating point
alter Vprobe_a1 dc = probe_port1
alter Vprobe_a2 dc = probe_port2
alter Vprobe_b1 dc = probe_port1
alter Vprobe_b2 dc = probe_port2
alter Rprobe_a1 = 1e-3
alter Rprobe_a2 = 1e-3
alter Rprobe_b1 = 1e-3
alter Rprobe_b2 = 1e-3
op
echo probe-held-begin
print v(xi) v(xo) i(Vprobe_a1) i(Vprobe_a2)
echo probe-held-end

* port 1 driven, then port 2
ac lin {points} {low} {high}
wrdata probe_port1.txt {vectors}
alter Vprobe_a1 acmag = 0
alter Vprobe_b1 acmag = 0
alter Vprobe_a2 acmag = 1
alter Vprobe_b2 acmag = 1
ac lin {points} {low} {high}
wrdata probe_port2.txt {vectors}
.endc
.end
"""
VECTORS = ("v(xi)", "v(xo)", "i(Vprobe_a1)", "i(Vprobe_a2)",
           "v(probe_bxi)", "v(probe_bxo)", "i(Vprobe_b1)", "i(Vprobe_b2)")
VALUE = re.compile(rf"^\s*(\S+)\s*=\s*({spice.NUMBER})\s*$")


@dataclass
class Measurement:
    freq: np.ndarray
    ya: np.ndarray
    yb: np.ndarray
    ports: tuple
    warnings: list


def _section(log, name):
    match = re.search(rf"^probe-{name}-begin\s*$(.*?)^probe-{name}-end\s*$", log, re.M | re.S)
    if not match:
        raise LoopGainError(f"the probe's run printed no {name} operating point")
    values = {}
    for line in match.group(1).splitlines():
        found = VALUE.match(line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    return values


def _sweep(path, points):
    if not path.is_file():
        raise LoopGainError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (points, 3 * len(VECTORS)):
        raise LoopGainError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected "
                            f"{points} of {3 * len(VECTORS)}")
    columns = [data[:, 3 * n + 1] + 1j * data[:, 3 * n + 2] for n in range(len(VECTORS))]
    return data[:, 0], columns


def _matrices(first, second, offset):
    """Y = I V^-1 from two drives; I flows into the network, against the source's branch."""
    volts = np.stack([np.stack([first[offset], second[offset]], -1),
                      np.stack([first[offset + 1], second[offset + 1]], -1)], -2)
    amps = -np.stack([np.stack([first[offset + 2], second[offset + 2]], -1),
                      np.stack([first[offset + 3], second[offset + 3]], -1)], -2)
    return amps @ np.linalg.inv(volts)


def measure(network_a, network_b, folder, band, includes=(), rails=(0.0, 1.8), points=POINTS):
    """Ya and Yb at the ports from one ngspice run, each port held at its operating point.

    network_a: SPICE lines with port nodes xi and xo (ground 0) and its own supplies;
    network_b: SPICE lines of the passive feedback network on xi and xo.
    """
    folder = Path(folder)
    low, high = band
    deck = DECK.format(includes="\n".join(f".include {Path(p)}" for p in includes),
                       network_a=network_a.strip(), network_b=network_b.strip(), points=points,
                       low=f"{low:.12g}", high=f"{high:.12g}", vectors=" ".join(VECTORS))
    for name in ("probe_port1.txt", "probe_port2.txt"):
        (folder / name).unlink(missing_ok=True)
    log = spice.run(deck, folder, name="probe")
    warnings = []

    # operating point with the ports open
    opened = _section(log, "open")
    ports = (opened.get("xi"), opened.get("xo"))
    if None in ports:
        raise LoopGainError("the operating point has no node xi or xo")
    for name, volts in zip(("xi", "xo"), ports):
        if not rails[0] - 1e-3 <= volts <= rails[1] + 1e-3:
            raise LoopGainError(f"port {name} sits at {volts:.6g} V, outside the rails "
                                f"{rails[0]:g} to {rails[1]:g} V: a false operating point")
    nodes = {name: volts for name, volts in opened.items() if "#" not in name and name != "all"}
    worst = max(nodes, key=lambda name: abs(nodes[name]), default=None)
    if worst is not None and abs(nodes[worst]) > max(map(abs, rails)) + 0.5:
        warnings.append(f"node {worst} sits at {nodes[worst]:.4g} V at the operating point")
    if "Transient op" in log:
        warnings.append("the operating point converged only by ngspice's transient fallback")
    # the Newton iteration did not converge from its start in some analysis: on drawn
    # res_xhigh_po segments this fallback has ended on false solutions (design log)
    if re.search(r"Starting (dynamic gmin|true gmin|source) stepping", log):
        warnings.append("an operating point converged only by ngspice's gmin or source stepping")

    # the sources must hold the ports without moving the bias
    held = _section(log, "held")
    for name, volts, branch in (("xi", ports[0], "i(vprobe_a1)"), ("xo", ports[1], "i(vprobe_a2)")):
        moved = abs(held.get(f"v({name})", np.inf) - volts)
        amps = abs(held.get(branch, np.inf))
        if moved > HOLD_VOLTS or amps > HOLD_AMPS:
            raise LoopGainError(f"holding port {name} at {volts:.6g} V moved the operating point "
                                f"({moved:.3g} V, {amps:.3g} A in the port)")

    freq, first = _sweep(folder / "probe_port1.txt", points)
    check, second = _sweep(folder / "probe_port2.txt", points)
    if not np.allclose(freq, check, rtol=1e-12):
        raise LoopGainError("the two sweeps have different frequencies")
    return Measurement(freq, _matrices(first, second, 0), _matrices(first, second, 4), ports,
                       warnings)


def probe_crystal(network_a, network_b, folder, crystal, includes=(), rails=(0.0, 1.8),
                  points=POINTS):
    """Figures of a Pierce loop: network (a) on transistors, network (b) passives plus crystal."""
    done = measure(network_a, network_b, folder, crystal_band(crystal), includes, rails, points)
    figures = analyse_crystal(interpolate(done.freq, done.ya), interpolate(done.freq, done.yb),
                              crystal)
    figures.warnings = done.warnings
    return figures
