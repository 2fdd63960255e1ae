import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "milan_ota.gds"

# SIZES
# Finger width and length in um, devices in series, parallel fingers. A stack is one PCell
# with `series` gates on shared diffusion; its fingers are rows joined by Metal2 columns.
SIZES = {
    "tail": dict(w=4, l=10, series=4, fingers=1),         # xmta*, xmtb*, xmct*, xmur
    "pair_big": dict(w=10, l=10, series=1, fingers=4),      # xma1p, xma2n, xmb1p, xmb2n
    "pair_small": dict(w=10, l=10, series=1, fingers=1),    # xma1n, xma2p, xmb1n, xmb2p
    "subtract_diode": dict(w=2, l=10, series=8, fingers=4),   # xmud
    "subtract": dict(w=2, l=10, series=8, fingers=5),     # xmup, xmun
    "cascode": dict(w=2, l=2, series=1, fingers=1),       # xmkp, xmkn
    "divider": dict(w=2, l=10, series=8, fingers=10),     # xmdp, xmdn
    "sink": dict(w=2, l=10, series=8, fingers=1),         # xmsp, xmsn
    "source": dict(w=8, l=10, series=8, fingers=1),       # xmop, xmon
    "cmfb_diode": dict(w=8, l=10, series=8, fingers=5),   # xmcp
    "cmfb_pair": dict(w=8, l=8, series=1, fingers=1),     # xmc1 to xmc4
    "sense_diode": dict(w=1, l=10, series=1, fingers=3),  # xmcd
    "sense_mirror": dict(w=1, l=10, series=1, fingers=1),  # xmcm
    "clamp": dict(w=0.3, l=0.13, series=2, fingers=1),    # xmz*, power-down clamps
    "plate": dict(side=74.49, count=3),                   # cap_cmim, square, per output
}

# FLOORPLAN
SPINE_X = 1.5          # supply spine, Metal2, on the rail strips of every stack
GAP = 3.0              # between groups
CHANNEL_X = 88.0       # first Metal3 trunk
TRUNK_PITCH = 0.9
TRUNKS = ["inap", "inan", "inbp", "inbn", "taila1", "taila2", "tailb1", "tailb2", "ct1", "ct2",
          "vbp", "vcm", "sense", "cmfb", "vsub", "pdp", "pdn", "mirp", "mirn", "pd"]
OUT_TRUNK = {"outp": 106.0, "outn": 107.0}
TOP_RAIL = (104.9, 108.1)   # TopMetal1 rails to the capacitor top plates
PORTS = ["vdd", "vss", "inap", "inan", "inbp", "inbn", "outp", "outn", "vcm", "vbp", "pd"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}
STACK_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
WIRE = 0.3

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("milan_ota")
pcells = {}


def layer(name):
    return layout.layer(*LAYERS[name])


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def um(value):
    return f"{value:g}u"


