import importlib.util
from pathlib import Path

import numpy as np
import pytest

from milan import measure, post

SPEC = importlib.util.spec_from_file_location("tolerance", Path(__file__).parents[1] / "doc" / "tolerance.py")
tolerance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tolerance)

FIGURES = ["trim_code", "gain10_change_db", "im40_dbc", "hd3_dbc", "rej60_tone_db", "out10_mv",
           "out30_uv", "out40_uv", "out60_uv"]


# POST SCRIPT
def write_tones(folder, out_tones, gain10=0.95, stop=0.45):
    freq = np.array([9.0, 10.0, 11.0])
    np.savetxt(folder / "tolerance_ac.txt", np.column_stack([freq, np.full(3, gain10)]))
    t = np.linspace(0.0, stop, 45001)
    vin = 10e-3 * np.sin(2 * np.pi * 10 * t) + 25e-3 * np.sin(2 * np.pi * 60 * t)
    vo = sum(amplitude * np.sin(2 * np.pi * f * t + 0.3) for f, amplitude in out_tones.items())
    np.savetxt(folder / "tolerance_tran.txt", np.column_stack([t, vin, t, vo]))


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_tones(tmp_path, capsys):
    write_tones(tmp_path, {10: 9.5e-3 * 0.9, 30: 9.5e-6, 40: 3e-6, 60: 150e-6})
    post.tolerance(tmp_path)
    found = printed(capsys)
    assert found["in10_mv"] == pytest.approx(10.0, rel=1e-3)
    assert found["in60_mv"] == pytest.approx(25.0, rel=1e-3)
    assert found["gain10_change_db"] == pytest.approx(20 * np.log10(0.9), abs=2e-3)
    assert found["hd3_dbc"] == pytest.approx(20 * np.log10(9.5e-6 / 8.55e-3), abs=0.05)
    assert found["im40_dbc"] == pytest.approx(20 * np.log10(3e-6 / 8.55e-3), abs=0.05)
    assert found["rej60_tone_db"] == pytest.approx(20 * np.log10(150e-6 / 25e-3), abs=0.01)


def test_record_too_short(tmp_path):
    write_tones(tmp_path, {10: 9e-3}, stop=0.3)
    with pytest.raises(measure.MeasureError):
        post.tolerance(tmp_path)


def test_missing_transient(tmp_path):
    write_tones(tmp_path, {10: 9e-3})
    (tmp_path / "tolerance_tran.txt").unlink()
    with pytest.raises(Exception, match="was not written"):
        post.tolerance(tmp_path)


# NOTE TABLE
def write_corner(run_dir, corner, lines, exit_code, figures=None):
    (run_dir / f"{corner}.log").write_text("\n".join(lines + [f"exit {exit_code}"]) + "\n")
    for word, values in (figures or {}).items():
        folder = run_dir / corner / "spec" / "tolerance" / f"{corner}_a60_{word}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"trim_code = {values.pop('trim_code', 7)}\n")
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def good(**changes):
    values = {name: -1.5 for name in FIGURES if name != "trim_code"}
    return values | changes


def test_finished_run_gives_figures(tmp_path):
    write_corner(tmp_path, "tt_1v20_27c", ["tolerance tt_1v20_27c a60=50m: trim_ref=0.948..0.954, trim_code=7"], 0,
                 {"50m": good(hd3_dbc=-71.24)})
    status, cells, reason = tolerance.run_cells(tmp_path, "tt_1v20_27c", "50m")
    assert reason is None and status != "failed"
    assert cells[FIGURES.index("hd3_dbc")] == "-71.2"


def test_failed_run_shows_its_reason(tmp_path):
    line = "tolerance tt_1v20_27c a60=300m: ngspice: timestep too small; see x/run.log"
    write_corner(tmp_path, "tt_1v20_27c", [line], 1)
    status, cells, reason = tolerance.run_cells(tmp_path, "tt_1v20_27c", "300m")
    assert status == "failed" and set(cells) == {"failed"} and "timestep too small" in reason


def test_run_without_summary_fails(tmp_path):
    write_corner(tmp_path, "ss_1v08_0c", ["tolerance ss_1v08_0c a60=50m: trim_code=5", "Traceback: killed"], 1,
                 {"50m": good()})
    status, _, reason = tolerance.run_cells(tmp_path, "ss_1v08_0c", "100m")
    assert status == "failed" and "killed" in reason


def test_figure_missing_fails(tmp_path):
    values = good()
    del values["im40_dbc"]
    write_corner(tmp_path, "tt_1v20_27c", ["tolerance tt_1v20_27c a60=100m: trim_code=7"], 0, {"100m": values})
    status, cells, reason = tolerance.run_cells(tmp_path, "tt_1v20_27c", "100m")
    assert status == "failed" and "not printed" in cells and "im40_dbc" in reason


def test_corner_not_run(tmp_path):
    status, cells, reason = tolerance.run_cells(tmp_path, "ss_1v08_0c", "50m")
    assert status == "not run" and set(cells) == {"not run"} and reason


def test_note_is_filled_between_markers(tmp_path):
    write_corner(tmp_path, "tt_1v20_27c", ["tolerance tt_1v20_27c a60=50m: trim_code=7"], 0, {"50m": good()})
    for name, text in {"started": "2026-12-25 08:00:00", "finished": "2026-12-25 08:30:00", "commit": "abc1234",
                       "jobs": "4", "command": "make tolerance"}.items():
        (tmp_path / name).write_text(text + "\n")
    note = tmp_path / "note.md"
    note.write_text(f"# Note\n\nBefore.\n\n{tolerance.START}\nold\n{tolerance.END}\n\nAfter.\n")
    tolerance.main(tmp_path, note, "tt_1v20_27c ss_1v08_0c", "50m 100m")
    text = note.read_text()
    assert "old" not in text and "Before." in text and "After." in text
    assert "commit abc1234" in text and "30 minutes" in text
    assert text.count("| `ss_1v08_0c` |") == 2 and "not run" in text
