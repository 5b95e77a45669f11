# ----------------------------------------------------------------------------
# tests/test_loopgain.py  return-ratio probe against hand-solved loops
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kobrel import loopgain, spice  # noqa: E402

CASES = ROOT / "tests" / "cases"

# Colpitts of "RF Oscillator Analysis and Design by the Loop Gain Method", eq. 17
C_ONE = 100e-12
C_TWO = 300e-12
L_TANK = 1e-6
R_LOAD = 1e3
G_CRIT = (C_ONE + C_TWO) / (C_ONE * R_LOAD)
COLPITTS_BAND = (11e6, 29e6)


def case(name):
    return (CASES / name).read_text()


def eq19(g):
    return 1 / (2 * np.pi * np.sqrt(L_TANK * C_ONE * (1 - 1 / (g * R_LOAD))))


def colpitts(g, folder, band=COLPITTS_BAND):
    values = f".param gamp={g} cone={C_ONE} ctwo={C_TWO} ltank={L_TANK} rload={R_LOAD}\n"
    done = loopgain.measure(values + case("colpitts_amplifier.spice"),
                            case("colpitts_feedback.spice"), folder, (10e6, 30e6),
                            rails=(-1.0, 1.0), points=201)
    return loopgain.analyse(loopgain.interpolate(done.freq, done.ya),
                            loopgain.interpolate(done.freq, done.yb), band, 18e6,
                            step_ppm=100)


def pierce(gm, folder, amplifier="pierce_amplifier.spice"):
    return loopgain.probe_crystal(f".param gamp={gm}\n" + case(amplifier),
                                  case("pierce_feedback.spice"), folder,
                                  loopgain.read_crystal())


# ---- Colpitts, eqs. 18 to 20 ----------------------------------------------------

def test_colpitts_critical_transconductance(tmp_path):
    figures = colpitts(G_CRIT, tmp_path)
    assert figures.loop_gain == pytest.approx(1.0, rel=0.01)
    assert figures.f0_hz == pytest.approx(eq19(G_CRIT), rel=0.01)
    assert figures.gm_ms == pytest.approx(G_CRIT * 1e3, rel=1e-6)


def test_colpitts_above_critical(tmp_path):
    # the unilateral stage makes eq. 7 at its own zero phase agree with the critical point
    figures = colpitts(10e-3, tmp_path)
    assert figures.loop_gain == pytest.approx(10e-3 / G_CRIT, rel=0.01)
    assert figures.f0_hz == pytest.approx(eq19(G_CRIT), rel=0.01)
    assert figures.t_eq7 == pytest.approx(10e-3 / G_CRIT, rel=0.01)
    assert figures.f_eq7_hz == pytest.approx(eq19(10e-3), rel=0.01)


def test_colpitts_band_without_root(tmp_path):
    with pytest.raises(loopgain.LoopGainError, match="no critical point"):
        colpitts(10e-3, tmp_path, band=(24e6, 29e6))


# ---- Pierce on the supported crystal --------------------------------------------

@pytest.mark.parametrize("gm, expected", [(1.40e-3, 3.00), (0.466e-3, 1.00), (2.80e-3, 6.0)])
def test_pierce_loop_gain(tmp_path, gm, expected):
    figures = pierce(gm, tmp_path)
    assert figures.loop_gain == pytest.approx(expected, rel=0.01)
    assert abs(figures.f0_ppm) < 2
    assert figures.gm_ms == pytest.approx(gm * 1e3, rel=1e-6)


def test_pierce_critical_negative_resistance(tmp_path):
    # at gm_crit the circuit side cancels Rm exactly
    figures = pierce(0.466e-3, tmp_path)
    assert figures.rneg_over_rm == pytest.approx(figures.loop_gain, rel=0.001)


def test_eq7_at_its_own_zero_phase_fails(tmp_path):
    figures = pierce(1.40e-3, tmp_path)
    assert figures.t_eq7 == pytest.approx(5.64, rel=0.01)
    assert (figures.f_eq7_hz / 16e6 - 1) * 1e6 == pytest.approx(-38, abs=2)
    assert figures.t_eq7 > 1.8 * figures.loop_gain


def test_passive_coupling_is_not_scaled(tmp_path):
    # a gate-drain capacitance gives one figure whether (a) or (b) holds it
    crystal = loopgain.read_crystal()
    amplifier = ".param gamp=1.4m\n" + case("pierce_amplifier.spice")
    feedback = case("pierce_feedback.spice")
    coupling = "\nCgd xi xo 1p\n"
    inside = loopgain.probe_crystal(amplifier + coupling, feedback, tmp_path / "a", crystal)
    outside = loopgain.probe_crystal(amplifier, feedback + coupling, tmp_path / "b", crystal)
    assert inside.loop_gain == pytest.approx(outside.loop_gain, rel=1e-4)
    assert inside.loop_gain < 0.95 * pierce(1.40e-3, tmp_path / "c").loop_gain