def place(cell, child, x, y, rotation=0):
    trans = db.DTrans(rotation, False, db.DVector(x, y))
    cell.insert(db.DCellInstArray(child.cell_index(), trans))


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hwire(cell, name, x0, x1, y, width=WIRE):
    box(cell, name, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(cell, name, x, y0, y1, width=WIRE):
    box(cell, name, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def via(cell, bottom, top_layer, x, y):
    place(cell, pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1,
                      vt1_columns=1, vt1_rows=1), x, y)
    # The stack's own landing pads are below the minimum metal area.
    for name in STACK_ORDER[STACK_ORDER.index(bottom):STACK_ORDER.index(top_layer) + 1]:
        if name in ("Metal1", "Metal2", "Metal3", "Metal4"):
            box(cell, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def poly_contact(cell, x, y):
    place(cell, pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1),
          x, y)


def tie(cell, kind, start, end, at, vertical=False):
    """A 1 um wide substrate (nmos) or well (pmos) tie along x from start to end with its lower
    edge at y = at, or along y with its left edge at x = at."""
    tap = pcell("ptap1" if kind == "nmos" else "ntap1", w="1u", l=um(round(end - start, 2)))
    if vertical:
        place(cell, tap, at, start)
    else:
        place(cell, tap, end, at, rotation=1)


def well_tie(cell, height, rows=()):
    """An ntap under the spine, which the spine reaches every 4 um, and rows (x0, x1, y)
    joined to it on Metal1, so that no P+ lies more than 20 um from a tie (LU.a)."""
    tie(cell, "pmos", 0.5, height - 0.5, -0.5, vertical=True)
    for k in range(int((height - 2.0) // 4.0) + 1):
        via(cell, "Metal1", "Metal2", 0.0, 1.0 + 4.0 * k)
    for x0, x1, y0 in rows:
        tie(cell, "pmos", x0, x1, y0)
        hwire(cell, "Metal1", 0.0, x0 + 0.4, y0 + 0.5)


class Pins:
    """Net name to points (layer, x, y) where a wire leaves a group towards the channel."""

    def __init__(self):
        self.points = {}

    def add(self, net, layer_name, x, y):
        self.points.setdefault(net, []).append((layer_name, x, y))

    def moved(self, trans):
        moved = Pins()
        for net, points in self.points.items():
            for name, x, y in points:
                p = trans * db.DPoint(x, y)
                moved.add(net, name, p.x, p.y)
        return moved


# STACK ARRAY
def stack_array(name, kind, size, rows, mains):
    """Rows of identical stacks, bottom to top, with the drain at local x = 0.

    A row is "tie", ("tie", exits), "dummy", a label of `mains` (fingers joined by Metal2
    columns) or ("single", net) (a lone stack whose drain leaves on Metal1). Every row's far
    strip is the source rail. mains maps a label to "diode" or "exit"; an exit label leaves
    its drain column through the tie slot that names it, as the gate does through ("tie", "gate").
    """
    cell = layout.create_cell(name)
    w, l, series = size["w"], size["l"], size["series"]
    pitch = l + 0.38
    strips = [0.15 + k * pitch for k in range(series + 1)]
    gate_x = 0.34 + l / 2
    right = series * pitch + 0.3
    device = pcell(kind, w=um(w * series), l=um(l), ng=series)
    pins = Pins()

    def role(row):
        if isinstance(row, tuple):
            return row[0]
        return row if row in ("tie", "dummy") else "main"

    slots, y = [], 0.0
    for row in rows:
        slots.append(y)
        y += 2.6 if role(row) == "tie" else w + 1.2
    height = y

    gated_slots = [y0 for row, y0 in zip(rows, slots) if role(row) in ("main", "single")]
    blocks = {}
    for row, y0 in zip(rows, slots):
        if role(row) == "main":
            blocks.setdefault(row, []).append(y0)
        if row == "dummy":
            assert y0 < gated_slots[0] or y0 > gated_slots[-1], "dummies belong at the ends"

    # rows
    for row, y0 in zip(rows, slots):
        if role(row) == "tie":
            tie(cell, kind, gate_x + 1.0, right + 0.5, y0 + 0.8)
            via(cell, "Metal1", "Metal2", strips[-1], y0 + 1.3)
            continue
        place(cell, device, 0, y0)
        box(cell, "GatPoly", 0.34, y0 + w + 0.10, strips[-1] - 0.11, y0 + w + 0.42)
        poly_contact(cell, gate_x, y0 + w + 0.26)
        via(cell, "Metal1", "Metal2", strips[-1], y0 + w / 2)
        if row == "dummy":
            hwire(cell, "Metal1", strips[0], strips[-1], y0 + w / 2)
            vwire(cell, "Metal1", gate_x, y0 + w / 2, y0 + w + 0.26)
        elif role(row) == "main":
            for x in strips[:-1]:
                via(cell, "Metal1", "Metal2", x, y0 + w / 2)
        else:
            hwire(cell, "Metal1", -0.5, strips[0], y0 + w / 2)
            pins.add(row[1], "Metal1", -0.5, y0 + w / 2)

    # gate line, rail and columns
    vwire(cell, "Metal1", gate_x, gated_slots[0] + w / 2 - 0.2, gated_slots[-1] + w + 0.26)
    vwire(cell, "Metal2", strips[-1], slots[0] + 1.3, slots[-1] + 1.3)
    for label, ys in blocks.items():
        for x in strips[1:-1]:
            vwire(cell, "Metal2", x, ys[0] + w / 2, ys[-1] + w / 2)
        if mains[label] == "diode":
            vwire(cell, "Metal2", strips[0], ys[0] + w / 2, ys[-1] + w / 2)
            hwire(cell, "Metal2", strips[0], gate_x, ys[0] + w / 2)
            via(cell, "Metal1", "Metal2", gate_x, ys[0] + w / 2)

    # exits through tie slots
    for row, y0 in zip(rows, slots):
        if row == "tie" or role(row) != "tie":
            continue
        for what in row[1]:
            if what == "gate":
                hwire(cell, "Metal1", -0.5, gate_x, y0 + 1.6)
                pins.add("gate", "Metal1", -0.5, y0 + 1.6)
            else:
                ys = blocks[what]
                vwire(cell, "Metal2", strips[0], ys[0] + w / 2, ys[-1] + w / 2)
                vwire(cell, "Metal2", strips[0], ys[-1] + w / 2 if y0 > ys[-1] else ys[0] + w / 2,
                      y0 + 0.8)
                hwire(cell, "Metal2", -0.5, strips[0], y0 + 0.8)
                pins.add(what, "Metal2", -0.5, y0 + 0.8)

    return cell, pins, height, strips[-1]


def clamp_array(name, size, nets):
    """One short two-gate NMOS a row, drain to the channel on Metal1, source on the rail.

    The gates' contacts sit right of the rail strip, because on a 0.13 um gate a contact over the
    device comes within 0.18 um of the source and drain strips (M1.b).
    """
    cell = layout.create_cell(name)
    w, l, series = size["w"], size["l"], size["series"]
    pitch = l + 0.38
    strips = [0.15 + k * pitch for k in range(series + 1)]
    gate_x = strips[-1] + 0.55
    device = pcell("nmos", w=um(w * series), l=um(l), ng=series)
    pins = Pins()
    row_pitch = w + 1.7
    first = 2.6
    for k, net in enumerate(nets):
        y0 = first + k * row_pitch
        place(cell, device, 0, y0)
        box(cell, "GatPoly", 0.34, y0 + w + 0.10, gate_x + 0.25, y0 + w + 0.42)
        poly_contact(cell, gate_x, y0 + w + 0.26)
        via(cell, "Metal1", "Metal2", strips[-1], y0 + w / 2)
        hwire(cell, "Metal1", -0.5, strips[0], y0 + w / 2)
        pins.add(net, "Metal1", -0.5, y0 + w / 2)
        for x in strips[1:-1]:
            box(cell, "Metal1", x - 0.08, y0 - 0.3, x + 0.08, y0 + w)  # M1.d, 0.09 um2
    last = first + (len(nets) - 1) * row_pitch + w + 0.26
    exit_y = last + 0.8
    vwire(cell, "Metal1", gate_x, first + w + 0.26, exit_y)
    hwire(cell, "Metal1", -0.5, gate_x, exit_y)
    pins.add("gate", "Metal1", -0.5, exit_y)
    top_tie = exit_y + 0.8
    for y_tie in (0.0, top_tie):
        tie(cell, "nmos", -0.2, strips[-1] + 0.15, y_tie + 0.3)
        via(cell, "Metal1", "Metal2", strips[-1], y_tie + 0.8)
    vwire(cell, "Metal2", strips[-1], 0.8, top_tie + 0.8)
    return cell, pins, top_tie + 1.6, strips[-1]


def place_array(built, y, nets):
    """Mirror an array so that its drains face the channel and its rail lies on the spine."""
    cell, pins, height, rail = built
    trans = db.DTrans(2, True, db.DVector(SPINE_X + rail, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    moved = Pins()
    for net, points in pins.moved(trans).points.items():
        for point in points:
            moved.add(nets.get(net, net), *point)
    return moved, height


# INPUT DOUBLET
def doublet(name, nets, size_big, size_small):
    """Two rows of five unit fingers: the four-finger devices about the centre, the single
    fingers in the middle column, one above the other."""
    assert size_big["w"] == size_small["w"] and size_big["l"] == size_small["l"]
    cell = layout.create_cell(name)
    w, l = size_big["w"], size_big["l"]
    unit = pcell("pmos", w=um(w), l=um(l), ng=1)
    pitch = l + 2.0
    # device: (drain, gate, source)
    devices = {
        "P1": ("pdp", nets["inp"], nets["tail1"]), "N1": ("pdn", nets["inn"], nets["tail1"]),
        "P2": ("pdp", nets["inp"], nets["tail2"]), "N2": ("pdn", nets["inn"], nets["tail2"]),
    }
    pattern = [["P1", "N2", "N1", "N2", "P1"], ["N2", "P1", "P2", "P1", "N2"]]
    assert sum(r.count("P1") for r in pattern) == size_big["fingers"]
    assert sum(r.count("P2") for r in pattern) == size_small["fingers"]
    row_y = [3.0, 3.0 + w + 3.4]
    tracks = [nets["tail1"], nets["tail2"], "pdp", "pdn"]
    gate_tracks = [nets["inp"], nets["inn"]]
    pins = Pins()
    x_first = 2.0
    for r, (names, y0) in enumerate(zip(pattern, row_y)):
        below = r == 0
        for j, device in enumerate(names):
            x0 = x_first + j * pitch
            drain, gate, source = devices[device]
            place(cell, unit, x0, y0)
            for strip_x, net in ((x0 + 0.15, source), (x0 + l + 0.53, drain)):
                via(cell, "Metal1", "Metal2", strip_x, y0 + 1.0 + 2.0 * tracks.index(net))
            gate_x = x0 + 0.34 + l / 2
            edge = y0 - 0.1 if below else y0 + w + 0.1
            contact_y = y0 - 0.34 if below else y0 + w + 0.34
            box(cell, "GatPoly", x0 + 0.34, edge, x0 + 0.34 + l, contact_y + (-0.18 if below else 0.18))
            poly_contact(cell, gate_x, contact_y)
            track_y = contact_y + (-1.0 - 0.8 * gate_tracks.index(gate)) * (1 if below else -1)
            vwire(cell, "Metal1", gate_x, contact_y, track_y)
            via(cell, "Metal1", "Metal2", gate_x, track_y)
        x_last = x_first + 4 * pitch + l + 0.68
        for k, net in enumerate(tracks):
            hwire(cell, "Metal2", x_first, x_last, y0 + 1.0 + 2.0 * k)
            pins.add(net, "Metal2", x_last, y0 + 1.0 + 2.0 * k)
        for k, net in enumerate(gate_tracks):
            y_track = (y0 - 0.34 - 1.0 - 0.8 * k) if below else (y0 + w + 0.34 + 1.0 + 0.8 * k)
            hwire(cell, "Metal2", x_first, x_last, y_track)
            pins.add(net, "Metal2", x_last, y_track)
    height = row_y[1] + w + 3.0
    well_tie(cell, height, [(x_first + 1.0, x_last, row_y[0] + w + 1.2)])
    return cell, pins, height


# CMFB PAIRS
def cmfb_pairs(size):
    """xmc1, xmc2, xmc4 and xmc3 as one four-gate PCell: sense, ct1, vss, ct2, sense."""
    cell = layout.create_cell("cmfb_pairs")
    w, l = size["w"], size["l"]
    device = pcell("pmos", w=um(4 * w), l=um(l), ng=4)
    x0, y0 = 2.0, 3.5
    place(cell, device, x0, y0)
    pitch = l + 0.38
    strips = [x0 + 0.15 + k * pitch for k in range(5)]
    tracks = ["sense", "ct1", "ct2"]
    pins = Pins()
    for x, net in zip(strips, ["sense", "ct1", "vss", "ct2", "sense"]):
        if net == "vss":
            via(cell, "Metal1", "Metal5", x, y0 + w - 1.0)
        else:
            via(cell, "Metal1", "Metal2", x, y0 + 1.0 + 2.0 * tracks.index(net))
    right = strips[-1] + 0.5
    for k, net in enumerate(tracks):
        hwire(cell, "Metal2", strips[0], right, y0 + 1.0 + 2.0 * k)
        pins.add(net, "Metal2", right, y0 + 1.0 + 2.0 * k)
    gate_tracks = ["outp", "vcm", "outn"]
    for k, net in enumerate(["outp", "vcm", "vcm", "outn"]):
        gx = x0 + 0.34 + k * pitch + l / 2
        box(cell, "GatPoly", gx - l / 2, y0 - 0.1, gx + l / 2, y0 - 0.52)
        poly_contact(cell, gx, y0 - 0.34)
        track_y = y0 - 1.34 - 0.8 * gate_tracks.index(net)
        vwire(cell, "Metal1", gx, y0 - 0.34, track_y)
        via(cell, "Metal1", "Metal2", gx, track_y)
    for k, net in enumerate(gate_tracks):
        track_y = y0 - 1.34 - 0.8 * k
        hwire(cell, "Metal2", strips[0], right, track_y)
        pins.add(net, "Metal2", right, track_y)
    height = y0 + w + 3.0
    well_tie(cell, height, [(x0 + 1.0, right, y0 + w + 1.2)])
    return cell, pins, height


# CASCODES
def cascodes(size):
    """xmkp below xmkn, gates on vss through the capacitor bottom plates."""
    cell = layout.create_cell("cascodes")
    w, l = size["w"], size["l"]
    unit = pcell("pmos", w=um(w), l=um(l), ng=1)
    pins = Pins()
    x0 = 2.0
    for k, (source, drain) in enumerate((("pdp", "mirp"), ("pdn", "mirn"))):
        y0 = 2.0 + k * (w + 3.0)
        place(cell, unit, x0, y0)
        for x, net, dy in ((x0 + 0.15, source, 0.5), (x0 + l + 0.53, drain, w - 0.5)):
            via(cell, "Metal1", "Metal2", x, y0 + dy)
            hwire(cell, "Metal2", x, x0 + l + 1.5, y0 + dy)
            pins.add(net, "Metal2", x0 + l + 1.5, y0 + dy)
        gx = x0 + 0.34 + l / 2
        box(cell, "GatPoly", x0 + 0.34, y0 - 0.1, x0 + 0.34 + l, y0 - 0.52)
        poly_contact(cell, gx, y0 - 0.34)
        via(cell, "Metal1", "Metal5", gx, y0 - 0.34)
    height = 2.0 + 2 * (w + 3.0)
    well_tie(cell, height)
    return cell, pins, height


def place_group(built, y):
    cell, pins, height = built
    trans = db.DTrans(db.DVector(SPINE_X, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return pins.moved(trans), height


# PLACEMENT
# Bottom to top: the NMOS arrays, then the PMOS groups in one well.
s = SIZES
for a, b in (("divider", "sink"), ("source", "cmfb_diode"), ("sense_diode", "sense_mirror"),
             ("subtract", "subtract_diode")):
    assert all(s[a][k] == s[b][k] for k in ("w", "l", "series")), (a, b)
assert s["tail"]["fingers"] == 1 and s["sink"]["fingers"] == 1 and s["source"]["fingers"] == 1


def divider_rows(sink_net):
    fingers = s["divider"]["fingers"]
    low = fingers // 2
    return (["tie", "dummy"] + ["div"] * low + [("single", sink_net), "div", ("tie", ["gate"])]
            + ["div"] * (fingers - low - 1) + ["dummy", "tie"])


def subtract_rows():
    return (["tie", "dummy"] + ["up"] * s["subtract"]["fingers"] + [("tie", ["gate", "up"])]
            + ["diode"] * s["subtract_diode"]["fingers"] + [("tie", ["down"])]
            + ["down"] * s["subtract"]["fingers"] + ["dummy", "tie"])


groups = []
pins = Pins()
y = 0.0


def add(moved_height):
    global y
    moved, height = moved_height
    for net, points in moved.points.items():
        for point in points:
            pins.add(net, *point)
    groups.append((y, y + height))
    y += height + GAP


nmos_bottom = y
add(place_array(stack_array("divider_n", "nmos", s["divider"], divider_rows("outn"),
                            {"div": "diode"}), y, {"gate": "mirn", "outn": "outn"}))
add(place_array(stack_array("subtract", "nmos", s["subtract"], subtract_rows(),
                            {"up": "exit", "diode": "diode", "down": "exit"}), y,
                {"gate": "vsub", "up": "pdp", "down": "pdn"}))
add(place_array(stack_array("divider_p", "nmos", s["divider"], divider_rows("outp"),
                            {"div": "diode"}), y, {"gate": "mirp", "outp": "outp"}))
sense_rows = ["tie", "dummy", "main", ("single", "cmfb"), "main", ("tie", ["gate"])]
sense_rows += ["main"] * (s["sense_diode"]["fingers"] - 2) + ["dummy", "tie"]
add(place_array(stack_array("sense_mirror", "nmos", s["sense_diode"], sense_rows,
                            {"main": "diode"}), y, {"gate": "sense"}))
clamped = ["taila1", "taila2", "tailb1", "tailb2", "ct1", "ct2", "pdp", "pdn", "mirp", "mirn",
           "vsub", "sense"]
add(place_array(clamp_array("clamps", s["clamp"], clamped), y, {"gate": "pd"}))
nmos_top = y - GAP

y += 2.0
pmos_bottom = y
add(place_group(cascodes(s["cascode"]), y))
# Well ties every three rows, since 8 um rows put the middle ones over 20 um from the edges (LU.a).
source_rows = ["tie", "dummy", "main", "tie", ("single", "outp"), "main", "main", ("tie", ["gate"]),
               "main", ("single", "outn"), "tie", "main", "dummy", "tie"]
assert source_rows.count("main") == s["cmfb_diode"]["fingers"]
add(place_array(stack_array("sources", "pmos", s["source"], source_rows, {"main": "diode"}), y,
                {"gate": "cmfb"}))
add(place_group(cmfb_pairs(s["cmfb_pair"]), y))
tail_rows = ["tie", "dummy", ("single", "ct1"), ("single", "taila1"), ("single", "taila2"),
             ("tie", ["gate"]), ("single", "vsub"), ("single", "tailb1"), ("single", "tailb2"),
             ("single", "ct2"), "dummy", "tie"]
add(place_array(stack_array("tails", "pmos", s["tail"], tail_rows, {}), y, {"gate": "vbp"}))
add(place_group(doublet("doublet_b", {"inp": "inbp", "inn": "inbn", "tail1": "tailb1",
                                      "tail2": "tailb2"}, s["pair_big"], s["pair_small"]), y))
add(place_group(doublet("doublet_a", {"inp": "inap", "inn": "inan", "tail1": "taila1",
                                      "tail2": "taila2"}, s["pair_big"], s["pair_small"]), y))
pmos_top = y - GAP
box(top, "NWell", SPINE_X - 1.5, pmos_bottom - 1.0, CHANNEL_X - 2.0, pmos_top + 1.0)

# CAPACITORS
# One column of plates over the circuit in the order p n n p p n ..., centred on it, with
# their bottom plates in one Metal5 sheet on vss.
side, count = s["plate"]["side"], s["plate"]["count"]
plate = pcell("cmim", w=um(side), l=um(side))
plate_pitch = side + 2.0
cap_bottom = (nmos_bottom + pmos_top) / 2 - count * plate_pitch
box(top, "Metal5", 0.0, cap_bottom, side + 1.2, cap_bottom + 2 * count * plate_pitch)
order = []
for k in range(count):
    order += ["outp", "outn"] if k % 2 == 0 else ["outn", "outp"]
rails = {}
for k, net in enumerate(order):
    y0 = cap_bottom + k * plate_pitch
    place(top, plate, 0.6, y0 + 0.6)
    box(top, "TopMetal1", side - 1.0, y0 + side / 3, TOP_RAIL[0], y0 + 2 * side / 3)
    rails.setdefault(net, []).append((y0 + 2.0, y0 + plate_pitch - 2.0))
for net, spans in rails.items():
    for y0, y1 in spans:
        box(top, "TopMetal1", TOP_RAIL[0], y0, TOP_RAIL[1], y1)
        via(top, "Metal3", "TopMetal1", OUT_TRUNK[net], (y0 + y1) / 2)
        pins.add(net, "Metal3", OUT_TRUNK[net], (y0 + y1) / 2)

# SUPPLY SPINE
# vss reaches the capacitor sheet in the gaps between the NMOS arrays.
vwire(top, "Metal2", SPINE_X, nmos_bottom + 1.3, nmos_top - 1.3)
vwire(top, "Metal2", SPINE_X, pmos_bottom, pmos_top)
for y0, y1 in groups:
    if y1 < nmos_top - 1.0:
        via(top, "Metal2", "Metal5", SPINE_X, y1 + GAP / 2)

# WIRING
# Every pin runs horizontally on its own layer to its net's Metal3 trunk in the channel.
trunk_x = {net: CHANNEL_X + k * TRUNK_PITCH for k, net in enumerate(TRUNKS)}
trunk_x.update(OUT_TRUNK)
spans = {}
for net, points in pins.points.items():
    x_trunk = trunk_x[net]
    for name, x, y0 in points:
        if abs(x - x_trunk) > 1e-6:
            hwire(top, name, x, x_trunk, y0)
        if name != "Metal3":
            via(top, name, "Metal3", x_trunk, y0)
        spans.setdefault(net, []).append(y0)
for net, ys in spans.items():
    vwire(top, "Metal3", trunk_x[net], min(ys), max(ys))

# PORT LABELS
for net in PORTS:
    if net == "vdd":
        name, x, y0 = "Metal2", SPINE_X, pmos_top - 1.0
    elif net == "vss":
        name, x, y0 = "Metal2", SPINE_X, nmos_bottom + 2.0
    else:
        name, x, y0 = "Metal3", trunk_x[net], max(spans[net])
    top.shapes(layer(name + ".text")).insert(db.DText(net, db.DTrans(db.DVector(x, y0))))
    box(top, name + ".pin", x - 0.15, y0 - 0.15, x + 0.15, y0 + 0.15)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
bbox = top.dbbox()
print(f"wrote {OUT.relative_to(ROOT)}: {bbox.width():.1f} x {bbox.height():.1f} um")
