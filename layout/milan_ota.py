import os
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
# The kit's PCell library writes its preprocessed code under fixed names in the temp folder, and
# two scripts at once (the fault builds) broke each other's import, so each run has its own.
SCRATCH = tempfile.TemporaryDirectory(prefix="milan_ota_")
tempfile.tempdir = SCRATCH.name

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT))

from milan.centroid import spread  # noqa: E402

OUT = ROOT / "build" / "gds" / "milan_ota.gds"

# SIZES
# Finger width and length in um, devices in series, parallel fingers. A stack is one PCell
# with `series` gates on shared diffusion; its fingers are rows joined by Metal2 columns.
# A finger of `split` 2 is drawn as two fingers of half its width, so that a single-finger
# device can share a centroid with its partner. Devices matched to it are split alike.
SIZES = {
    "tail": dict(w=4, l=10, series=4, fingers=1),                  # xmta*, xmtb*, xmct*, xmur
    "pair_big": dict(w=10, l=10, series=1, fingers=4, split=2),    # xma1p, xma2n, xmb1p, xmb2n
    "pair_small": dict(w=10, l=10, series=1, fingers=1, split=2),  # xma1n, xma2p, xmb1n, xmb2p
    "subtract_diode": dict(w=2, l=10, series=8, fingers=4),        # xmud
    "subtract": dict(w=2, l=10, series=8, fingers=5),              # xmup, xmun
    "cascode": dict(w=2, l=2, series=1, fingers=1),                # xmkp, xmkn
    "divider": dict(w=2, l=10, series=8, fingers=10, split=2),     # xmdp, xmdn
    "sink": dict(w=2, l=10, series=8, fingers=1, split=2),         # xmsp, xmsn
    "source": dict(w=8, l=10, series=8, fingers=1, split=2),       # xmop, xmon
    "cmfb_diode": dict(w=8, l=10, series=8, fingers=5, split=2),   # xmcp
    "cmfb_pair": dict(w=8, l=8, series=1, fingers=1, split=2),     # xmc1 to xmc4
    "sense_diode": dict(w=1, l=10, series=1, fingers=3),           # xmcd
    "sense_mirror": dict(w=1, l=10, series=1, fingers=1),          # xmcm
    "clamp": dict(w=0.3, l=0.13, series=2, fingers=1),             # xmz*, power-down clamps
    "plate": dict(w=68.34, l=60.9, count=4),                       # cap_cmim, per output
}
# 25 pF a side, as three plates of 74.49 um square in the schematic
assert abs(SIZES["plate"]["count"] * SIZES["plate"]["w"] * SIZES["plate"]["l"]
           - 3 * 74.49 ** 2) < 0.001 * 3 * 74.49 ** 2


def drawn(size):
    """Row width and rows per device of a size."""
    split = size.get("split", 1)
    return size["w"] / split, size["fingers"] * split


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
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "MIM": (36, 0),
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
COLUMN_STEP = 1.0      # between the Metal2 columns of devices whose rows interleave


