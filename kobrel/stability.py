# ----------------------------------------------------------------------------
# kobrel/stability.py  double-injection return ratio and phase margin
# ----------------------------------------------------------------------------
"""Return ratio of a feedback loop broken at the gates that it drives.

A zero-volt source in series with the gates (side b) and the net that feeds
them (side a) keeps the DC path and the loading of both sides. Two AC runs
inject a voltage in that source, then a current into side a; Middlebrook's
double injection combines them into the loop's return ratio T, with the
sign taken so that the closed loop divides by 1 + T: a negative-feedback
loop reads T > 0 at DC, a positive-feedback one T < 0.
"""

from pathlib import Path

import numpy as np

from kobrel import spice


class StabilityError(RuntimeError):
    pass


# ---- Netlist ------------------------------------------------------------------

def break_gates(netlist, cell, net, probe, drain=None):
    """Netlist with the gates of cell's MOS on net moved to a new port probe.

    Every MOS instance (X line of an nfet or pfet model) of subcircuit cell
    whose gate is net, and whose drain or source is drain when that is given
    (an extracted netlist may name either diffusion first), gets its gate on
    probe. probe, and net when it is internal, are added to the ports.
    Returns the new netlist and the ports added, in order.
    """
    lines = spice.logical_lines(netlist)
    try:
        first, end, ports = spice.subckt_span(lines, cell)
    except spice.SpiceError as err:
        raise StabilityError(str(err)) from None
    header = lines[first].split()
    if probe.lower() in ports:
        raise StabilityError(f"{cell} already has a port {probe}")
    moved = 0
    for n in range(first + 1, end):
        fields = lines[n].split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        model = fields[5].lower()
        if "nfet" not in model and "pfet" not in model:
            continue
        if fields[2].lower() != net.lower():
            continue
        if drain is not None and drain.lower() not in (fields[1].lower(), fields[3].lower()):
            continue
        fields[2] = probe
        lines[n] = " ".join(fields)
        moved += 1
    if moved == 0:
        where = f" and drain or source on {drain}" if drain else ""
        raise StabilityError(f"no MOS of {cell} has its gate on {net}{where}")

    added = ([] if net.lower() in ports else [net]) + [probe]
    lines[first] = " ".join(header[:2] + header[2:] + added)
    return "\n".join(lines) + "\n", added


# ---- Return ratio -------------------------------------------------------------

def return_ratio(voltage_run, current_run):
    """T from the two injections, each a tuple (v_a, v_b, i_probe) of arrays.

    The probe source has its + terminal on side b and - on side a, so that
    v_b = v_a + v_z; i_probe is ngspice's branch current of that source. The
    current source injects 1 A into side a in the second run.
    """
    v_a, v_b, _ = (np.asarray(x, dtype=complex) for x in voltage_run)
    _, _, i_probe = (np.asarray(x, dtype=complex) for x in current_run)
    if not (v_a.shape == v_b.shape == i_probe.shape) or v_a.ndim != 1 or v_a.size == 0:
        raise StabilityError("the two injections must hold equal 1-D sweeps")
    into_b = -i_probe
    into_a = 1 - into_b
    with np.errstate(divide="ignore", invalid="ignore"):
        t_voltage = -v_a / v_b
        t_current = into_a / into_b
        t = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
    if not np.all(np.isfinite(t)):
        raise StabilityError("the injections give no finite return ratio (open or shorted probe)")
    return t


# ---- Margins ------------------------------------------------------------------

def phase_margins(freq, t):
    """Every unity crossing of |T| as (frequency, phase margin in degrees).

    The margin is 180 degrees less the angle of T from the positive real
    axis, folded into 0 to 180: a crossing at -180 degrees has none. The
    crossing is interpolated in log |T| against log f.
    """
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or freq.shape != t.shape or freq.size < 2:
        raise StabilityError("frequency and return ratio must be 1-D sweeps of one length")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise StabilityError("frequencies must be positive and rising")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise StabilityError("return ratio holds zero, NaN or infinity")
    level = np.log(np.abs(t))
    found = []
    for n in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[n] / (level[n] - level[n + 1])
        f = np.exp(np.log(freq[n]) + share * (np.log(freq[n + 1]) - np.log(freq[n])))
        # the angle moves with the sample it lies between
        step = np.angle(t[n + 1] / t[n])
        angle = np.angle(t[n]) + share * step
        angle = (angle + np.pi) % (2 * np.pi) - np.pi
        found.append((float(f), float(180 - abs(np.degrees(angle)))))
    return found


def least_margin(freq, t, dc_sign=+1):
    """Least phase margin of a loop whose DC return ratio has sign dc_sign.

    A loop whose |T| never reaches 1 has no crossing, and its margin is 180.
    """
    t = np.asarray(t, dtype=complex)
    if np.sign(np.real(t[0])) != dc_sign:
        kind = "negative" if dc_sign > 0 else "positive"
        raise StabilityError(f"T at {freq[0]:.3g} Hz is {t[0]:.3g}: not a {kind}-feedback loop")
    margins = phase_margins(freq, t)
    if not margins:
        return None, 180.0
    return min(margins, key=lambda item: item[1])


# ---- ngspice ------------------------------------------------------------------

def read_sweep(path):
    """Frequency and the complex columns of an ngspice wrdata file of an AC run."""
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"missing simulation output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StabilityError(f"{path}: {error}") from None
    if data.shape[1] % 3 or data.shape[0] < 2:
        raise StabilityError(f"{path}: {data.shape[1]} columns of {data.shape[0]} rows is no "
                             "complex AC sweep")
    columns = [data[:, 3 * n + 1] + 1j * data[:, 3 * n + 2] for n in range(data.shape[1] // 3)]
    return data[:, 0], columns


def probe_lines(name, side_a, side_b):
    """Probe sources of one loop: voltage in series a to b, current into a."""
    return (f"Vprobe_{name} {side_b} {side_a} dc 0 ac 0\n"
            f"Iprobe_{name} 0 {side_a} dc 0 ac 0\n")


def sweep_commands(loops, segments):
    """Control lines: for each loop and segment, a voltage then a current injection.

    loops: {name: (side_a, side_b)}; segments: {label: ac arguments}. Files are
    NAME_LABEL_voltage.txt and NAME_LABEL_current.txt.
    """
    lines = []
    for name, (side_a, side_b) in loops.items():
        vectors = f"v({side_a}) v({side_b}) i(Vprobe_{name})"
        for label, arguments in segments.items():
            lines += [f"alter Vprobe_{name} acmag = 1", f"alter Iprobe_{name} acmag = 0",
                      f"ac {arguments}", f"wrdata {name}_{label}_voltage.txt {vectors}",
                      f"alter Vprobe_{name} acmag = 0", f"alter Iprobe_{name} acmag = 1",
                      f"ac {arguments}", f"wrdata {name}_{label}_current.txt {vectors}",
                      f"alter Iprobe_{name} acmag = 0"]
    return "\n".join(lines)


def loop_sweep(folder, name, label):
    """Frequency and T of one loop over one segment, from its two files."""
    freq, voltage = read_sweep(Path(folder) / f"{name}_{label}_voltage.txt")
    check, current = read_sweep(Path(folder) / f"{name}_{label}_current.txt")
    if len(voltage) != 3 or len(current) != 3:
        raise StabilityError(f"{name} {label}: expected v(a), v(b) and the probe current")
    if freq.shape != check.shape or not np.allclose(freq, check, rtol=1e-12):
        raise StabilityError(f"{name} {label}: the two injections have different frequencies")
    return freq, return_ratio(voltage, current)
