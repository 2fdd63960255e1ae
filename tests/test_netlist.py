import pytest

from milan import netlist

CELL = """* cells
.subckt milan_ota vdd vss outp outn vcm
Xm1 outp cmfb vdd vdd sg13_lv_pmos w=1u l=10u
+ as=1p ad=1p ps=4u pd=4u
Xm2 outn cmfb vdd vdd sg13_lv_pmos w=1u l=10u as=1p ad=1p ps=4u pd=4u
Xm3 cmfb cmfb mid vdd sg13_lv_pmos w=1u l=10u as=1p ad=1p ps=4u pd=4u
Xm5 mid cmfb vdd vdd sg13_lv_pmos w=1u l=10u as=1p ad=1p ps=4u pd=4u
Xm4 x vcm cmfb vdd sg13_lv_pmos w=1u l=10u as=1p ad=1p ps=4u pd=4u
.ends milan_ota
"""


def test_moves_only_driven_gates():
    text, moved = netlist.open_cmfb(CELL)
    assert moved == 2
    lines = text.splitlines()
    assert lines[0] == ".subckt milan_ota_open vdd vss outp outn vcm cmfb cmfb_gate"
    assert lines[1].split()[:5] == ["Xm1", "outp", "cmfb_gate", "vdd", "vdd"]
    assert lines[3].split()[:3] == ["Xm3", "cmfb", "cmfb"]
    assert lines[4].split()[:3] == ["Xm5", "mid", "cmfb"]
    assert lines[5].split()[:3] == ["Xm4", "x", "vcm"]
    assert "ps=4u" in lines[1]


def test_missing_cell_or_net_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.open_cmfb(CELL, name="milan_bias")
    with pytest.raises(netlist.NetlistError):
        netlist.open_cmfb(CELL, net="nothing")
    with pytest.raises(netlist.NetlistError):
        netlist.open_cmfb(CELL.replace(".ends milan_ota", ""))


EXTRACTED = """* extracted
.subckt cell vdd vss a b
X0 a vss cap_cmim l=10u w=10u
X1 a g m vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=10u pre_layout=0
X2 m g a vss sg13_lv_nmos ad=0.7p pd=4.7u as=0.4p ps=2.4u w=2u l=10u pre_layout=0
X3 m g vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=10u pre_layout=0
X5 b g m vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=3u l=10u pre_layout=0
Cw0 a b 1.5e-15
.ends cell
"""


def test_merges_parallel_fingers_only():
    text, before, after = netlist.merge_fingers(EXTRACTED)
    assert (before, after) == (5, 3)
    lines = text.splitlines()
    devices = [line.split() for line in lines if "sg13_lv_nmos" in line]
    assert devices[0][:5] == ["X1", "a", "g", "m", "vss"]
    assert "w=4u" in devices[0] and "ng=2" in devices[0] and "as=1.1p" in devices[0]
    assert "l=5u" in devices[1] and "w=2u" in devices[1]
    assert devices[2][:2] == ["X5", "b"] and "w=3u" in devices[2]
    assert "Cw0 a b 1.5e-15" in lines and "X0 a vss cap_cmim l=10u w=10u" in lines


def test_merge_fails_on_garbled_or_empty_input():
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers(EXTRACTED.replace("w=3u", "w3u"))
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers(EXTRACTED.replace("w=3u", "w=3q"))
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers("* nothing\n.subckt cell a\n.ends cell\n")