def test_inverted_stage_has_no_critical_point(tmp_path):
    with pytest.raises(loopgain.LoopGainError, match="no critical point"):
        pierce(-1.40e-3, tmp_path)


# ---- Bad input ------------------------------------------------------------------

def test_broken_netlist(tmp_path):
    with pytest.raises(spice.SpiceError):
        pierce(1.40e-3, tmp_path, amplifier="broken_amplifier.spice")


def test_false_operating_point(tmp_path):
    # a port with no DC path but a bias current runs far past the rails
    amplifier = ".param gamp=1.4m\n" + case("pierce_amplifier.spice") + "Ibias 0 xo 1m\n"
    with pytest.raises(loopgain.LoopGainError, match="outside the rails"):
        loopgain.probe_crystal(amplifier, case("pierce_feedback.spice"), tmp_path,
                               loopgain.read_crystal())


def test_missing_crystal(tmp_path):
    with pytest.raises(loopgain.LoopGainError, match="missing crystal"):
        loopgain.read_crystal(tmp_path / "xtal16m.spice")


@pytest.mark.parametrize("old, new", [("xtal_lm     = 2.38773645893e-2", "xtal_lm = 23.88m"),
                                      ("xtal_cm     = 4.14537579675e-15", "xtal_cm = 4.2e-15"),
                                      (".param xtal_c0     = 3e-12", ""),
                                      ("xtal_rm     = 80", "xtal_rm     = nan")])
def test_garbled_crystal(tmp_path, old, new):
    text = loopgain.CRYSTAL.read_text()
    assert old in text
    path = tmp_path / "xtal16m.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(loopgain.LoopGainError):
        loopgain.read_crystal(path)


# ---- Command bench --------------------------------------------------------------

def bench(tmp_path, netlist):
    env = os.environ | {"SIGNOFF_HEADER": str(CASES / "loopgain_header.spice"),
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_SEED": ""}
    return subprocess.run([sys.executable, "benches/loopgain.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_bench_on_ideal_cells(tmp_path):
    done = bench(tmp_path, CASES / "loopgain_cells.spice")
    assert done.returncode == 0, done.stderr
    figures = spice.figures(done.stdout)
    assert set(figures) == {"loop_gain", "f0_hz", "f0_ppm", "gm_ms", "t_eq7", "rneg_over_rm"}
    assert figures["loop_gain"] == pytest.approx(3.00, rel=0.01)


@pytest.mark.parametrize("keep", [None, "kobrel_caps"])
def test_bench_without_cells(tmp_path, keep):
    # no netlist at all, or one that lacks the amplifier
    netlist = tmp_path / "cells.spice"
    if keep:
        text = case("loopgain_cells.spice")
        netlist.write_text(text[text.index(f".subckt {keep}"):])
    done = bench(tmp_path, netlist)
    assert done.returncode != 0
    assert "loopgain: error:" in done.stderr
    assert not spice.figures(done.stdout)


# ---- The bench's operating-point start ------------------------------------------

def loopgain_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("loopgain_bench", ROOT / "benches" / "loopgain.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def starts(text):
    """The bench's .nodeset values by node, and its .option words."""
    lines = loopgain_bench().strategy(text).splitlines()
    options = {word for line in lines if line.startswith(".option") for word in line.split()[1:]}
    values = {}
    for line in lines:
        if line.startswith(".nodeset"):
            # one node a line, so that benches/model.py can leave out the slicer's
            assert line.count("v(") == 1, line
            node, value = line.split("v(", 1)[1].split(")=")
            values[node] = value
    return values, options


def test_start_defines_every_node_on_the_drawn_xhigh_resistors():
    # every node of the amplifier's and slicer's res_xhigh_po segments but the ports,
    # which the bench reaches as xi and xo, and the bias's self-biased gates
    text = case("drawn_cells_extracted.spice")
    values, options = starts(text)
    assert {"itl1=500", "nodedamping"} <= options
    lines = spice.logical_lines(text)
    for instance, cell in (("xamp", "kobrel_amp"), ("xslicer", "kobrel_slicer")):
        first, end, ports = spice.subckt_span(lines, cell)
        on_xhigh = {node.lower() for line in lines[first + 1:end] if "res_xhigh_po" in line
                    for node in line.split()[1:3]}
        assert on_xhigh - set(ports), cell
        for node in on_xhigh - set(ports):
            assert values.get(f"{instance}.{node}") == "{vdd/2}", node
    for node in ("xi", "xo", "xbias.vn", "xbias.vp"):
        assert values[node] == "{vdd/2}"
    # the squaring stage starts where power-down leaves it
    assert values["xslicer.second"] == "0"
    assert values["xslicer.third"] == "{vdd}"
    assert len(values) == 2 + 2 + 2 + 5 + 4 + 2


def test_start_on_ideal_cells_sets_the_ports_only():
    values, options = starts(case("loopgain_cells.spice"))
    assert set(values) == {"xi", "xo"}
    assert "nodedamping" in options