def stack_array(name, kind, size, rows, devices):
    """Rows of stacks of equal size, bottom to top, with the drain at local x = 0.

    A row is "tie", ("tie", exits), "dummy" or a device label. devices maps a label to
    (member, gate net, drain), where drain is "diode" (joined to the gate in each row),
    ("column", net) (joined by a drain column that leaves through a tie slot naming the label)
    or a net that each row takes to the channel on Metal1. A gate net named in a tie slot leaves
    there on Metal1. Every row's far strip is the source rail.

    The rows of a device are joined at every node of the stack by Metal2 columns. Each device
    has its own columns, offset in x from the strips by a Metal1 stub over the next gate, so that
    devices can interleave.
    """
    cell = layout.create_cell(name)
    w, l, series = size["w"], size["l"], size["series"]
    pitch = l + 0.38
    strips = [0.15 + k * pitch for k in range(series + 1)]
    right = series * pitch + 0.3
    device = pcell(kind, w=um(w * series), l=um(l), ng=series)
    pins, fingers = Pins(), []

    slots, y = [], 0.0
    for row in rows:
        slots.append(y)
        y += 2.6 if row == "tie" or isinstance(row, tuple) else w + 1.2
    height = y

    def is_device(row):
        return isinstance(row, str) and row in devices

    members = {}
    for row, y0 in zip(rows, slots):
        if is_device(row):
            members.setdefault(row, []).append(y0)
    device_rows = [y0 for row, y0 in zip(rows, slots) if is_device(row)]
    for row, y0 in zip(rows, slots):
        if row == "dummy":
            assert y0 < device_rows[0] or y0 > device_rows[-1], "dummies belong at the ends"

    gate_nets = list(dict.fromkeys(devices[label][1] for label in members))
    spacing = [0.0] if len(gate_nets) == 1 else [-2.0, 2.0]
    gate_x = {net: 0.34 + l / 2 + dx for net, dx in zip(gate_nets, spacing)}
    tie_start = max(gate_x.values()) + 1.0
    node_offset = {label: k * COLUMN_STEP for k, label in
                   enumerate(label for label, ys in members.items() if len(ys) > 1)}
    column_drains = [label for label in members if isinstance(devices[label][2], tuple)]
    drain_offset = {label: k * COLUMN_STEP for k, label in enumerate(column_drains)}
    assert len(gate_nets) == 1 or not column_drains, "a second gate line crosses drain columns"

    def join(x, offset, y_row):
        if offset:
            hwire(cell, "Metal1", x, x + offset, y_row)
        via(cell, "Metal1", "Metal2", x + offset, y_row)

    # rows
    gate_spans = {net: [] for net in gate_nets}
    for row, y0 in zip(rows, slots):
        if row == "tie" or isinstance(row, tuple):
            tie(cell, kind, tie_start, right + 0.5, y0 + 0.8)
            via(cell, "Metal1", "Metal2", strips[-1], y0 + 1.3)
            continue
        place(cell, device, 0, y0)
        box(cell, "GatPoly", 0.34, y0 + w + 0.10, strips[-1] - 0.11, y0 + w + 0.42)
        via(cell, "Metal1", "Metal2", strips[-1], y0 + w / 2)
        middle = y0 + w / 2
        if row == "dummy":
            poly_contact(cell, gate_x[gate_nets[0]], y0 + w + 0.26)
            hwire(cell, "Metal1", strips[0], strips[-1], middle)
            vwire(cell, "Metal1", gate_x[gate_nets[0]], middle, y0 + w + 0.26)
            continue
        member, gate, drain = devices[row]
        fingers.append((member, db.DTrans(db.DVector(0, y0)), device, None))
        poly_contact(cell, gate_x[gate], y0 + w + 0.26)
        gate_spans[gate].append(y0 + w + 0.26)
        if row in node_offset:
            for x in strips[1:-1]:
                join(x, node_offset[row], middle)
        if drain == "diode":
            gate_spans[gate].append(middle)
        if drain == "diode" and gate == gate_nets[0]:
            hwire(cell, "Metal1", strips[0], gate_x[gate], middle)
        elif drain == "diode":
            via(cell, "Metal1", "Metal2", strips[0], middle)
            hwire(cell, "Metal2", strips[0], gate_x[gate], middle)
            via(cell, "Metal1", "Metal2", gate_x[gate], middle)
        elif isinstance(drain, tuple):
            join(strips[0], drain_offset[row], middle)
        else:
            hwire(cell, "Metal1", -0.5, strips[0], middle)
            pins.add(drain, "Metal1", -0.5, middle)

    # exits through tie slots
    drain_spans = {label: [ys[0] + w / 2, ys[-1] + w / 2] for label, ys in members.items()}
    for row, y0 in zip(rows, slots):
        if not isinstance(row, tuple):
            continue
        for what in row[1]:
            if what in gate_nets:
                gate_spans[what].append(y0 + 1.6)
            else:
                drain_spans[what].append(y0 + 0.8)
    for row, y0 in zip(rows, slots):
        if not isinstance(row, tuple):
            continue
        for what in row[1]:
            if what in gate_nets:
                x_exit, exit_y, layer_name, net = gate_x[what], y0 + 1.6, "Metal1", what
                crossed = [other for other in gate_nets if gate_x[other] < x_exit
                           and min(gate_spans[other]) < exit_y < max(gate_spans[other])]
            else:
                x_exit = strips[0] + drain_offset[what]
                exit_y, layer_name, net = y0 + 0.8, "Metal2", devices[what][2][1]
                crossed = [other for other in column_drains if drain_offset[other] < drain_offset[what]
                           and min(drain_spans[other]) < exit_y < max(drain_spans[other])]
            assert not crossed, f"{name}: the exit of {what} crosses {crossed}"
            hwire(cell, layer_name, -0.5, x_exit, exit_y)
            pins.add(net, layer_name, -0.5, exit_y)

    # gate lines, rail and columns
    for net, ys in gate_spans.items():
        vwire(cell, "Metal1", gate_x[net], min(ys), max(ys))
    vwire(cell, "Metal2", strips[-1], slots[0] + 1.3, slots[-1] + 1.3)
    for label, offset in node_offset.items():
        ys = members[label]
        for x in strips[1:-1]:
            vwire(cell, "Metal2", x + offset, ys[0] + w / 2, ys[-1] + w / 2)
    for label, offset in drain_offset.items():
        vwire(cell, "Metal2", strips[0] + offset, min(drain_spans[label]), max(drain_spans[label]))

    return cell, pins, height, strips[-1], fingers


