#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benches/model_wakeup.py  the model's start-up against the recorded wake-up run
# ----------------------------------------------------------------------------
"""The model's envelope from the wake-up run's own start, against that run.

For each corner: the model's inputs from a run of the model bench at that corner
(model_inputs.npz in its run folder, e.g. build/model_wakeup/tt/spec/model/tt),
and the transistor run of `make wakeup` (build/wakeup/CORNER/wakeup.txt). The
model starts at the XI amplitude that the transistor run has 4 to 5 us after EN,
at 4.5 us, and grows at sigma(A); DET rises where the model's envelope reaches the
detector threshold that the model bench simulated, and RDY 1,024 + 4 CLKR cycles
later. Writes a Markdown record and a PNG of both envelopes.

  python3 benches/model_wakeup.py --out docs/model_wakeup.md \
      --plot docs/model_wakeup.png tt=RUNDIR slow=RUNDIR
"""

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kobrel import clock, drive, loopgain, model, spice  # noqa: E402

PERIOD = 62.5e-9
START = (4e-6, 5e-6)  # s after EN: the wake-up record's start window
WINDOW = 0.5e-6  # s: the transistor envelope, half the swing in each window


def fail(message):
    print(f"model_wakeup: error: {message}", file=sys.stderr)
    sys.exit(1)


def model_side(folder, crystal):
    """The model's loop and detector threshold from a model bench's run folder."""
    path = Path(folder) / "model_inputs.npz"
    if not path.is_file():
        raise model.ModelError(f"missing {path}: run the model bench at that corner first")
    found = np.load(path)
    current = model.characteristic(found["vg"], found["vd"], found["sink"],
                                   float(found["vg_op"]), float(found["vd_op"]))
    at = model.loop(model.lumped(found["y_low"], float(found["f_low"])), crystal,
                    float(found["c1"]), float(found["c2"]), float(found["c0"]), current)
    steady = model.steady_amplitude(at.k_of, at.k_crit, 1e-3, 1.5)
    return at, float(found["v_threshold"]), steady, float(found["vdd"])


def transistor_side(path, vdd):
    """EN time, the XI envelope (t, A) after EN, DET's and RDY's first rises after EN."""
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"missing {path}: run make wakeup first")
    t, clk, rdy, en, xi, det = spice.read_wrdata(path, 5)
    en_up, _ = clock.edges(t, en, vdd / 2)
    det_up, _ = clock.edges(t, det, vdd / 2)
    rdy_up, _ = clock.edges(t, rdy, vdd / 2)
    if len(en_up) != 1 or not len(det_up) or not len(rdy_up):
        raise model.ModelError(f"{path}: EN, DET or RDY does not rise as a wake-up's does")
    on = en_up[0]
    starts = np.arange(on + START[0], t[-1] - WINDOW, WINDOW)
    envelope = np.array([drive.amplitude(t, xi, s, s + WINDOW) for s in starts])
    return on, starts + WINDOW / 2 - on, envelope, det_up[0] - on, rdy_up[0] - on


def compare(corner, folder, record, crystal):
    at, threshold, steady, vdd = model_side(folder, crystal)
    on, t_tran, a_tran, det_tran, rdy_tran = transistor_side(record, vdd)
    a_start = float(np.interp(np.mean(START), t_tran, a_tran))
    a_det_tran = float(np.interp(det_tran, t_tran, a_tran))
    t_curve, a_curve = model.envelope_curve(at.sigma_of, a_start, 0.97 * steady)
    t_curve = t_curve + np.mean(START)
    det_model = float(np.interp(threshold, a_curve, t_curve))
    cycles = (model.QUALIFY_CYCLES + model.SYNC_CYCLES) / at.f0
    return {
        "corner": corner, "vdd": vdd,
        "a_start_mv": a_start * 1e3, "threshold_mv": threshold * 1e3,
        "a_det_tran_mv": a_det_tran * 1e3,
        "det_model_us": det_model * 1e6, "det_tran_us": det_tran * 1e6,
        "det_model_at_tran_level_us": float(np.interp(a_det_tran, a_curve, t_curve)) * 1e6,
        "rdy_model_us": (det_model + cycles) * 1e6, "rdy_tran_us": rdy_tran * 1e6,
        "sigma_per_ms": at.sigma_of(a_start) * 1e-3,
        "curve": (t_curve, a_curve), "tran": (t_tran, a_tran), "det": (det_model, det_tran),
    }


