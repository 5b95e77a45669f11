# ----------------------------------------------------------------------------
# tests/test_model_bench.py  helpers of benches/model.py on known inputs
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def test_first_harmonic_of_a_sine_with_harmonic():
    t = np.arange(0, 2e-6, 0.5e-9)
    v = 0.7 + 0.5 * np.cos(2 * np.pi * 16.001e6 * t + 0.3) + 0.1 * np.cos(2 * np.pi * 32.002e6 * t)
    amplitude, freq = bench.first_harmonic(t, v, 0.5e-6, 1.5e-6)
    assert amplitude == pytest.approx(0.5, rel=2e-3)
    assert freq == pytest.approx(16.001e6, rel=1e-5)


def test_first_harmonic_needs_an_oscillation():
    t = np.arange(0, 1e-6, 0.5e-9)
    with pytest.raises(bench.model.ModelError):
        bench.first_harmonic(t, 0.7 + 0 * t, 0, 1e-6)


def test_settled_exponential_by_hand():
    # a(t) = 0.6 - 0.1 exp(-t / 7 us), sampled at 14, 16 and 18 us: the limit is 0.6
    a = [0.6 - 0.1 * np.exp(-t / 7) for t in (14, 16, 18)]
    assert bench.settled(*a) == pytest.approx(0.6, rel=1e-12)
    with pytest.raises(bench.model.ModelError):
        bench.settled(0.5, 0.6, 0.75)  # growing, not settling


NETLIST = """\
.subckt kobrel_amp VDD VSS XI XO IBAMP EN BIASOK
XRF XI mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=75
XRF2 mid XO VSS sky130_fd_pr__res_xhigh_po_0p35
+ l=75
XM1 XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
.ends
.subckt kobrel_bias VDD VSS EN IBAMP IBDET IBCMP BIASOK
XRB VR VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
.ends
"""


def test_poly_resistors_named_as_the_top_level_sees_them():
    network = ("Xbias vdd 0 vdd ibamp ibdet ibcmp biasok kobrel_bias\n"
               "Xamp vdd 0 xi xo ibamp vdd biasok kobrel_amp\n")
    found = bench.poly_resistors(NETLIST, network)
    assert found == [
        ("xbias.xrb", "xbias.vr", "0", "sky130_fd_pr__res_high_po_1p41 l=30"),
        ("xamp.xrf", "xi", "xamp.mid", "sky130_fd_pr__res_xhigh_po_0p35 l=75"),
        ("xamp.xrf2", "xamp.mid", "xo", "sky130_fd_pr__res_xhigh_po_0p35 l=75"),
    ]


def test_poly_resistors_wrong_port_count_fails():
    with pytest.raises(bench.model.ModelError):
        bench.poly_resistors(NETLIST, "Xamp vdd 0 xi xo kobrel_amp\n")
