"""Benches of the drawn OTA cell alone, run by signoff as command benches (python3 -m milan.cell NAME)."""
import dataclasses
import sys
from pathlib import Path

from . import measure, netlist, spice
from .bench import NODE_LOADS, OUTCM_LIMIT_MV, ROOT, Corner, bias_only, preamble, trim

# Newton stalled at ss, 0 C and ff, 70 C on the cell with every doublet finger at 5u, even from
# these nodesets, and met the operating point with a current tolerance of 1 pA. The branches
# carry 1 to 10 nA, so this is the size of the relative tolerance's own term.
OP_OPTIONS = ".options abstol=1e-12"

# The lightest and the heaviest ladder node; n5 also drives the 2 pF output load.
LOADS = {"n5": (NODE_LOADS["n5"], "2p"), "n1": (NODE_LOADS["n1"], None)}

# This configuration's netlist holds the extracted OTA alone. The trim search and the loop deck
# take these leaf cells from their schematics, and the ladder and core through preamble.
SCHEMATICS = ("milan_bias", "milan_shift", "milan_reset")

# START POINT
# Below vdd for vbp and the cmfb node, above vcm for the outputs, as settled at ff, 70 C.
VBP_DROP = 0.26
CMFB_DROP = 0.17
OUTPUT_OFFSET = 0.02


def with_schematics(corner, folder=ROOT / "spice"):
    """The corner with a netlist that includes its own and the schematics of SCHEMATICS."""
    path = Path(corner.folder) / "cells_with_bias.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f".include {corner.netlist}"]
    lines += [f".include {Path(folder) / (name + '.spice')}" for name in SCHEMATICS]
    path.write_text("\n".join(lines) + "\n")
    return dataclasses.replace(corner, netlist=str(path))


def worst_common_mode(offsets_mv, limit_mv=OUTCM_LIMIT_MV):
    """The offset farthest from vcm; fails when it lies beyond limit_mv."""
    worst = max(offsets_mv.values(), key=abs)
    if abs(worst) > limit_mv:
        far = ", ".join(f"{node} {value:.3g} mV" for node, value in offsets_mv.items())
        raise measure.MeasureError(f"output common mode more than {limit_mv:g} mV from vcm ({far})")
    return worst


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
    cell, moved = netlist.open_cmfb(Path(corner.netlist).read_text())
    print(f"cmfb_gates_moved = {moved}")

    # TRIM
    full = with_schematics(corner)
    code = trim(full)

    # LOOP DECK
    deck = [preamble(full, f"MILAN OTA cell common-mode loop gain, {corner.folder.name}"),
            OP_OPTIONS, cell, bias_only(corner, code)]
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
               "let vbp_v = v(vbp)",
               "let iref_na = abs(@n.xbias.xdp4.nsg13_lv_pmos[ids]) * 1e9",
               'echo "vbp_v = $&vbp_v"', 'echo "iref_na = $&iref_na"']
    for node in LOADS:
        control += [f"let outcm_{node}_mv = ((v({node}p) + v({node}n)) / 2 - v(vcm)) * 1e3",
                    f'echo "outcm_{node}_mv = $&outcm_{node}_mv"']
    for node in LOADS:
        control += [f"alter vinj_{other} ac=0" for other in LOADS if other != node]
        control += [f"alter vinj_{node} ac=1", "ac dec 20 0.1 100meg",
                    f"let loop = -v(cmo_{node})/v(cmg_{node})", f"wrdata loop_{node}.txt loop"]
    deck += [".control"] + control + [".endc", ".end", ""]

    # A transient operating point fails the run in spice.run.
    log = spice.run("\n".join(deck), corner.folder, "cmfb")
    found = spice.figures(log)
    print(f"vbp_v = {found['vbp_v']:.5g}")
    print(f"iref_na = {found['iref_na']:.4g}")
    outcm = {node: found[f"outcm_{node}_mv"] for node in LOADS}
    for node, value in outcm.items():
        print(f"outcm_{node}_mv = {value:.4g}")
    print(f"outcm_mv = {worst_common_mode(outcm):.4g}")

    # LOOP GAIN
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
