"""Benches of the drawn OTA cell alone, run by signoff as command benches (python3 -m milan.cell NAME)."""
import sys
from pathlib import Path

from . import measure, netlist, spice
from .bench import NODE_LOADS, OPTIONS, Corner

# The lightest and the heaviest ladder node; n5 also drives the 2 pF output load.
LOADS = {"n5": (NODE_LOADS["n5"], "2p"), "n1": (NODE_LOADS["n1"], None)}

# START POINT
# Below vdd for vbp and the cmfb node, above vcm for the outputs, as settled at ff, 70 C.
VBP_DROP = 0.26
CMFB_DROP = 0.17
OUTPUT_OFFSET = 0.02
# Newton stalled at ss, 0 C and ff, 70 C on the cell with every doublet finger at 5u, even from
# these nodesets, and met the operating point with a current tolerance of 1 pA. The branches
# carry 1 to 10 nA, so this is the size of the relative tolerance's own term.
OP_OPTIONS = ".options abstol=1e-12"


def reference_bias():
    """vbp from an ideal 10 nA into four 4u/10u PMOS diodes in series, as milan_bias draws it."""
    lines = ["iref vbp 0 10n"]
    nodes = ["vbp", "refp_1", "refp_2", "refp_3", "vdd"]
    for k in range(4):
        lines.append(f"xrefp{k + 1} {nodes[k]} vbp {nodes[k + 1]} vdd sg13_lv_pmos w=4u l=10u "
                     "as=1.36p ad=1.36p ps=8.68u pd=8.68u")
    return "\n".join(lines) + "\n"


def start_point(corner):
    """Nodesets on vbp, the amplifiers' outputs and the cell outputs, near where they settle.

    With the loop closed only through the 0 V injection sources, gmin and source stepping failed
    at ff, 70 C on the common-centroid cell and the operating point fell back to a transient one.
    Started from here, Newton reaches it at every corner.
    """
    nodes = {"vbp": corner.vdd - VBP_DROP, **{f"cmo_{node}": corner.vdd - CMFB_DROP for node in LOADS}}
    for node in LOADS:
        nodes.update({f"{node}p": corner.vcm + OUTPUT_OFFSET, f"{node}n": corner.vcm + OUTPUT_OFFSET})
    return ".nodeset " + " ".join(f"v({node})={value:.3f}" for node, value in nodes.items())


def cmfb(corner):
    """Phase margin of the cell's common-mode loop, opened at the CMFB amplifier's output."""
    text = Path(corner.netlist).read_text()
    cell, moved = netlist.open_cmfb(text)
    print(f"cmfb_gates_moved = {moved}")
    deck = [f"MILAN OTA cell common-mode loop gain, {corner.folder.name}",
            f".include {corner.header}", f".include {corner.netlist}", OPTIONS, OP_OPTIONS, cell,
            f"vdd vdd 0 {corner.vdd}", f"vcm vcm 0 {corner.vcm}", reference_bias()]
    for node, (side, extra) in LOADS.items():
        deck += [f"xota_{node} vdd 0 vcm vcm vcm vcm {node}p {node}n vcm vbp 0 cmo_{node} cmg_{node} "
                 "milan_ota_open",
                 f"vinj_{node} cmg_{node} cmo_{node} dc 0 ac 0",
                 f"xcp_{node} {node}p 0 cap_cmim w={side} l={side}",
                 f"xcn_{node} {node}n 0 cap_cmim w={side} l={side}"]
        if extra:
            deck += [f"cload_{node}p {node}p 0 {extra}", f"cload_{node}n {node}n 0 {extra}"]
    deck.append(start_point(corner))
    control = ["set num_threads=1", f"option temp={corner.temp}", "op",
               "let outcm_mv = ((v(n1p) + v(n1n)) / 2 - v(vcm)) * 1e3",
               'echo "outcm_mv = $&outcm_mv"']
    for node in LOADS:
        control += [f"alter vinj_{other} ac=0" for other in LOADS if other != node]
        control += [f"alter vinj_{node} ac=1", "ac dec 20 0.1 100meg",
                    f"let loop = -v(cmo_{node})/v(cmg_{node})", f"wrdata loop_{node}.txt loop"]
    deck += [".control"] + control + [".endc", ".end", ""]
    log = spice.run("\n".join(deck), corner.folder, "cmfb")
    print(f"outcm_mv = {spice.figures(log)['outcm_mv']:.4g}")

    margins = {}
    for node in LOADS:
        freq, loop = spice.table(corner.folder / f"loop_{node}.txt", 1)
        margins[node] = measure.phase_margin_deg(freq, loop)
        print(f"pm_{node}_deg = {margins[node]:.4g}")
    print(f"pm_deg = {min(margins.values()):.4g}")


BENCHES = {"cmfb": cmfb}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m milan.cell {{{','.join(BENCHES)}}}")
    BENCHES[argv[1]](Corner.from_env())


if __name__ == "__main__":
    main(sys.argv)
