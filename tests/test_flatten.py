"""Flat netlists of hierarchical schematics."""

import pytest

from arkmatch import flatten
from arkmatch.flatten import FlattenError

NETLIST = """** a follower pair
.subckt top VDD VSS A B
XM0 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
X1 VDD VSS A MID fol wn=8 ln=3
X2 VDD VSS MID B fol wn=2
XD1 VSS B sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
.ends

.subckt fol VDD VSS IN OUT wn=1 ln=1 count=2
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=ln W=wn nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=count m=count
XM2 OUT OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 as='wn * 0.29' mult=1 m=1
XC1 IN OUT sky130_fd_pr__cap_mim_m3_1 W=ln L=ln MF=1 m=1
RS OUT TAP sky130_fd_pr__res_generic_m1 W=1 L=ln m=1
.ends
"""


def by_name(devices):
    return {device["name"]: device for device in devices}


def test_instance_parameters_reach_the_devices():
    print("a subcircuit's parameters, given by each instance, in its devices")
    ports, devices = flatten.flatten(NETLIST, "top")
    found = by_name(devices)
    assert ports == ["VDD", "VSS", "A", "B"]
    assert found["X1_XM1"]["sizes"] == {"w": 8.0, "l": 3.0}
    assert found["X2_XM1"]["sizes"] == {"w": 2.0, "l": 1.0}
    assert found["X1_XC1"]["sizes"] == {"w": 3.0, "l": 3.0}
    assert found["XD1"]["sizes"] == {"area": 100.0, "perim": 40.0}
    assert found["RX1_S"]["sizes"] == {"w": 1.0, "l": 3.0}


def test_defaults_fill_what_an_instance_leaves_out():
    print("the second instance takes the default length and count")
    found = by_name(flatten.flatten(NETLIST, "top")[1])
    assert found["X2_XM1"]["parameters"]["L"] == "1"
    assert found["X2_XM1"]["m"] == 2


def test_quoted_expressions_take_the_parameters():
    print("a quoted wn * 0.29 becomes 8 * 0.29, and the kit's own expressions stay")
    found = by_name(flatten.flatten(NETLIST, "top")[1])
    assert found["X1_XM2"]["parameters"]["as"] == "'8 * 0.29'"
    assert found["X1_XM1"]["parameters"]["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"


def test_quoted_size_fails():
    print("a size left as an expression, which the layout can't draw")
    with pytest.raises(FlattenError, match="X1_XM2: its w is \"'8/2'\", not a number"):
        flatten.flatten(NETLIST.replace("L=4 W=4", "L=4 W='wn/2'"), "top")


def test_nets_take_the_instance_prefix():
    print("inner nets are named after their instance, and ports after the nets they meet")
    found = by_name(flatten.flatten(NETLIST, "top")[1])
    assert found["X1_XM1"]["nets"] == ["MID", "A", "VSS", "VSS"]
    assert found["X2_XM2"]["nets"] == ["B", "B", "VDD", "VDD"]
    assert found["X1_XC1"]["nets"] == ["A", "MID"]
    assert found["RX2_S"]["nets"] == ["B", "X2_TAP"]


def test_written_netlist_and_tcl(tmp_path):
    print("the flat subcircuit and the Tcl array of the layout generator")
    source = tmp_path / "top.spice"
    source.write_text(NETLIST)
    devices = flatten.write(source, "top", tmp_path / "flat.spice", tmp_path / "devices.tcl")
    assert len(devices) == 10
    text = (tmp_path / "flat.spice").read_text()
    assert text.splitlines()[1] == ".subckt top VDD VSS A B"
    assert "X1_XM1 MID A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=3 W=8 nf=1" in text
    assert "fol" not in text.split(".subckt top", 1)[1]
    tcl = (tmp_path / "devices.tcl").read_text()
    assert "set device(X1_XM1) {kind nfet_g5v0d10v5 w 8 l 3 m 2 nets {MID A VSS VSS}}" in tcl
    assert "set device(XD1) {kind diode_pw2nd_05v5 area 100 perim 40 m 1 nets {VSS B}}" in tcl


@pytest.mark.parametrize("change, words", [
    (("X2 VDD VSS MID B fol wn=2", "X2 VDD VSS MID fol wn=2"), "gives 3 nets to fol, which has 4 ports"),
    (("X2 VDD VSS MID B fol wn=2", "X2 VDD VSS MID B fol wp=2"), "sets wp, which fol does not have"),
    (("X2 VDD VSS MID B fol wn=2", "X2 VDD VSS MID B lof wn=2"), "lof is neither a subcircuit"),
    (("L=ln W=wn", "L=ln W=wx"), "X1_XM1: its w is 'wx', not a number"),
    (("mult=count m=count", "mult=3 m=count"), "has mult=3 and m=2"),
    (("mult=count m=count", "mult=1.5 m=1.5"), "its m is '1.5', not a whole number"),
    (("XD1 VSS B", "XD1 VSS B VDD"), "gives 3 nets to diode_pw2nd_05v5"),
    (("XD1 VSS B sky130_fd_pr__diode_pw2nd_05v5", "DD1 VSS B sky130_fd_pr__diode_pw2nd_05v5"), "DD1 is not an X element"),
    (("RS OUT TAP sky130_fd_pr__res_generic_m1", "XS OUT TAP sky130_fd_pr__res_generic_m1"), "X1_XS is not an R element"),
    (("XM0 B A", "X1_XM1 B A"), "two devices one flat name"),
    (("X2 VDD VSS MID B fol wn=2", "X2 VDD VSS MID B top"), "top instantiates itself"),
])
def test_broken_netlists_fail(change, words):
    print(f"a netlist that fails: {words}")
    old, new = change
    assert old in NETLIST
    with pytest.raises(FlattenError, match=words):
        flatten.flatten(NETLIST.replace(old, new, 1), "top")


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace(".ends\n\n.subckt fol", "\n.subckt fol", 1), r"\.subckt inside \.subckt top"),
    (NETLIST.rsplit(".ends", 1)[0], "fol has no .ends"),
    ("+ W=1\n", "a continuation with no card before it"),
    (NETLIST.replace("top", "pot"), "no .subckt top"),
    (".subckt top A\n.ends\n", "holds no kit device"),
    ("\x00\x01\x02 binary", "no .subckt top"),
])
def test_garbled_netlists_fail(text, words):
    print(f"a garbled netlist: {words}")
    with pytest.raises(FlattenError, match=words):
        flatten.flatten(text, "top")


def test_missing_file_fails(tmp_path):
    print("a netlist file that does not exist")
    with pytest.raises(FlattenError, match="can't read the netlist"):
        flatten.write(tmp_path / "none.spice", "top", tmp_path / "flat.spice")
