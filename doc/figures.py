"""The datasheet's curves, plotted from the run folder of one `signoff run signoff/milan.toml`."""
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = {"tt_1v20_27c": "tt, 1.2 V, 27 C", "ss_1v08_0c": "ss, 1.08 V, 0 C",
           "ff_1v32_70c": "ff, 1.32 V, 70 C"}
COLOURS = {"tt_1v20_27c": "tab:blue", "ss_1v08_0c": "tab:green", "ff_1v32_70c": "tab:red"}
SIZE = (6.4, 3.6)


def columns(path, count):
    """A wrdata file: the scale, then each of count real vectors."""
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise SystemExit(f"{path} has {data.shape[1]} columns, not {2 * count}")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(count)]


def save(figure, axes, out, name, run, source):
    axes.grid(True, which="both", alpha=0.3)
    figure.text(0.01, 0.01, f"{source}\n{run}", fontsize=7, alpha=0.7)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(out / name, dpi=90)
    plt.close(figure)
    print(f"wrote {out / name}")


# RESPONSE
def response(spec, out, run, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        freq, gain = columns(spec / "ac" / corner / "response.txt", 1)
        axes.semilogx(freq, 20 * np.log10(gain), color=COLOURS[corner], label=label)
    axes.axvline(60, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(1, 200)
    axes.set_ylim(-70, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Response after trim, 60 Hz dashed")
    axes.legend(fontsize=8)
    save(figure, axes, out, "response.png", run, source)


# NOISE
def noise(spec, out, run, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        freq, density, _ = columns(spec / "noise" / corner / "noise_spectrum.txt", 2)
        axes.loglog(freq, density * 1e9, color=COLOURS[corner], label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise density, 0.5 to 40 Hz")
    axes.legend(fontsize=8)
    save(figure, axes, out, "noise.png", run, source)


# MISMATCH
def sample_values(spec, row):
    """{corner: [(sample, value)]} of one row, from the run's values.csv."""
    found = {corner: [] for corner in CORNERS}
    with open(spec / "values.csv") as table:
        for line in csv.DictReader(table):
            match = re.fullmatch(r"(\S+) sample (\d+)", line["where"])
            if line["row"] == row and match and match[1] in found:
                found[match[1]].append((int(match[2]), float(line["value"])))
    if not all(found.values()):
        raise SystemExit(f"values.csv holds no samples of {row} at some corner")
    return found


def mismatch(spec, out, run, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for position, (corner, points) in enumerate(sample_values(spec, "rejection_mismatch").items()):
        values = [value for _, value in points]
        spread = np.linspace(-0.15, 0.15, len(values))
        axes.plot(position + spread, values, "o", color=COLOURS[corner], markersize=4)
    axes.axhline(30, color="black", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)), list(CORNERS.values()), fontsize=8)
    axes.set_ylabel("rejection at 60 Hz (dB)")
    axes.set_title("60 Hz rejection of 30 mismatch samples, each trimmed; limit 30 dB")
    save(figure, axes, out, "mismatch.png", run, source)


# TRIM
def logged_code(folder):
    """The trim code that one ac run printed last, or None."""
    found = re.findall(r"(?m)^trim_code = (\d+)", (folder / "run.log").read_text())
    return int(found[-1]) if found else None


def trim_codes(spec):
    """{corner: [code of each mismatch sample]} read from each ac run's log."""
    codes = {corner: [] for corner in CORNERS}
    for folder in sorted((spec / "ac").glob("*_sample_*")):
        corner = folder.name.split("_sample_")[0]
        code = logged_code(folder)
        if corner in codes and code is not None:
            codes[corner].append(code)
    if not all(codes.values()):
        raise SystemExit("no trim code was read at some corner")
    return codes


def trim(spec, out, run, source):
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.27
    for position, (corner, codes) in enumerate(trim_codes(spec).items()):
        counts = np.bincount(codes, minlength=16)
        axes.bar(np.arange(16) + (position - 1) * width, counts, width, color=COLOURS[corner],
                 label=CORNERS[corner])
    axes.set_xticks(range(16))
    axes.set_xlabel("trim code chosen at 27 C")
    axes.set_ylabel("mismatch samples")
    axes.set_title("Trim code by corner, 30 samples each")
    axes.legend(fontsize=8)
    save(figure, axes, out, "trim.png", run, source)


# WAKE
def wake(spec, out, run, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        time, output, ready, _ = columns(spec / "wake" / corner / "whole.txt", 3)
        axes.plot(time * 1e3, output * 1e3, color=COLOURS[corner], label=label)
        rise = time[np.argmax(ready > ready.max() / 2)]
        axes.axvline(rise * 1e3, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (ms), en rises at 1 ms")
    axes.set_ylabel("differential output (mV)")
    axes.set_title("Wake-up with 10 mV DC input, ready dotted")
    axes.legend(fontsize=8)
    save(figure, axes, out, "wake.png", run, source)


# MODEL
MODEL_FIGURES = [("edge_hz", "edge (Hz)"), ("rej60_db", "rejection at 60 Hz (dB)"),
                 ("irn_uvrms", "noise 0.5 to 40 Hz (uVrms)")]


def model_figures(spec):
    """{corner: {name: value}} of the model bench's printed figures."""
    found = {}
    for corner in CORNERS:
        log = spec / "model" / corner / "command.log"
        if not log.exists():
            raise SystemExit(f"{log} is missing")
        found[corner] = {name: float(value) for name, value in
                         re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", log.read_text())}
    return found


def model(spec, out, run, source):
    figures = model_figures(spec)
    figure, panels = plt.subplots(1, len(MODEL_FIGURES), figsize=(SIZE[0] * 1.4, SIZE[1]))
    for panel, (name, label) in zip(panels, MODEL_FIGURES):
        for position, corner in enumerate(CORNERS):
            panel.plot(position - 0.1, figures[corner][f"transistor_{name}"], "o", color=COLOURS[corner])
            panel.plot(position + 0.1, figures[corner][f"model_{name}"], "x", color="black")
        panel.set_xticks(range(len(CORNERS)), [corner[:2] for corner in CORNERS])
        panel.set_title(label, fontsize=9)
        panel.margins(y=0.3)
    panels[0].legend(["transistors", "model"], fontsize=7)
    save(figure, panels[-1], out, "model.png", run, "model against transistors (extracted OTA)")


PLOTS = [response, noise, mismatch, trim, wake, model]

# TABLES
SOURCES = {"model": "model and transistors", "logic": "RTL and gates in Icarus", "flow": "routed layout, OpenSTA"}
TRANSISTORS = "transistors, extracted OTA"


def number(value):
    return f"{value:.5g}"


def row_values(spec):
    """{row: {corner: [values]}} from the run's values.csv."""
    found = {}
    with open(spec / "values.csv") as table:
        for line in csv.DictReader(table):
            corner = line["where"].split()[0]
            try:
                value = float(line["value"])
            except ValueError:
                continue
            found.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return found


def rows_table(spec, limits):
    values = row_values(spec)
    lines = ["| Row | Limit | Unit | tt | ss | ff | Source |", "|---|---|---|---|---|---|---|"]
    for row in limits["spec"]:
        low, high = row.get("min"), row.get("max")
        limit = " to ".join(number(v) for v in (low, high) if v is not None)
        if low is None or high is None:
            limit = f"at least {number(low)}" if high is None else f"at most {number(high)}"
        cells = []
        for corner in CORNERS:
            got = values.get(row["name"], {}).get(corner)
            if not got:
                cells.append("")
            elif low is not None and high is not None:
                cells.append(number(min(got)) if min(got) == max(got) else
                             f"{number(min(got))} to {number(max(got))}")
            else:
                cells.append(number(min(got) if high is None else max(got)))
        about = row["about"] + (" (stretch)" if row.get("stretch") else "")
        source = SOURCES.get(row["figure"].split(".")[0], TRANSISTORS)
        lines.append(f"| {about} | {limit} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def trim_table(spec):
    codes = trim_codes(spec)
    lines = ["| Corner | Nominal part | Mismatch samples, least to greatest |", "|---|---|---|"]
    for corner, label in CORNERS.items():
        code = logged_code(spec / "ac" / corner)
        if code is None:
            raise SystemExit(f"no trim code in the nominal ac run at {corner}")
        lines.append(f"| {label} | {code} | {min(codes[corner])} to {max(codes[corner])} |")
    return "\n".join(lines)


def model_table(spec):
    figures = model_figures(spec)
    names = [("trim_code", "trim code at 27 C")] + MODEL_FIGURES + [("rej59_61_db", "least rejection 59 to 61 Hz (dB)")]
    lines = ["| Figure | " + " | ".join(f"{corner[:2]} model | {corner[:2]} transistors" for corner in CORNERS) + " |",
             "|---|" + "---|" * (2 * len(CORNERS))]
    for name, label in names:
        cells = [f"{number(figures[corner][f'model_{name}'])} | {number(figures[corner][f'transistor_{name}'])}"
                 for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def fill(text, key, table, run):
    start, end = f"<!-- {key}: generated by doc/figures.py -->", f"<!-- end {key} -->"
    if start not in text or end not in text:
        raise SystemExit(f"the datasheet has no {key} markers")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return f"{head}{start}\nFrom {run}.\n\n{table}\n{end}{tail}"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 doc/figures.py RUN_FOLDER 'RUN NAME'")
    spec = Path(argv[1]) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} is not a signoff run's spec folder")
    out = Path(__file__).parent
    source = "extracted OTA cells, schematic bias, switches and ladder"
    for plot in PLOTS:
        plot(spec, out, argv[2], source)

    limits = tomllib.loads((out.parent / "signoff" / "milan.limits.toml").read_text())
    sheet = out / "datasheet.md"
    text = sheet.read_text()
    text = fill(text, "rows", rows_table(spec, limits), argv[2])
    text = fill(text, "trim", trim_table(spec), argv[2])
    text = fill(text, "model", model_table(spec), argv[2])
    sheet.write_text(text)
    print(f"wrote {sheet}")


if __name__ == "__main__":
    main(sys.argv)
