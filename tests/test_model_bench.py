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


def test_step_time_constant_of_an_exponential():
    # v = 0.3 + 0.1 (1 - exp(-(t - 2 us) / 0.4 us)) after a step at 2 us: tau = 0.4 us
    t = np.arange(0, 6e-6, 1e-9)
    v = 0.3 + 0.1 * (1 - np.exp(-np.clip(t - 2e-6, 0, None) / 0.4e-6))
    assert bench.step_time_constant(t, v, 2e-6, 6e-6, 0.2e-6) == pytest.approx(0.4e-6, rel=2e-3)
    with pytest.raises(bench.model.ModelError):
        bench.step_time_constant(t, 0 * t + 0.3, 2e-6, 6e-6, 0.2e-6)  # no change


def test_cycle_mean_removes_the_carrier():
    t = np.arange(0, 2e-6, 1e-9)
    v = 0.6 + 0.2 * np.sin(2 * np.pi * 16e6 * t)
    mean = bench.cycle_mean(t, v, 1 / 16e6)
    assert mean[t > 0.1e-6] == pytest.approx(0.6, abs=2e-4)


def test_set_amplitude_where_half_the_bias_is_injected():
    # I_b = 10 uA: half of it, 5 uA, lies halfway between 4 and 6 uA, at 0.25 V
    law = bench.ForcedLaw(np.array([0.1, 0.2, 0.3, 0.4]), np.array([0, 4e-6, 6e-6, 9e-6]),
                          np.full(4, 10e-6), np.full(4, 0.6), 0.5e-6, 1.0, 0.0)
    assert bench.set_amplitude(law) == pytest.approx(0.25, rel=1e-12)
    law = law._replace(injected=np.array([0, 1e-6, 2e-6, 3e-6]))
    with pytest.raises(bench.model.ModelError):
        bench.set_amplitude(law)


def test_injected_current_not_below_the_rest():
    assert bench.injected_line(2e-6).split() == ["Iinjected", "vdd", "ibamp", "dc", "2e-06"]
    with pytest.raises(bench.model.ModelError):
        bench.injected_line(-1e-9)


def test_hold_voltage_between_the_sweep_points():
    volts = np.array([0.80, 0.82, 0.84, 0.86])
    amps = np.array([9e-6, 8e-6, 6e-6, 2e-6])
    assert bench.hold_voltage(volts, amps, 7e-6) == pytest.approx(0.83)


def test_hold_voltage_needs_one_falling_crossing():
    volts = np.array([0.80, 0.82, 0.84])
    with pytest.raises(bench.model.ModelError):
        bench.hold_voltage(volts, np.array([1e-6, 2e-6, 3e-6]), 1.5e-6)
    with pytest.raises(bench.model.ModelError):
        bench.hold_voltage(volts, np.array([9e-6, 8e-6, 7e-6]), 1e-6)


def test_regulator_through_an_ammeter():
    netlist = ".subckt kobrel_aac VDD VSS XI IBDET IBAMP EN\n.ends\n"
    network = ("Xamp vdd 0 xi xo ibamp vdd biasok kobrel_amp\n"
               "Xaac vdd 0 xi ibdet ibamp vdd kobrel_aac\n")
    lines, instance = bench.with_regulator_ammeter(netlist, network)
    assert instance == "xaac"
    assert "Xaac vdd 0 xi ibdet ib_aac vdd kobrel_aac" in lines
    assert "Vi_inj ib_aac ibamp 0" in lines
    with pytest.raises(bench.model.ModelError):
        bench.with_regulator_ammeter(netlist, "Xamp vdd 0 xi xo ibamp vdd biasok kobrel_amp\n")
