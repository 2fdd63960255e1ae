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


# X1 and X2 are one stripe a|g|m|g|a, 2 um wide, drawn the opposite way round. Each outer
# diffusion on a is 0.5 um long (1.0p, 3.0u without the gate edge); the middle one on m is 0.6 um
# long (1.2p, 1.2u), half to each finger. X5 and X6 are drawn the same way round.
EXTRACTED = """* extracted
.subckt cell vdd vss a b
X0 a vss cap_cmim l=10u w=10u
X1 a g m vss sg13_lv_nmos ad=1.0p pd=3.0u as=0.6p ps=0.6u w=2u l=10u pre_layout=0
X2 m g a vss sg13_lv_nmos ad=0.6p pd=0.6u as=1.0p ps=3.0u w=2u l=10u pre_layout=0
X3 m g vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=10u pre_layout=0
X5 b g m vss sg13_lv_nmos ad=0.9p pd=3.6u as=0.3p ps=3.2u w=3u l=10u pre_layout=0
X6 b g m vss sg13_lv_nmos ad=0.5p pd=4.0u as=0.2p ps=1.0u w=3u l=10u pre_layout=0
Cw0 a b 1.5e-15
.ends cell
"""


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_merges_parallel_fingers_only():
    text, before, after = netlist.merge_fingers(EXTRACTED)
    assert (before, after) == (6, 3)
    lines = text.splitlines()
    devices = [line.split() for line in lines if "sg13_lv_nmos" in line]
    assert [words[0] for words in devices] == ["X1", "X3", "X5"]

    # flipped pair: both outer diffusions on a, the whole middle one on m
    assert devices[0][:5] == ["X1", "a", "g", "m", "vss"]
    merged = parameters(devices[0])
    assert merged["w"] == "4u" and merged["ng"] == "2"
    assert (merged["ad"], merged["pd"]) == ("2p", "6u")
    assert (merged["as"], merged["ps"]) == ("1.2p", "1.2u")

    assert parameters(devices[1])["l"] == "5u" and parameters(devices[1])["w"] == "2u"

    # same orientation: plain sums
    assert devices[2][:5] == ["X5", "b", "g", "m", "vss"]
    merged = parameters(devices[2])
    assert merged["w"] == "6u" and merged["ng"] == "2"
    assert (merged["ad"], merged["pd"]) == ("1.4p", "7.6u")
    assert (merged["as"], merged["ps"]) == ("0.5p", "4.2u")

    assert "Cw0 a b 1.5e-15" in lines and "X0 a vss cap_cmim l=10u w=10u" in lines


def test_merge_takes_the_first_finger_orientation():
    lines = EXTRACTED.splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    text, _, _ = netlist.merge_fingers("\n".join(lines) + "\n")
    words = next(line.split() for line in text.splitlines() if line.startswith("X2 "))
    assert words[1:5] == ["m", "g", "a", "vss"]
    merged = parameters(words)
    assert (merged["ad"], merged["pd"]) == ("1.2p", "1.2u")
    assert (merged["as"], merged["ps"]) == ("2p", "6u")


def test_merge_fails_on_garbled_or_empty_input():
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers(EXTRACTED.replace("w=3u", "w3u", 1))
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers(EXTRACTED.replace("w=3u", "w=3q", 1))
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers("* nothing\n.subckt cell a\n.ends cell\n")
