"""Comparator bench netlist handling."""

import pytest

from altasar import ngspice
from altasar.comparator_bench import latch_prefix

SCHEMATIC = """.subckt comparator vdd vss inp inn clk outp outn
xpreamp vdd vss inp inn amp_p amp_n preamp
xlatch vdd vss amp_p amp_n clk outp outn latch
.ends comparator
"""

EXTRACTED = """* comparator, extracted by Magic
.subckt comparator vdd vss inp inn clk outp outn
X0 xlatch_on xlatch_op vdd vdd sg13_lv_pmos w=2u l=0.13u
C1 xlatch_on vss 1.2f
.ends
"""


def test_schematic_latch_is_an_instance():
    print("schematic comparator")
    assert latch_prefix(SCHEMATIC) == "xlatch."


def test_extracted_latch_nets_are_flat():
    print("extracted comparator")
    assert latch_prefix(EXTRACTED) == "xlatch_"


def test_other_subcircuits_are_not_read():
    print("latch instance outside the comparator")
    netlist = EXTRACTED.replace("X0 xlatch_on", "X0 other_on").replace("C1 xlatch_on", "C1 other_on")
    netlist += ".subckt top a b\nxlatch a b latch\n.ends\n"
    with pytest.raises(ngspice.SimulationError):
        latch_prefix(netlist)


def test_missing_comparator_fails():
    print("netlist without a comparator")
    with pytest.raises(ngspice.SimulationError):
        latch_prefix(".subckt preamp a b\n.ends\n")
