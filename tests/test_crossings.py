import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("crossings", Path(__file__).parents[1] / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

ROWS = crossings.rows_of("signoff/milan.toml")


def write_run(folder, bench, log, figures=None, table=None):
    (folder / f"{bench}.log").write_text(log)
    run = folder / bench / "spec" / bench / "corner"
    run.mkdir(parents=True)
    (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in (figures or {}).items()))
    if table:
        header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        (folder / bench / "spec" / "table.md").write_text(header + table)
    return crossings.read_run(folder / f"{bench}.log", ROWS)


# ROW STATUS FROM SIGNOFF
def test_met_and_missed_rows(tmp_path):
    about = ROWS["edge"]["about"]
    met = write_run(tmp_path, "ac", "exit 0\n", {"f3db_hz": 45.3},
                    f"| {about} | 40 to 50 | 45.3 | Hz | x | 45.3 | 45.3 | met on the schematic |\n")
    assert crossings.judge(met, "f3db_hz", "edge") == ("45.3 met", None)
    missed = write_run(tmp_path, "wake", "exit 0\n", {"f3db_hz": 52.1},
                       f"| {about} | 40 to 50 | 52.1 | Hz | x | 52.1 | 52.1 | missed on the schematic |\n")
    cell, case = crossings.judge(missed, "f3db_hz", "edge")
    assert cell == "52.1 missed" and "52.1" in case


def test_row_not_judged_is_listed(tmp_path):
    run = write_run(tmp_path, "ac", "exit 0\n", {"rej60_db": 40.0})
    assert crossings.judge(run, "rej60_db", "rejection")[1] is not None


# OWN CRITERIA
@pytest.mark.parametrize("margin, listed", [(49.9, True), (50.1, False), (-12.0, True)])
def test_tail_margin(tmp_path, margin, listed):
    run = write_run(tmp_path, "ota_gm", "exit 0\n", {"tail_margin_mv": margin})
    assert (crossings.judge(run, "tail_margin_mv", None)[1] is not None) == listed


@pytest.mark.parametrize("code, listed", [(0, True), (1, False), (14, False), (15, True)])
def test_trim_code_ends(tmp_path, code, listed):
    run = write_run(tmp_path, "ac", "exit 0\n", {"trim_code": code})
    assert (crossings.judge(run, "trim_code", None)[1] is not None) == listed


# RUNS THAT FAILED
def test_failed_run_is_listed(tmp_path):
    run = write_run(tmp_path, "wake", "wake x: error: timestep too small\nexit 1\n", {"ready_ms": 121.25})
    cell, case = crossings.judge(run, "ready_ms", "wake_time")
    assert cell == "did not finish" and "timestep" in case


def test_missing_log_is_listed(tmp_path):
    run = crossings.read_run(tmp_path / "startup.log", ROWS)
    assert crossings.judge(run, "t_start_ms", "bias_startup") == ("not run", "not run")


def test_garbled_figure_is_listed(tmp_path):
    run = write_run(tmp_path, "powerdown", "exit 0\n", {"ipd_na": "nan nA"})
    assert crossings.judge(run, "ipd_na", "powerdown_current") == ("not printed", "ipd_na not printed")
