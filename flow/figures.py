"""Figures of the routed sequencer, read from the stock flow's reports and the kit's DRC."""
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "milan_seq" / "base"
ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)

# CHIP FILL RULES
# The kit's minimum global density and minimum coverage of 800 um windows, which chip fill meets.
# Fill only adds shapes, so every maximum is counted with the other rules.
FILL_RULES = frozenset((
    "AFil.g", "GFil.g", "M1.j", "M2.j", "M3.j", "M4.j", "M5.j", "TM1.c", "TM2.c",
    "AFil.g2", "M1Fil.h", "M2Fil.h", "M3Fil.h", "M4Fil.h", "M5Fil.h",
))


class FlowError(ValueError):
    """A figure cannot be read from the flow's output."""


def read_slack(text):
    """Setup and hold slack in ns from the lines 'setup_ns X' and 'hold_ns X'."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("setup_ns", "hold_ns"):
            continue
        if fields[0] in values:
            raise FlowError(f"{fields[0]} is given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise FlowError(f"{fields[0]} is not a number: {fields[1]}") from None
        if not math.isfinite(value) or abs(value) > 1e20:
            raise FlowError(f"{fields[0]} = {value} means no timed path")
        values[fields[0]] = value
    if set(values) != {"setup_ns", "hold_ns"}:
        raise FlowError("need both setup_ns and hold_ns")
    return values["setup_ns"], values["hold_ns"]


def worst_slack(setup, hold):
    return min(setup, hold)


def route_violations(metrics):
    """Detailed-routing DRC errors, antenna nets and antenna pins, in that order."""
    counts = []
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metric {key} is missing or not a count: {value!r}")
        counts.append(value)
    return tuple(counts)


def klayout_violations(text):
    """Items of a KLayout report database as (rule violations, fill-rule violations)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report cannot be read: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError("the DRC report holds no item list")
    known = {(category.findtext("name") or "").strip().strip("'") for category in root.iter("category")}
    known.discard("")
    rules = fill = 0
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in known:
            raise FlowError(f"a DRC item names no known rule: {name!r}")
        if name in FILL_RULES:
            fill += 1
        else:
            rules += 1
    return rules, fill


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"{path}: {error}") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(str(error)) from None


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m flow.figures WORK_HOME", file=sys.stderr)
        return 2
    work = Path(argv[0])
    logs = work / "logs" / STAGE
    try:
        slack = {}
        for corner in ("slow", "fast"):
            setup, hold = read_slack(read_text(work / f"slack_{corner}.txt"))
            print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns")
            slack[corner] = worst_slack(setup, hold)
        drc, antenna_nets, antenna_pins = route_violations(read_json(logs / "5_2_route.json"))
        rules, fill = klayout_violations(read_text(work / "drc" / "6_final_milan_seq_full.lyrdb"))
        final = read_json(logs / "6_report.json")
        cells = final["finish__design__instance__count__stdcell"]
        area = final["finish__design__instance__area__stdcell"]
        die = final["finish__design__die__area"]
    except (FlowError, KeyError) as error:
        print(f"flow.figures: {error}", file=sys.stderr)
        return 1
    print(f"route: {drc} DRC errors, {antenna_nets} antenna nets, {antenna_pins} antenna pins")
    print(f"klayout: {rules} rule violations, {fill} fill-rule violations left to chip fill")
    print(f"design: {cells} cells without fill, {area:.1f} um2 of cells, {die:.1f} um2 die")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {drc + antenna_nets + antenna_pins + rules}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