ROWS = [
    ("supply (V)", "vdd", "{:.2f}"),
    ("XI at the start, 4 to 5 us after EN (mV peak)", "a_start_mv", "{:.1f}"),
    ("growth rate at the start, model (1/ms)", "sigma_per_ms", "{:.2f}"),
    ("detector threshold, model bench (mV peak)", "threshold_mv", "{:.1f}"),
    ("XI when DET rises, transistors (mV peak)", "a_det_tran_mv", "{:.1f}"),
    ("DET rises, model (us after EN)", "det_model_us", "{:.1f}"),
    ("DET rises, transistors (us after EN)", "det_tran_us", "{:.1f}"),
    ("model reaches the transistors' XI at DET (us after EN)", "det_model_at_tran_level_us",
     "{:.1f}"),
    ("RDY rises, model (us after EN)", "rdy_model_us", "{:.1f}"),
    ("RDY rises, transistors (us after EN)", "rdy_tran_us", "{:.1f}"),
]


def write(path, results, runs, command):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    lines = [
        "# The model's start-up against the wake-up run",
        "",
        f"Written by benches/model_wakeup.py (`{command}`), run of "
        f"{datetime.date.today().isoformat()} at commit {commit}. The model's inputs come "
        "from the model bench at each corner (" + ", ".join(runs) + "), on the netlists that "
        "signoff/kobrel.toml simulates (amplifier, bias and slicer extracted); the transistor "
        "run is the record of `make wakeup` (docs/wakeup.md), on the blocks' schematics. "
        "The model starts at the transistor run's own XI amplitude 4.5 us after EN and grows "
        "at sigma(A) of the describing function; the transistor envelope is half XI's swing "
        "in 0.5 us windows.",
        "",
        "| figure | " + " | ".join(r["corner"] for r in results) + " |",
        "|---|" + "---|" * len(results),
    ]
    for label, key, form in ROWS:
        lines.append(f"| {label} | " + " | ".join(form.format(r[key]) for r in results) + " |")
    lines += ["", "The model's DET time differs from the transistors' by "
              + ", ".join(f"{(r['det_model_us'] / r['det_tran_us'] - 1) * 100:+.1f} % at "
                          f"{r['corner']}" for r in results)
              + "; at the transistors' own XI level at DET by "
              + ", ".join(f"{(r['det_model_at_tran_level_us'] / r['det_tran_us'] - 1) * 100:+.1f}"
                          f" % at {r['corner']}" for r in results) + ".", ""]
    Path(path).write_text("\n".join(lines))


def plot(path, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for r, colour in zip(results, ("tab:blue", "tab:red", "tab:green")):
        t, a = r["tran"]
        ax.plot(t * 1e6, a * 1e3, color=colour, lw=1.2, label=f"{r['corner']} transistors")
        t, a = r["curve"]
        ax.plot(t * 1e6, a * 1e3, color=colour, lw=1.2, ls="--", label=f"{r['corner']} model")
        ax.axhline(r["threshold_mv"], color=colour, lw=0.6, ls=":")
    ax.set_xlabel("time after EN (us)")
    ax.set_ylabel("XI amplitude (mV peak)")
    ax.set_yscale("log")
    ax.set_title("Start-up envelope: model against the wake-up run")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("runs", nargs="+", help="CORNER=model bench run folder")
    args = parser.parse_args()
    try:
        crystal = loopgain.read_crystal()
        results = []
        for item in args.runs:
            corner, _, folder = item.partition("=")
            if not folder:
                raise model.ModelError(f"'{item}' is not CORNER=FOLDER")
            spice.corner(corner)
            results.append(compare(corner, folder, ROOT / "build" / "wakeup" / corner /
                                   "wakeup.txt", crystal))
    except (model.ModelError, loopgain.LoopGainError, spice.SpiceError, ValueError) as error:
        fail(str(error))
    command = "python3 benches/model_wakeup.py " + " ".join(sys.argv[1:])
    write(args.out, results, [r.partition("=")[2] for r in args.runs], command)
    plot(args.plot, results)
    for r in results:
        print(f"{r['corner']}: DET model {r['det_model_us']:.1f} us, transistors "
              f"{r['det_tran_us']:.1f} us; RDY model {r['rdy_model_us']:.1f} us, transistors "
              f"{r['rdy_tran_us']:.1f} us")


if __name__ == "__main__":
    main()