# TAIL ARRAY
def tail_array(name, size, order, nets):
    """The vbp stacks, each cut into a drain half and a source half of series devices.

    Drain halves form the left column, bottom to top in `order`, and source halves the right
    column in the reverse order, so that every stack is centred on the array. Each stack's middle
    node crosses the gap between the columns on a Metal2 column of its own. Fingers keep the
    width of the vbp diode in the bias, because narrower ones carried about 9% less current.
    """
    cell = layout.create_cell(name)
    w, l, series = size["w"], size["l"], size["series"]
    assert size["fingers"] == 1 and series % 2 == 0
    half = series // 2
    pitch = l + 0.38
    strips = [0.15 + k * pitch for k in range(half + 1)]
    gap = [strips[-1] + 1.0 + k * COLUMN_STEP for k in range(len(order))]
    x_right = gap[-1] + 1.0
    rail = x_right + strips[-1]
    right = x_right + half * pitch + 0.3
    gate_x = 0.34 + l / 2
    device = pcell("pmos", w=um(w * half), l=um(l), ng=half)
    pins, fingers = Pins(), []

    count = len(order)
    lower = (count - 1) // 2
    rows = ["tie", "dummy"] + list(range(lower // 2 + 1)) + ["tie"]
    rows += list(range(lower // 2 + 1, count - lower // 2 - 1))
    rows += [("tie", "vbp")] + list(range(count - lower // 2 - 1, count)) + ["dummy", "tie"]
    assert [row for row in rows if isinstance(row, int)] == list(range(count))
    slots, y = [], 0.0
    for row in rows:
        slots.append(y)
        y += w + 1.2 if row == "dummy" or isinstance(row, int) else 2.6
    height = y
    device_y = {row: y0 for row, y0 in zip(rows, slots) if isinstance(row, int)}

    for row, y0 in zip(rows, slots):
        if not (row == "dummy" or isinstance(row, int)):
            tie(cell, "pmos", gate_x + 1.0, right + 0.5, y0 + 0.8)
            via(cell, "Metal1", "Metal2", rail, y0 + 1.3)
            if isinstance(row, tuple):
                hwire(cell, "Metal1", -0.5, gate_x, y0 + 1.6)
                pins.add(nets[row[1]], "Metal1", -0.5, y0 + 1.6)
            continue
        for x0 in (0.0, x_right):
            place(cell, device, x0, y0)
        box(cell, "GatPoly", 0.34, y0 + w + 0.10, rail - 0.11, y0 + w + 0.42)
        poly_contact(cell, gate_x, y0 + w + 0.26)
        via(cell, "Metal1", "Metal2", rail, y0 + w / 2)
        if row == "dummy":
            hwire(cell, "Metal1", strips[0], rail, y0 + w / 2)
            vwire(cell, "Metal1", gate_x, y0 + w / 2, y0 + w + 0.26)
            continue

        # drain half of order[row], source half of its mirror
        drain_side, source_side = order[row], order[count - 1 - row]
        fingers.append((drain_side, db.DTrans(db.DVector(0, y0)), device, None))
        fingers.append((source_side, db.DTrans(db.DVector(x_right, y0)), device, None))
        hwire(cell, "Metal1", -0.5, strips[0], y0 + w / 2)
        pins.add(nets[drain_side], "Metal1", -0.5, y0 + w / 2)
        hwire(cell, "Metal1", strips[-1], gap[row], y0 + 1.0)
        via(cell, "Metal1", "Metal2", gap[row], y0 + 1.0)
        hwire(cell, "Metal1", gap[count - 1 - row], x_right + strips[0], y0 + w - 1.0)
        via(cell, "Metal1", "Metal2", gap[count - 1 - row], y0 + w - 1.0)

    for row in range(count):
        ys = [device_y[row] + 1.0, device_y[count - 1 - row] + w - 1.0]
        vwire(cell, "Metal2", gap[row], min(ys), max(ys))
    first, last = min(device_y.values()), max(device_y.values())
    vwire(cell, "Metal1", gate_x, first + w + 0.26, last + w + 0.26)
    vwire(cell, "Metal2", rail, slots[0] + 1.3, slots[-1] + 1.3)
    return cell, pins, height, rail, fingers


def clamp_array(name, size, nets, gate):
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
    pins.add(gate, "Metal1", -0.5, exit_y)
    top_tie = exit_y + 0.8
    for y_tie in (0.0, top_tie):
        tie(cell, "nmos", -0.2, strips[-1] + 0.15, y_tie + 0.3)
        via(cell, "Metal1", "Metal2", strips[-1], y_tie + 0.8)
    vwire(cell, "Metal2", strips[-1], 0.8, top_tie + 0.8)
    return cell, pins, top_tie + 1.6, strips[-1], []


def place_array(built, y):
    """Mirror an array so that its drains face the channel and its rail lies on the spine."""
    cell, pins, height, rail, fingers = built
    return place_cell(cell, pins, height, fingers, db.DTrans(2, True, db.DVector(SPINE_X + rail, y)))


def place_group(built, y):
    cell, pins, height, fingers = built
    return place_cell(cell, pins, height, fingers, db.DTrans(db.DVector(SPINE_X, y)))


def place_cell(cell, pins, height, fingers, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    for member, local, device, gate in fingers:
        placed.append((member, trans * local, device, gate))
    return pins.moved(trans), height


# INPUT DOUBLET
def doublet(name, nets, size_big, size_small):
    """Four rows of five half-width fingers. The four-finger devices alternate in the outer
    columns like a checkerboard, and the middle column holds the single-finger devices, the first
    sub-pair's in the outer rows and the second's in the inner ones, so that every sub-pair and
    all four devices share one centroid. Each pair of rows has its gates outward and a well tie
    between its rows."""
    assert drawn(size_big)[0] == drawn(size_small)[0] and size_big["l"] == size_small["l"]
    cell = layout.create_cell(name)
    w, l = drawn(size_big)[0], size_big["l"]
    unit = pcell("pmos", w=um(w), l=um(l), ng=1)
    pitch = l + 2.0
    # device: (member, drain, gate, source)
    devices = {
        "P1": (nets["p1"], "pdp", nets["inp"], nets["tail1"]),
        "N1": (nets["n1"], "pdn", nets["inn"], nets["tail1"]),
        "P2": (nets["p2"], "pdp", nets["inp"], nets["tail2"]),
        "N2": (nets["n2"], "pdn", nets["inn"], nets["tail2"]),
    }
    pattern = [["P1", "N2", "N1", "N2", "P1"], ["N2", "P1", "P2", "P1", "N2"],
               ["P1", "N2", "P2", "N2", "P1"], ["N2", "P1", "N1", "P1", "N2"]]
    counts = {label: sum(r.count(label) for r in pattern) for label in devices}
    assert counts["P1"] == counts["N2"] == drawn(size_big)[1]
    assert counts["N1"] == counts["P2"] == drawn(size_small)[1]
    # Rows 1 and 2 both route their gates into the gap between them, so it holds four tracks.
    row_y = [3.0, 3.0 + w + 3.4]
    row_y += [row_y[1] + w + 5.1, row_y[1] + 2 * w + 8.5]
    track_y = [w / 2 - 1.95 + 1.3 * k for k in range(4)]
    tracks = [nets["tail1"], nets["tail2"], "pdp", "pdn"]
    gate_tracks = [nets["inp"], nets["inn"]]
    x_first = 2.0
    columns = len(pattern[0])
    x_last = x_first + (columns - 1) * pitch + l + 0.68
    pins, fingers = Pins(), []

    for r, (names, y0) in enumerate(zip(pattern, row_y)):
        below = r % 2 == 0
        for j, label in enumerate(names):
            x0 = x_first + j * pitch
            member, drain, gate, source = devices[label]
            place(cell, unit, x0, y0)
            fingers.append((member, db.DTrans(db.DVector(x0, y0)), unit, None))
            for strip_x, net in ((x0 + 0.15, source), (x0 + l + 0.53, drain)):
                via(cell, "Metal1", "Metal2", strip_x, y0 + track_y[tracks.index(net)])
            gate_x = x0 + 0.34 + l / 2
            edge = y0 - 0.1 if below else y0 + w + 0.1
            contact_y = y0 - 0.34 if below else y0 + w + 0.34
            box(cell, "GatPoly", x0 + 0.34, edge, x0 + 0.34 + l, contact_y + (-0.18 if below else 0.18))
            poly_contact(cell, gate_x, contact_y)
            gate_y = contact_y + (-1.0 - 0.8 * gate_tracks.index(gate)) * (1 if below else -1)
            vwire(cell, "Metal1", gate_x, contact_y, gate_y)
            via(cell, "Metal1", "Metal2", gate_x, gate_y)
        for k, net in enumerate(tracks):
            hwire(cell, "Metal2", x_first, x_last, y0 + track_y[k])
            pins.add(net, "Metal2", x_last, y0 + track_y[k])
        for k, net in enumerate(gate_tracks):
            y_track = (y0 - 1.34 - 0.8 * k) if below else (y0 + w + 1.34 + 0.8 * k)
            hwire(cell, "Metal2", x_first, x_last, y_track)
            pins.add(net, "Metal2", x_last, y_track)
    height = row_y[-1] + w + 3.0
    well_tie(cell, height, [(x_first + 1.0, x_last, y0 + w + 1.2) for y0 in row_y[0::2]])
    return cell, pins, height, fingers


# CMFB PAIRS
def cmfb_pairs(size):
    """Two rows of one four-gate PCell of half-width fingers, the second the mirror of the
    first: xmc1, xmc2, xmc4, xmc3 below and xmc3, xmc4, xmc2, xmc1 above."""
    cell = layout.create_cell("cmfb_pairs")
    w = drawn(size)[0]
    l = size["l"]
    assert drawn(size)[1] == 2
    device = pcell("pmos", w=um(4 * w), l=um(l), ng=4)
    pitch = l + 0.38
    x0 = 2.0
    row_y = [3.5, 3.5 + w + 3.4]
    strips = [x0 + 0.15 + k * pitch for k in range(5)]
    right = strips[-1] + 0.5
    layouts = [
        (["sense", "ct1", "vss", "ct2", "sense"],
         [("xmc1", "outp"), ("xmc2", "vcm"), ("xmc4", "vcm"), ("xmc3", "outn")]),
        (["sense", "ct2", "vss", "ct1", "sense"],
         [("xmc3", "outn"), ("xmc4", "vcm"), ("xmc2", "vcm"), ("xmc1", "outp")]),
    ]
    tracks = ["sense", "ct1", "ct2"]
    gate_tracks = ["outp", "vcm", "outn"]
    pins, fingers = Pins(), []
    for r, (y0, (strip_nets, gates)) in enumerate(zip(row_y, layouts)):
        below = r == 0
        place(cell, device, x0, y0)
        for x, net in zip(strips, strip_nets):
            if net == "vss":
                via(cell, "Metal1", "Metal5", x, y0 + w - 0.5)
            else:
                via(cell, "Metal1", "Metal2", x, y0 + 0.5 + 1.0 * tracks.index(net))
        for k, net in enumerate(tracks):
            hwire(cell, "Metal2", strips[0], right, y0 + 0.5 + 1.0 * k)
            pins.add(net, "Metal2", right, y0 + 0.5 + 1.0 * k)
        contact_y = y0 - 0.34 if below else y0 + w + 0.34
        sign = -1 if below else 1
        for k, (member, net) in enumerate(gates):
            fingers.append((member, db.DTrans(db.DVector(x0, y0)), device, k))
            gx = x0 + 0.34 + k * pitch + l / 2
            edge = y0 - 0.1 if below else y0 + w + 0.1
            box(cell, "GatPoly", gx - l / 2, edge, gx + l / 2, contact_y + 0.18 * sign)
            poly_contact(cell, gx, contact_y)
            track_y = contact_y + sign * (1.0 + 0.8 * gate_tracks.index(net))
            vwire(cell, "Metal1", gx, contact_y, track_y)
            via(cell, "Metal1", "Metal2", gx, track_y)
        for k, net in enumerate(gate_tracks):
            track_y = contact_y + sign * (1.0 + 0.8 * k)
            hwire(cell, "Metal2", strips[0], right, track_y)
            pins.add(net, "Metal2", right, track_y)
    height = row_y[1] + w + 3.0
    well_tie(cell, height, [(x0 + 1.0, right, row_y[0] + w + 1.2)])
    return cell, pins, height, fingers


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
    return cell, pins, height, []


# PLACEMENT
# Bottom to top: the NMOS arrays, then the PMOS groups in one well.
s = SIZES
for a, b in (("divider", "sink"), ("source", "cmfb_diode"), ("sense_diode", "sense_mirror"),
             ("subtract", "subtract_diode")):
    assert all(s[a].get(k) == s[b].get(k) for k in ("w", "l", "series", "split")), (a, b)
placed = []   # (member, transformation to the top cell, device cell, gate index or None)


def row_size(name):
    width, _ = drawn(s[name])
    return dict(w=width, l=s[name]["l"], series=s[name]["series"])


def count_rows(rows, devices):
    """Check that every device has its drawn number of rows."""
    for label, (member, _, _, size_name) in devices.items():
        assert rows.count(label) == drawn(s[size_name])[1], (member, rows.count(label))
    return {label: spec[:3] for label, spec in devices.items()}


def mirrored(lower, middle):
    return lower + [middle] + lower[::-1]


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


# Both dividers and their sinks in one array, rows alternating, the sinks at the centre.
# Every device is symmetric about the centre tie, so all four share one centroid.
divider_lower = ["dp", "dn"] * 5 + ["dp", "tie"] + ["dn"] + ["dp", "dn"] * 4 + ["sp", "sn"]
divider_rows = (["tie", "dummy", ("tie", ["mirp"])] + mirrored(divider_lower, "tie")
                + [("tie", ["mirn"]), "dummy", "tie"])
divider_devices = count_rows(divider_rows, {
    "dp": ("xmdp", "mirp", "diode", "divider"), "dn": ("xmdn", "mirn", "diode", "divider"),
    "sp": ("xmsp", "mirp", "outp", "sink"), "sn": ("xmsn", "mirn", "outn", "sink")})

# xmup and xmun alternate about the centre tie. With five rows each neither can be symmetric,
# so each has three rows on one side placed to balance its two on the other, which leaves
# 0.12 um between their centroids from the shorter centre slot.
subtract_rows = (["tie", "dummy", ("tie", ["up"])]
                 + ["diode", "down", "up", "diode", "up", "down", "up", ("tie", ["vsub"]),
                    "down", "down", "up", "diode", "down", "up", "diode"]
                 + [("tie", ["down"]), "dummy", "tie"])
subtract_devices = count_rows(subtract_rows, {
    "up": ("xmup", "vsub", ("column", "pdp"), "subtract"),
    "down": ("xmun", "vsub", ("column", "pdn"), "subtract"),
    "diode": ("xmud", "vsub", "diode", "subtract_diode")})

nmos_bottom = y
add(place_array(stack_array("dividers", "nmos", row_size("divider"), divider_rows,
                            divider_devices), y))
add(place_array(stack_array("subtract", "nmos", row_size("subtract"), subtract_rows,
                            subtract_devices), y))
sense_rows = ["tie", "dummy", "diode", "mirror", "diode", ("tie", ["sense"]), "diode", "dummy", "tie"]
sense_devices = count_rows(sense_rows, {
    "diode": ("xmcd", "sense", "diode", "sense_diode"),
    "mirror": ("xmcm", "sense", "cmfb", "sense_mirror")})
add(place_array(stack_array("sense_mirror", "nmos", row_size("sense_diode"), sense_rows,
                            sense_devices), y))
clamped = ["taila1", "taila2", "tailb1", "tailb2", "ct1", "ct2", "pdp", "pdn", "mirp", "mirn",
           "vsub", "sense"]
add(place_array(clamp_array("clamps", s["clamp"], clamped, "pd"), y))
nmos_top = y - GAP

y += 2.0
pmos_bottom = y
add(place_group(cascodes(s["cascode"]), y))
# Well ties every four rows at most, so that no P+ lies over 20 um from one (LU.a).
source_lower = ["diode"] * 4 + ["tie", "diode", "p", "n"]
source_rows = ["tie", "dummy"] + mirrored(source_lower, ("tie", ["cmfb"])) + ["dummy", "tie"]
source_devices = count_rows(source_rows, {
    "diode": ("xmcp", "cmfb", "diode", "cmfb_diode"),
    "p": ("xmop", "cmfb", "outp", "source"), "n": ("xmon", "cmfb", "outn", "source")})
add(place_array(stack_array("sources", "pmos", row_size("source"), source_rows, source_devices), y))
add(place_group(cmfb_pairs(s["cmfb_pair"]), y))
tail_order = ["xmct1", "xmta1", "xmtb1", "xmur", "xmta2", "xmtb2", "xmct2"]
tail_nets = {"xmta1": "taila1", "xmta2": "taila2", "xmtb1": "tailb1", "xmtb2": "tailb2",
             "xmct1": "ct1", "xmct2": "ct2", "xmur": "vsub", "vbp": "vbp"}
add(place_array(tail_array("tails", s["tail"], tail_order, tail_nets), y))
add(place_group(doublet("doublet_b", {"inp": "inbp", "inn": "inbn", "tail1": "tailb1",
                                      "tail2": "tailb2", "p1": "xmb1p", "n1": "xmb1n",
                                      "p2": "xmb2p", "n2": "xmb2n"},
                        s["pair_big"], s["pair_small"]), y))
add(place_group(doublet("doublet_a", {"inp": "inap", "inn": "inan", "tail1": "taila1",
                                      "tail2": "taila2", "p1": "xma1p", "n1": "xma1n",
                                      "p2": "xma2p", "n2": "xma2n"},
                        s["pair_big"], s["pair_small"]), y))
pmos_top = y - GAP
box(top, "NWell", SPINE_X - 1.5, pmos_bottom - 1.0, CHANNEL_X - 2.0, pmos_top + 1.0)

# CAPACITORS
# One column of plates over the circuit in the order p n n p n p p n, whose two sides share a
# centroid, centred on the circuit, with their bottom plates in one Metal5 sheet on vss.
plate_w, plate_l, count = s["plate"]["w"], s["plate"]["l"], s["plate"]["count"]
plate = pcell("cmim", w=um(plate_w), l=um(plate_l))
plate_pitch = plate_l + 2.0
order = ["outp", "outn", "outn", "outp", "outn", "outp", "outp", "outn"]
assert len(order) == 2 * count and order.count("outp") == count
cap_bottom = round((nmos_bottom + pmos_top) / 2 - count * plate_pitch, 2)
box(top, "Metal5", 0.0, cap_bottom, plate_w + 1.2, cap_bottom + 2 * count * plate_pitch)
rails = {}
for k, net in enumerate(order):
    y0 = cap_bottom + k * plate_pitch
    place(top, plate, 0.6, y0 + 0.6)
    placed.append((net, db.DTrans(db.DVector(0.6, y0 + 0.6)), plate, None))
    box(top, "TopMetal1", plate_w - 1.0, round(y0 + plate_l / 3, 2), TOP_RAIL[0],
        round(y0 + 2 * plate_l / 3, 2))
    rails.setdefault(net, []).append((round(y0 + 2.0, 2), round(y0 + plate_pitch - 2.0, 2)))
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
print(f"wrote {OUT.relative_to(ROOT)}")

# MATCHING REPORT
# Centroids of the gate areas (GatPoly over Activ) and plate areas of each placed device.
TARGET = 0.5
pieces = {}
for member, trans, device, gate in placed:
    if member in ("outp", "outn"):
        shapes = db.Region(device.begin_shapes_rec(layer("MIM")))
    else:
        shapes = (db.Region(device.begin_shapes_rec(layer("GatPoly")))
                  & db.Region(device.begin_shapes_rec(layer("Activ"))))
    polygons = sorted(shapes.each(), key=lambda polygon: polygon.bbox().center().x)
    if gate is not None:
        polygons = [polygons[gate]]
    to_top = db.DCplxTrans(trans).to_itrans(layout.dbu)
    for polygon in polygons:
        moved = polygon.transformed(to_top)
        centre = moved.bbox().center()
        pieces.setdefault(member, []).append(
            (moved.area() * layout.dbu ** 2, centre.x * layout.dbu, centre.y * layout.dbu))

MATCHED = [
    ("doublet A xma1p/xma1n", ["xma1p"], ["xma1n"]),
    ("doublet A xma2p/xma2n", ["xma2p"], ["xma2n"]),
    ("doublet B xmb1p/xmb1n", ["xmb1p"], ["xmb1n"]),
    ("doublet B xmb2p/xmb2n", ["xmb2p"], ["xmb2n"]),
    ("doublet A, all four", ["xma1p"], ["xma1n"], ["xma2p"], ["xma2n"]),
    ("doublet B, all four", ["xmb1p"], ["xmb1n"], ["xmb2p"], ["xmb2n"]),
    ("doublet tails xmta1/xmta2/xmtb1/xmtb2", ["xmta1"], ["xmta2"], ["xmtb1"], ["xmtb2"]),
    ("subtraction xmup/xmun", ["xmup"], ["xmun"]),
    ("dividers xmdp/xmdn", ["xmdp"], ["xmdn"]),
    ("sinks xmsp/xmsn", ["xmsp"], ["xmsn"]),
    ("sources xmop/xmon", ["xmop"], ["xmon"]),
    ("CMFB tails xmct1/xmct2", ["xmct1"], ["xmct2"]),
    ("CMFB pairs xmc1+xmc2/xmc3+xmc4", ["xmc1", "xmc2"], ["xmc3", "xmc4"]),
    ("CMFB inputs xmc1/xmc3", ["xmc1"], ["xmc3"]),
    ("plates outp/outn", ["outp"], ["outn"]),
]
over = []
for label, *members in MATCHED:
    dx, dy = spread({"+".join(names): [piece for name in names for piece in pieces.get(name, [])]
                     for names in members})
    verdict = "ok" if max(dx, dy) <= TARGET else f"OVER the {TARGET} um target"
    if max(dx, dy) > TARGET:
        over.append(label)
    print(f"centroid offset  {label:<40} dx {dx:6.3f} um  dy {dy:6.3f} um  {verdict}")

gates = (db.Region(top.begin_shapes_rec(layer("GatPoly")))
         & db.Region(top.begin_shapes_rec(layer("Activ"))))
labels = [shape.text.string for name in ("Metal2.text", "Metal3.text")
          for shape in top.shapes(layer(name)).each() if shape.is_text()]
print(f"cell {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():,.0f} um2, "
      f"{gates.count()} MOS fingers drawn, {len(labels)} ports")
if over:
    print(f"over target: {', '.join(over)}")
