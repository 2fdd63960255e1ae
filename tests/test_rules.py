import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "rules.py"
SPEC = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)


def draw(folder, shapes, name="case"):
    """A GDS of one cell from (layer, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for spec, *corners in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*corners))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def figures(folder, shapes):
    return rules.measure(draw(folder, shapes))[0]


# LU.b
def strip(tie_left):
    """An N+ strip 30 um by 2 um with a 1 um tie abutting one end."""
    tie = (-1.0, 0.0, 0.0, 2.0) if tie_left else (30.0, 0.0, 31.0, 2.0)
    return [(rules.ACTIV, 0.0, 0.0, 30.0, 2.0), (rules.ACTIV, *tie), (rules.PSD, *tie)]


@pytest.mark.parametrize("tie_left", [True, False])
def test_strip_beyond_reach(tmp_path, tie_left):
    assert figures(tmp_path, strip(tie_left))["lub_nplus_out_um2"] == pytest.approx(20.0, abs=1e-6)


def test_ties_at_both_ends_or_well(tmp_path):
    both = strip(True) + strip(False)[1:]
    assert figures(tmp_path, both)["lub_nplus_out_um2"] == 0
    well = strip(True) + [(rules.NWELL, -2.0, -1.0, 32.0, 3.0)]
    assert figures(tmp_path, well)["lub_nplus_out_um2"] == 0


def test_no_tie_counts_all(tmp_path):
    shapes = [(rules.ACTIV, 0.0, 0.0, 30.0, 2.0), (rules.PSD, -1.0, -1.0, 0.0, 0.0)]
    assert figures(tmp_path, shapes)["lub_nplus_out_um2"] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("gap, expected", [(13.0, 0.0), (15.0, 1.0)])
def test_diagonal_reach_is_round(tmp_path, gap, expected):
    # 13 um each way is 18.4 um to 19.8 um from the tie, 15 um each way is 21.2 um and more.
    tie = (0.0, 0.0, 1.0, 1.0)
    nplus = (1.0 + gap, 1.0 + gap, 2.0 + gap, 2.0 + gap)
    shapes = [(rules.ACTIV, *tie), (rules.PSD, *tie), (rules.ACTIV, *nplus)]
    assert figures(tmp_path, shapes)["lub_nplus_out_um2"] == pytest.approx(expected, abs=1e-6)


# WIDE-METAL SPACING
# figure, layer, space, width limit, run limit, narrow width
CASES = [
    ("m1_wide_space_violations", "Metal1", 0.22, 0.3, 1.0, 0.16),
    ("mn_wide_space_violations", "Metal2", 0.24, 0.39, 1.0, 0.2),
    ("mn_wide_space_violations", "Metal5", 0.24, 0.39, 1.0, 0.2),
    ("m_10um_space_violations", "Metal1", 0.6, 10.0, 10.0, 0.16),
    ("m_10um_space_violations", "Metal4", 0.6, 10.0, 10.0, 0.2),
    ("tm2_wide_space_violations", "TopMetal2", 5.0, 5.0, 50.0, 2.0),
]


def pair(layer, wide_width, narrow_width, space, run, wide_left):
    """A wide line and a narrow one beside it, both run um long."""
    spec = rules.METALS[layer]
    if wide_left:
        return [(spec, -wide_width, 0.0, 0.0, run), (spec, space, 0.0, space + narrow_width, run)]
    return [(spec, 0.0, 0.0, wide_width, run), (spec, -space - narrow_width, 0.0, -space, run)]


@pytest.mark.parametrize("figure, layer, space, width, run, narrow", CASES)
@pytest.mark.parametrize("wide_left", [True, False])
def test_space_limit(tmp_path, figure, layer, space, width, run, narrow, wide_left):
    wide = width + 0.01
    assert figures(tmp_path, pair(layer, wide, narrow, space - 0.01, run + 0.01, wide_left))[figure] == 1
    assert figures(tmp_path, pair(layer, wide, narrow, space, run + 0.01, wide_left))[figure] == 0


@pytest.mark.parametrize("figure, layer, space, width, run, narrow", CASES)
@pytest.mark.parametrize("wide_left", [True, False])
def test_width_and_run_limits(tmp_path, figure, layer, space, width, run, narrow, wide_left):
    close = space - 0.01
    assert figures(tmp_path, pair(layer, width, narrow, close, run + 0.01, wide_left))[figure] == 0
    assert figures(tmp_path, pair(layer, width + 0.01, narrow, close, run, wide_left))[figure] == 0


@pytest.mark.parametrize("wide_long", [True, False])
@pytest.mark.parametrize("overlap, expected", [(0.9, 0), (1.1, 1)])
def test_run_is_the_overlap(tmp_path, wide_long, overlap, expected):
    spec = rules.METALS["Metal2"]
    long_line, short_line = (0.0, 20.0), (20.0 - overlap, 30.0)
    wide, narrow = (long_line, short_line) if wide_long else (short_line, long_line)
    shapes = [(spec, 0.0, wide[0], 1.0, wide[1]), (spec, 1.2, narrow[0], 1.4, narrow[1])]
    assert figures(tmp_path, shapes)["mn_wide_space_violations"] == expected


def test_facing_wide_lines_count_once_and_places_add(tmp_path):
    spec = rules.METALS["Metal3"]
    facing = [(spec, 0.0, 0.0, 1.0, 5.0), (spec, 1.2, 0.0, 2.2, 5.0)]
    assert figures(tmp_path, facing)["mn_wide_space_violations"] == 1
    apart = facing + [(spec, 0.0, 20.0, 1.0, 25.0), (spec, 1.2, 20.0, 1.4, 25.0)]
    found = figures(tmp_path, apart)
    assert found["mn_wide_space_violations"] == 2
    assert found["m1_wide_space_violations"] == 0 and found["m_10um_space_violations"] == 0


# COMMAND LINE
def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True, check=False)


def test_prints_every_figure(tmp_path):
    result = run(draw(tmp_path, strip(True)), "case")
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"lub_nplus_out_um2"} | {case[0] for case in CASES}
    assert float(lines["lub_nplus_out_um2"]) == pytest.approx(20.0)
    assert "lub_nplus_out_um2: x 20.00 to 30.00, y 0.00 to 2.00" in result.stderr


def test_netlist_names_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt case a b\nr1 a b 1k\n.ends case\n")
    result = run(draw(tmp_path, strip(True)), "--netlist", netlist)
    assert result.returncode == 0 and "lub_nplus_out_um2 = 20.000" in result.stdout


def test_bad_input_fails(tmp_path):
    good = draw(tmp_path, strip(True))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    empty = draw(tmp_path, [], name="empty")
    other = tmp_path / "other.spice"
    other.write_text(".subckt case_b a b\nr1 a b 1k\n.ends\n")
    for args in [(tmp_path / "missing.gds",), (garbled,), (good, "milan_ota"), (empty,),
                 (good, "--netlist", other), (good, "--netlist", tmp_path / "missing.spice")]:
        result = run(*args)
        assert result.returncode != 0 and result.stdout == ""
    with pytest.raises(rules.RuleError):
        rules.measure(garbled)
