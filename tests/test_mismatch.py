import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("mismatch", Path(__file__).parents[1] / "doc" / "mismatch.py")
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)

CORNER = "tt_1v20_27c"


# FIXTURE
def good_log(code, edges, rejections):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "trim_edge           =  4.480289e+01",
             f"trim_code = {code}",
             f"trim_spare_low = {code:.10e}",
             f"trim_spare_high = {15 - code:.10e}",
             f"trim_spare = {min(code, 15 - code):.10e}"]
    for temperature, edge, rejection in zip((0, 27, 70), edges, rejections):
        lines += [f"Doing analysis at TEMP = {temperature}.000000 and TNOM = 27.000000",
                  "gain10              =  9.495495e-01",
                  f"f3db_hz             =  {edge:e}",
                  f"rej60_db = {rejection:.10e}"]
    lines += [f"f3db_{temperature}c_hz = {edge:g}" for temperature, edge in zip((0, 27, 70), edges)]
    drift = (max(edges) - min(edges)) / edges[1] * 100
    lines += [f"drift_pct = {drift:.10e}", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


FAILED_LOG = good_log(15, (47.1, 45.0, 41.9), (43.1, 43.0, 42.8)).split("Doing analysis at TEMP = 70")[0] + """\
Doing analysis at TEMP = 70.000000 and TNOM = 27.000000
gain10              =  9.327307e-01

Error: measure  f3db_hz  when(WHEN) : out of interval
 meas ac f3db_hz when rel=-3.000000e+00 fall=1 failed!
f3db_0c_hz = 47.1
f3db_27c_hz = 45
f3db_70c_hz = 
"""

SIGNOFF_LOG = f"""\
mismatch {CORNER} mismatch: 1 of 3 runs failed: the measure f3db_hz found nothing, and other figures rest on it; see x
Not a sign-off. Schematic of milan_shift, milan_bias, milan_reset; runs in x
exit 1
"""


def write_records(root, logs, signoff_log=SIGNOFF_LOG):
    for name, text in {"started": "2026-12-25 08:00:00", "finished": "2026-12-25 08:30:00",
                       "commit": "abc1234", "jobs": "2", "samples": str(len(logs))}.items():
        (root / name).write_text(text + "\n")
    for number, text in enumerate(logs, 1):
        folder = root / "run" / "spec" / "mismatch" / f"{CORNER}_sample_{number}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "run.log").write_text(text)
    (root / "run.log").write_text(signoff_log)
    note = root / "note.md"
    note.write_text(f"# Records\n\nWritten by hand.\n\n{mismatch.START}\nold\n{mismatch.END}\n")
    return note


LOGS = [good_log(4, (45.8, 45.1, 44.8), (43.6, 43.6, 43.9)), FAILED_LOG,
        good_log(10, (45.1, 45.5, 46.8), (42.3, 42.5, 42.9))]


# ONE SAMPLE
def test_good_sample(tmp_path):
    (tmp_path / "run.log").write_text(LOGS[2])
    sample = mismatch.read_sample(tmp_path / "run.log")
    assert sample["failed"] is None
    assert sample["trim_code"] == 10 and sample["trim_spare"] == 5
    assert sample["f3db_hz"] == [45.1, 45.5, 46.8]
    assert sample["rej60_db"] == [42.3, 42.5, 42.9]
    assert sample["drift_pct"] == pytest.approx(3.7362637)


def test_failed_sample_keeps_its_reason(tmp_path):
    (tmp_path / "run.log").write_text(FAILED_LOG)
    reason = mismatch.read_sample(tmp_path / "run.log")["failed"]
    assert reason == "at 70 C, code 15: Error: measure f3db_hz when(WHEN) : out of interval"


def test_short_log_is_failed(tmp_path):
    (tmp_path / "run.log").write_text(LOGS[0].split("drift_pct")[0])
    assert mismatch.read_sample(tmp_path / "run.log")["failed"] == "printed no drift_pct"


def test_transient_fallback_is_counted(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\n" + LOGS[0])
    assert mismatch.read_sample(tmp_path / "run.log")["fallback"]


# WHAT STOPS THE SCRIPT
def test_unreadable_figure_stops(tmp_path):
    (tmp_path / "run.log").write_text(LOGS[0].replace("drift_pct = ", "drift_pct = nan"))
    with pytest.raises(SystemExit, match="cannot read"):
        mismatch.read_sample(tmp_path / "run.log")


def test_missing_log_stops(tmp_path):
    note = write_records(tmp_path, [LOGS[0], None, LOGS[2]])
    with pytest.raises(SystemExit, match="missing"):
        mismatch.main(["mismatch.py", str(tmp_path), str(note), "run"])


def test_count_unlike_signoffs_stops(tmp_path):
    note = write_records(tmp_path, [LOGS[0], LOGS[0], LOGS[2]])
    with pytest.raises(SystemExit, match="signoff counts 1"):
        mismatch.main(["mismatch.py", str(tmp_path), str(note), "run"])


def test_signoff_log_without_status_stops(tmp_path):
    note = write_records(tmp_path, LOGS, SIGNOFF_LOG.replace("exit 1\n", ""))
    with pytest.raises(SystemExit, match="exit status"):
        mismatch.main(["mismatch.py", str(tmp_path), str(note), "run"])


# NOTE
def test_note_lists_the_failed_sample(tmp_path):
    note = write_records(tmp_path, LOGS)
    mismatch.main(["mismatch.py", str(tmp_path), str(note), "run"])
    text = note.read_text()
    assert text.startswith("# Records\n\nWritten by hand.\n\n")
    assert "old" not in text
    assert "commit abc1234" in text and "the extracted OTA cell" in text
    assert "| Samples run | 3 |" in text and "| Samples failed | 1 |" in text
    assert "- tt_1v20_27c, sample 2: at 70 C, code 15: Error: measure" in text
    assert "| Least codes to spare | 4 |" in text
    assert "| Samples at code 0 or 15 | 0 |" in text
    assert "| Least edge, 0 to 70 C (Hz) | 44.8 (sample 1) |" in text
    assert "| Greatest edge, 0 to 70 C (Hz) | 46.8 (sample 3) |" in text
    assert "| Largest drift over 0 to 70 C (%) | 3.7363 (sample 3) |" in text
    assert "| Least rejection at 60 Hz, 0 to 70 C (dB) | 42.3 (sample 3) |" in text
    assert "| 4 | 1 |" in text and "| 10 | 1 |" in text and "| 15 | 0 |" in text
