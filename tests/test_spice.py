"""Resistor chains of an extracted netlist (kobrel.spice.resistor_chain)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kobrel import spice  # noqa: E402

NETLIST = """\
.subckt stage VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 IN a VSS sky130_fd_pr__res_xhigh_po_0p35 l=17
X2 b a VSS sky130_fd_pr__res_xhigh_po_0p35 l=17
X3 b OUT VSS sky130_fd_pr__res_xhigh_po_0p35 l=17
X4 src c VSS sky130_fd_pr__res_high_po_0p35 l=6
X5 c VSS VSS sky130_fd_pr__res_high_po_0p35
+ l=6
X6 OUT src VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Ca a VSS 1f
Cb b OUT 1f
.ends stage
"""


def test_chain_from_either_end():
    assert sorted(spice.resistor_chain(NETLIST, "stage", "IN")) == ["a", "b"]
    assert sorted(spice.resistor_chain(NETLIST, "stage", "OUT")) == ["a", "b"]


def test_other_chains_and_unsegmented_ends():
    assert spice.resistor_chain(NETLIST, "stage", "src") == ["c"]
    # a port ends a chain: VSS is never an inner node
    assert "VSS" not in spice.resistor_chain(NETLIST, "stage", "c")


def test_unknown_cell_raises():
    with pytest.raises(spice.SpiceError):
        spice.resistor_chain(NETLIST, "other", "IN")


def test_node_without_instances_has_no_chain():
    # an ideal cell of G sources and plain R lines has no X instance on its ports
    assert spice.resistor_chain(NETLIST, "stage", "nowhere") == []


def test_cell_words():
    words = spice.cell_words(NETLIST, "stage")
    assert {"in", "out", "a", "b", "src"} <= words
    with pytest.raises(spice.SpiceError):
        spice.cell_words(NETLIST, "other")


# ---- The drawn blocks as extracted (tests/cases/drawn_cells_extracted.spice) ----

EXTRACTED = (Path(__file__).resolve().parent / "cases" / "drawn_cells_extracted.spice").read_text()
# the slicer's feedback resistor XRfb: six folded 29.5 um segments from input to first
FOLDED = {"net_2_47_53_89", "net_3_22_22_31", "net_3_97_53_89", "net_4_72_22_31",
          "net_5_47_53_89"}


def test_folded_feedback_resistor_has_every_inner_node():
    # the extraction names each segment's ends in either order and puts parasitic
    # capacitors on the inner nodes; the chain runs through all five from either end
    assert set(spice.resistor_chain(EXTRACTED, "kobrel_slicer", "input")) == FOLDED
    assert set(spice.resistor_chain(EXTRACTED, "kobrel_slicer", "first")) == FOLDED


def test_amplifier_gate_resistor_has_every_inner_node():
    # XRF, five 30 um segments from XI to XO
    found = spice.resistor_chain(EXTRACTED, "kobrel_amp", "XI")
    assert len(found) == len(set(found)) == 4
    assert set(found) == set(spice.resistor_chain(EXTRACTED, "kobrel_amp", "XO"))


def test_segmented_degeneration_resistors_stop_at_their_ends():
    # XRhp (head2 to hyr) and XRhn (hys to VSS) are two segments each: one inner node
    assert spice.resistor_chain(EXTRACTED, "kobrel_slicer", "head2") == ["net_37_62_13_88"]
    assert spice.resistor_chain(EXTRACTED, "kobrel_slicer", "hys") == ["net_35_75_5_66"]
