"""The device count of the modulator's blocks."""

import pytest

from ctdsm import devices

NETLIST = """
.subckt inverter A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad='int((nf+1)/2) * W/nf * 0.29'
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5
+ L=0.15
.ends
.subckt buffer A Y VDD VSS
* a node named like a cell is still a node
X1 A inverter VDD VSS inverter
X2 inverter Y VDD VSS inverter
XC Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=3
R1 Y VSS 1k
.ends
.subckt dsm A Y VDD VSS
XB A Y VDD VSS buffer
XR A Y VSS sky130_fd_pr__res_high_po_0p35 L=10
.ends
.subckt inverter A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends
"""


def test_counts_each_kind_through_the_levels():
    cells = devices.subcircuits([NETLIST])
    assert devices.count("inverter", cells) == {"transistors": 2, "resistors": 0, "capacitors": 0}
    assert devices.count("buffer", cells) == {"transistors": 4, "resistors": 1, "capacitors": 1}
    rows = devices.blocks(cells)
    assert [(instance, cell) for instance, cell, _ in rows] == [("XB", "buffer"), ("XR", "sky130_fd_pr__res_high_po_0p35")]
    assert rows[1][2] == {"transistors": 0, "resistors": 1, "capacitors": 0}


def test_a_kit_device_in_the_top_cell_counts_as_itself():
    cells = devices.subcircuits([NETLIST])
    assert devices.count("dsm", cells) == {"transistors": 4, "resistors": 2, "capacitors": 1}


@pytest.mark.parametrize("broken", [
    ".subckt dsm A\nXU A missing_cell\n.ends\n",
    ".subckt dsm A\nQ1 A A A npn\n.ends\n",
    ".subckt dsm A\nXU A A sky130_fd_pr__diode_pw2nd\n.ends\n",
    ".subckt dsm A\nR1 A 0 1k\n",
    ".ends\n",
    "+ W=1\n",
])
def test_a_garbled_netlist_fails(broken):
    with pytest.raises(devices.NetlistError):
        devices.count("dsm", devices.subcircuits([broken]))
