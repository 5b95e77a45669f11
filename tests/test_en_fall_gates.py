# ----------------------------------------------------------------------------
# tests/test_en_fall_gates.py  RDY judging of benches/en_fall_gates.py
# ----------------------------------------------------------------------------
"""The en-fall record's checks on made-up waveforms: RDY from a flop on CLKR
rising passes whatever the phase of EN's fall; the old RDY, which fell at once
with EN, fails with the 1 ns pulse that `make en-fall-gates` found (design log
row 53); an RDY rise after EN was sampled low fails."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

SPEC = importlib.util.spec_from_file_location("en_fall_gates", ROOT / "benches" / "en_fall_gates.py")
en_fall_gates = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(en_fall_gates)

VDD = 1.5
PERIOD = 62.5e-9
EDGE = 0.1e-9  # rise and fall time of every made-up edge
T_Q = 1.0e-6 + 0.3e-9  # the qualifying CLKR edge
DELAY = 2.6e-9  # CLKR edge to RDY at the pin, as in the runs of 1f5ab5f
T = np.arange(0, 1.6e-6, 0.02e-9)


def pulses(highs):
    """A 0/VDD waveform that is high over each (start, stop), with EDGE-wide ramps."""
    wave = np.zeros_like(T)
    for start, stop in highs:
        up = np.clip((T - start) / EDGE, 0, 1)
        down = np.clip((T - stop) / EDGE, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def run(en_fall, rdy_highs, clken_rise=T_Q + 1e-9, ana_off=None):
    clkr_edges = T_Q + PERIOD * np.arange(-16, 9)
    clkr = pulses([(e, e + PERIOD / 2) for e in clkr_edges])
    en = pulses([(0.2e-6, en_fall)])
    ana = pulses([(0.21e-6, ana_off or en_fall + 200e-9)])
    clken = pulses([(clken_rise, en_fall + 150e-9)])
    stop = pulses([(en_fall + 160e-9, 1.59e-6)])
    clk = np.zeros_like(T)
    rdy = pulses(rdy_highs)
    return en_fall_gates.wave_figures(T, clk, rdy, en, clkr, ana, clken, stop, VDD)


def edge(n):
    """The CLKR rising edge n edges after the qualifying one."""
    return T_Q + n * PERIOD


@pytest.mark.parametrize("offset_ns", [-2.0, -0.3, 1.3, 2.3, 3.3, 16.0, 42.8])
def test_flop_rdy_passes_at_every_phase(offset_ns):
    fall = T_Q + offset_ns * 1e-9
    # EN is first sampled low on the first edge after its fall; RDY falls one edge later
    sample = 0 if offset_ns < 0 else 1
    found = run(fall, [(edge(0) + DELAY, edge(sample + 1) + DELAY)])
    assert en_fall_gates.problems(found) == []
    assert found["rdy_fall_edge"] == 2
    assert found["rdy_shortest_ns"] == pytest.approx(PERIOD * 1e9 * (sample + 1), abs=0.05)
    notes = en_fall_gates.notes(found, VDD)
    if fall < edge(0) + DELAY:
        assert any(note.startswith("RDY rose") for note in notes)


def test_old_rdy_pulse_fails():
    fall = T_Q + 2.3e-9
    found = run(fall, [(edge(0) + DELAY, fall + 1.3e-9)])
    wrong = " ".join(en_fall_gates.problems(found))
    assert "short RDY pulse" in wrong
    assert "not on the edge after the first EN-low sample" in wrong


def test_rise_after_the_sample_fails():
    # EN falls in the cycle before the edge before the qualifying one: sampled low at
    # edge -1, so an RDY rise on edge 0 comes after the synchroniser saw it
    fall = edge(-1) - 2e-9
    found = run(fall, [(edge(0) + DELAY, edge(1) + DELAY)])
    assert found["rdy_rise_after_sample"] == 1
    assert any("after the one that sampled EN low" in p for p in en_fall_gates.problems(found))


def test_rdy_off_an_edge_fails():
    fall = T_Q + 16e-9
    found = run(fall, [(edge(0) + DELAY, edge(1) + 20e-9)])
    assert found["rdy_off_edge"] == 1
    assert any("away from a CLKR rising edge" in p for p in en_fall_gates.problems(found))


def test_rdy_falling_at_the_clear_passes():
    # CLKR has stopped before the EN fall is sampled: RDY falls as ANAEN does
    fall = edge(8) + 30e-9
    ana_off = fall + 3e-6 if fall + 3e-6 < T[-1] else T[-1] - 50e-9
    found = run(fall, [(edge(0) + DELAY, ana_off + 1e-9)], ana_off=ana_off)
    assert found["rdy_fall_wrong"] == 0
    assert found["rdy_off_edge"] == 0
