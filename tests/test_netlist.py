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
