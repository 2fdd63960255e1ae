import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# RULES
TIE_REACH = 20.0        # um, LU.b
CIRCLE_POINTS = 64      # vertices on the reach circle, four of them on the axes

# figure, layers, space, width above, run above (um)
SPACING = [
    ("m1_wide_space_violations", ["Metal1"], 0.22, 0.3, 1.0),
    ("mn_wide_space_violations", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24, 0.39, 1.0),
    ("m_10um_space_violations", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 0.6, 10.0, 10.0),
    ("tm2_wide_space_violations", ["TopMetal2"], 5.0, 5.0, 50.0),
]
MARKERS_SHOWN = 10


class RuleError(Exception):
    pass


# INPUT
def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {path}")
    return layout, cell


def check_netlist(path, cell_name):
    """The netlist under sign-off must define the measured cell, so that the figures are of
    the circuit that is simulated."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read netlist {path}: {error}") from None
    if not re.search(rf"^\.subckt\s+{re.escape(cell_name)}\s", text, re.IGNORECASE | re.MULTILINE):
        raise RuleError(f"{path} does not define {cell_name}")


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


# LU.b
def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def nplus_out_of_reach(layout, cell):
    """N+ active in the substrate that lies beyond TIE_REACH of every substrate tie.

    The kit's derivation: pwell is the cell's extent less NWell, PWell:block and the outline of
    DigiSub, N+ is Activ not under pSD or nSD:block, and a tie is Activ under pSD in pwell.
    The ties grow by a circle, so the reach is Euclidean and a corner reaches no farther than
    an edge. The kit's LU.b keeps a whole N+ shape once any part of it is in reach.
    """
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    digisub = region(layout, cell, DIGISUB)
    pwell = (db.Region(cell.bbox()) - region(layout, cell, NWELL)
             - region(layout, cell, PWELL_BLOCK) - (digisub - digisub.sized(-1)))

    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH))).merged()
    return nplus - reach


# WIDE-METAL SPACING
def wide_space_markers(layout, metal, space, width, run):
    """Places where metal comes closer than space to a line wider than width over a parallel
    run longer than run. Each place is one merged marker, so two wide lines facing each
    other count once.

    Shielding is off because the wide lines are also metal, and with it on the coincident
    edges of two facing wide lines hide their space from each other.
    """
    half = to_dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Metrics.Projection,
                                   None, to_dbu(layout, run) + 1, None, False)
    return pairs.polygons().merged()


def spacing_markers(layout, cell, layers, space, width, run):
    markers = db.Region()
    for name in layers:
        metal = region(layout, cell, METALS[name])
        markers += wide_space_markers(layout, metal, space, width, run)
    return markers


# FIGURES
def measure(path, cell_name=None, netlist=None):
    """Figures and markers of a drawn cell, flattened."""
    layout, cell = load(path, cell_name)
    if netlist is not None:
        check_netlist(netlist, cell.name)
    layers = [ACTIV] + list(METALS.values())
    if all(region(layout, cell, spec).is_empty() for spec in layers):
        raise RuleError(f"{cell.name} holds neither Activ nor metal")

    out = nplus_out_of_reach(layout, cell)
    figures = {"lub_nplus_out_um2": out.area() * layout.dbu ** 2}
    markers = {"lub_nplus_out_um2": out}
    for name, metals, space, width, run in SPACING:
        found = spacing_markers(layout, cell, metals, space, width, run)
        figures[name] = found.count()
        markers[name] = found
    return figures, markers, layout.dbu


def main(argv):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--netlist", help="a netlist that must define the cell")
    args = parser.parse_args(argv[1:])
    try:
        figures, markers, dbu = measure(args.gds, args.cell, args.netlist)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.3f}")

    # where, on stderr so that no line reads as a figure
    for name, found in markers.items():
        for k, polygon in enumerate(found.each()):
            if k == MARKERS_SHOWN:
                print(f"{name}: {found.count() - k} more", file=sys.stderr)
                break
            box = polygon.bbox().to_dtype(dbu)
            print(f"{name}: x {box.left:.2f} to {box.right:.2f}, y {box.bottom:.2f} to {box.top:.2f}",
                  file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
