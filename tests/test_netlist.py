import pytest

from cuspa import netlist
from cuspa.residue import ReadoutError

CELLS = """* two cells
.subckt other A B
XCF1 A B sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
.ends other
.subckt integrator VDD VSS VCM IN VINT
+ INT_RST IBOTA
XCF1 IN VINT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
XCF2 VINT IN sky130_fd_pr__cap_mim_m3_1
+ w=20 l=20 mf=1 m=2
XCC1 comp VINT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
CWX IN VINT 3f
CWI IN VSS 20f m=1
XM1 IN VINT VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
.ends integrator
"""


def test_feedback_capacitors_are_found_with_their_multipliers():
    found = netlist.capacitors_between(CELLS, "integrator", "in", "vint", "xchannel.xintegrator")
    assert found == ["@c.xchannel.xintegrator.xcf1.c1[capacitance]", "2 * @c.xchannel.xintegrator.xcf2.c1[capacitance]",
                     "@c.xchannel.xintegrator.cwx[capacitance]"]


def test_missing_cell_fails():
    with pytest.raises(ReadoutError, match="no subcircuit"):
        netlist.capacitors_between(CELLS, "idac", "in", "vint", "xchannel.xidac")


def test_missing_port_fails():
    with pytest.raises(ReadoutError, match="no port"):
        netlist.capacitors_between(CELLS, "integrator", "in", "out", "xchannel.xintegrator")


def test_cell_without_feedback_capacitor_fails():
    with pytest.raises(ReadoutError, match="no capacitor"):
        netlist.capacitors_between(CELLS, "integrator", "vcm", "vint", "xchannel.xintegrator")


def test_unterminated_cell_fails():
    with pytest.raises(ReadoutError, match="no .ends"):
        netlist.capacitors_between(CELLS.replace(".ends integrator", ""), "integrator", "in", "vint", "x")
