import pytest

from milan import bench, cell, measure


def corner(folder):
    return bench.Corner(1.2, 1.2, 0.45, 27.0, "header.spice", str(folder / "cells.spice"), folder)


def test_schematics_follow_the_extracted_cell(tmp_path):
    full = cell.with_schematics(corner(tmp_path), folder=tmp_path / "spice")
    lines = (tmp_path / "cells_with_bias.spice").read_text().splitlines()
    assert lines[0] == f".include {tmp_path / 'cells.spice'}"
    assert lines[1:] == [f".include {tmp_path / 'spice' / name}.spice" for name in cell.SCHEMATICS]
    assert full.netlist == str(tmp_path / "cells_with_bias.spice")
    assert (full.vdd, full.header, full.folder) == (1.2, "header.spice", tmp_path)


def test_core_levels_are_not_included_twice(tmp_path):
    full = cell.with_schematics(corner(tmp_path))
    text = (tmp_path / "cells_with_bias.spice").read_text()
    deck = bench.preamble(full, "title")
    for name in ("milan_ladder", "milan_core"):
        assert name not in text
        assert deck.count(f"{name}.spice") == 1


def test_worst_common_mode_keeps_its_sign():
    assert cell.worst_common_mode({"n5": 12.0, "n1": -30.0}) == -30.0
    assert cell.worst_common_mode({"n5": 50.0, "n1": 0.0}) == 50.0


def test_common_mode_beyond_the_limit_fails():
    with pytest.raises(measure.MeasureError):
        cell.worst_common_mode({"n5": 22.0, "n1": -50.1})
    with pytest.raises(measure.MeasureError):
        cell.worst_common_mode({"n5": 20.0}, limit_mv=10.0)
