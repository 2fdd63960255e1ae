"""Trimmed benches of the MILAN core that need more than a plain deck, run by signoff as command benches."""
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, netlist, spice

ROOT = Path.cwd()
CODES = range(16)
# Currents here are nanoamperes, so the absolute tolerances sit well below the default.
# With the defaults the ladder's start-up stopped on 'timestep too small' at the input node. A
# relative tolerance of 1e-4 kept the five-OTA core from any operating point at ss and ff (gmin
# and source stepping failed, and the transient fallback stopped short of the real state).
OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7"
# Transients that cross the enable edge stop on 'timestep too small' while the enable level
# shifter flips, at one corner with one integration method and at another with another (Design
# failures, "Start-up transients stopped at the enable edge"). Such a run is repeated once with
# each of these in turn, and the first that passes is kept.
# Trapezoidal integration comes last and only at 1e-4, since at 1e-3 its ringing on the supply
# current put the bias's 2% settling at 3 to 22 ms where gear reads 0.1 ms. The start-up bench
# tries gear at 1e-3 first, whose power-down operating point converges, because gear at 1e-4
# crawled at 12 us in the loaded start-up at tt. The whole circuit tries gear at 1e-4 first,
# because gear at 1e-3 crawled at 0.5 us there, as the sequencer's hold lines rose.
EDGE_OPTIONS = [".options method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7",
                ".options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7",
                ".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7"]
WHOLE_OPTIONS = [EDGE_OPTIONS[1], EDGE_OPTIONS[0], EDGE_OPTIONS[2]]
# Power-down current above which a run is taken as not in power-down before the edge.
ASLEEP_A = 100e-9
# The edge reads nothing below 10 Hz, and this grid holds the ac deck's points from there.
TRIM_SWEEP = "ac dec 100 10 200"
# Sweeps of the core that the model bench reads the transistors with, as the plain decks do.
SWEEP = "ac dec 100 1 200"
BAND = "ac lin 21 59 61"
NOISE_SWEEP = "dec 20 0.5 40"
# en rises at 1 ms in 200 ns in every transient that wakes the core, as the sequencer's output
# bridge drives it. With a 1 us edge the start-up transients stop on 'timestep too small' while
# the enable shifter flips (design failures, "Start-up transients stopped at the enable edge").
EN_AT = 1e-3
EN_EDGE = 200e-9
EN_LOAD = "100f"  # pin and wire of each line from the sequencer


@dataclass
class Corner:
    vdd: float
    vddd: float
    vcm: float
    temp: float
    header: str
    netlist: str
    folder: Path
    cm_offset: float = 0.0  # source common mode above vcm
    process: str = "tt"

    @classmethod
    def from_env(cls):
        def need(name):
            value = os.environ.get(name)
            if not value:
                raise SystemExit(f"{name} is not set; run this bench through signoff")
            return value
        return cls(float(need("SIGNOFF_VDD")), float(need("SIGNOFF_VDDD")), float(need("SIGNOFF_VCM")),
                   float(need("SIGNOFF_TEMP")), need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"),
                   Path(need("SIGNOFF_DIR")), float(os.environ.get("SIGNOFF_CM_OFFSET", 0)),
                   need("SIGNOFF_PROCESS"))


def bits(code, vddd):
    return [vddd if (code >> k) & 1 else 0.0 for k in range(4)]


def preamble(corner, title, levels=("milan_ladder", "milan_core")):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'spice' / (name + '.spice')}" for name in levels]
    lines += [OPTIONS, ""]
    return "\n".join(lines)


def enable(corner, en):
    """Enable source through 1 kohm onto en_a: high, low, or rising at EN_AT in EN_EDGE."""
    if en == "rise":
        wave = f"pwl(0 0 {EN_AT} 0 {EN_AT + EN_EDGE} {corner.vddd})"
    else:
        wave = f"{corner.vddd if en else 0}"
    # 100 fF stands for the pin and a wire from the sequencer across the macro (about 500 um).
    # With only the level shifter's gates on en_a the bias alone stopped on 'timestep too small'
    # at en_a 4 us after the edge at ss, and with 50 fF the loaded start-up on the common-centroid
    # cell stopped there at tt.
    return f"ven en_s 0 {wave}\nren en_s en_a 1k\ncen en_a 0 {EN_LOAD}\n"


def supplies(corner):
    return f"""
vdd vdd 0 {corner.vdd}
vddd vddd 0 {corner.vddd}
vcm vcm 0 {corner.vcm}
"""


# A transient that crosses the sequencer's events can also crawl: at a clock edge with nothing
# analog moving, its step doubles to about 125 ps and is cut back, thousands of times, and it
# neither fails nor finishes (Design failures, "Whole-circuit transients crawled at clock edges").
# Every transient that starts in power-down therefore runs in chunks of CRAWL_POINTS accepted
# points, and one whose time advanced less than CRAWL_FLOOR_S over a chunk is stopped as a crawl.
# The least advance over 1000 points in the finished runs was 81 us (wake at ff, at the start),
# and 14 ns in a crawl, so the bound sits between them. Each chunk advances at least the floor,
# so the loop ends after at most stop / CRAWL_FLOOR_S chunks.
CRAWL_POINTS = 1000
CRAWL_FLOOR_S = 1e-6
CRAWLED = "transient crawled"
TRAN = re.compile(r"^tran +\S+ +(\S+)(?: +\S+){0,2} *$", re.M)


def guarded(deck):
    """The deck with its one tran line run in chunks that must each advance CRAWL_FLOOR_S."""
    matches = list(TRAN.finditer(deck))
    if len(matches) != 1:
        raise spice.SimulationError(f"the deck has {len(matches)} tran lines, not one to guard")
    match = matches[0]
    stop = netlist.spice_number(match.group(1))
    loop = f"""stop after {CRAWL_POINTS}
{match.group(0)}
let guard_n = length(time)
let guard_t = time[guard_n - 1]
let guard_last = 0
let guard_crawl = 0
while guard_t < {stop * (1 - 1e-9):.12g}
  if guard_t - guard_last < {CRAWL_FLOOR_S:g}
    let guard_crawl = 1
    break
  end
  let guard_last = guard_t
  let guard_next = guard_n + {CRAWL_POINTS}
  set guard_after = "$&guard_next"
  stop after $guard_after
  resume
  let guard_n = length(time)
  let guard_t = time[guard_n - 1]
end
if guard_crawl
  echo "{CRAWLED}: less than {CRAWL_FLOOR_S:g} s in {CRAWL_POINTS} points, at $&guard_t s"
  quit
end"""
    return deck[:match.start()] + loop + deck[match.end():]


# At one process corner each list's first setting crawled in both clean-clone sign-offs of the
# drawn cell with the model and the plain decks, and the second got through: wake and function
# at ff, where gear at 1e-4 crawled at 2.25 ms (the first clock edge after en) and was stopped
# after about 8 minutes, and the loaded start-up at ss, where gear at 1e-3 crawled. There the
# first two settings swap places, so the run that got through is tried first; the figures are
# those of the same setting as before (Design failures, "Crawled first tries in every sign-off").
SWAPPED_AT = {"whole": "ff", "loaded": "ss"}


def settings_for(kind, process):
    """The integration settings that a power-down transient of this kind tries, in order."""
    order = WHOLE_OPTIONS if kind == "whole" else EDGE_OPTIONS
    if SWAPPED_AT.get(kind) == process:
        order = [order[1], order[0]] + order[2:]
    return order


def run_from_power_down(deck, folder, name, settings=EDGE_OPTIONS):
    """Run a transient that starts in power-down and crosses the enable edge.

    Its operating point may come from ngspice's transient fallback, because the caller checks
    the power-down state before the edge. The options line (OPTIONS) is replaced by each of
    settings in turn until one run gets through the edge without stopping or crawling.
    """
    if OPTIONS not in deck:
        raise spice.SimulationError(f"{name}: the deck has no options line to replace")
    deck = guarded(deck)
    stops = []
    for options in settings:
        try:
            log = spice.run(deck.replace(OPTIONS, options), folder, name, transient_op=True)
        except spice.SimulationError as error:
            if "imestep too small" not in str(error) and CRAWLED not in str(error):
                raise
            stops.append(options.split()[1] + (" (crawl)" if CRAWLED in str(error) else ""))
            continue
        print(f"{name}: {options[len('.options '):]}" + (f" after stops with {', '.join(stops)}"
                                                         if stops else ""))
        return log
    raise spice.SimulationError(f"{name}: timestep too small or a crawl with every integration "
                                 f"setting ({', '.join(stops)})")


def check_asleep(t, idd, name):
    """Fail unless the supply current just before the enable edge is a power-down current."""
    asleep = abs(measure.mean_current(t, idd, EN_AT / 2, EN_AT * 0.95))
    if asleep > ASLEEP_A:
        raise measure.MeasureError(f"{name}: {asleep * 1e9:.3g} nA before the enable edge, "
                                   f"not in power-down")


def trim_pins(corner, code):
    t = bits(code, corner.vddd)
    return "".join(f"vt{k} trim{k} 0 {v}\n" for k, v in enumerate(t))


def driven_core(corner, code):
    """The core fed through 10 kohm a side from the source on sig, with 2 pF a side at the output."""
    return f"""vicm icm vcm {corner.cm_offset}
esp srcp icm sig 0 0.5
esn srcn icm sig 0 -0.5
rsp srcp inp 10k
rsn srcn inn 10k
clp outp 0 2p
cln outn 0 2p
{trim_pins(corner, code)}xcore vdd 0 vddd vcm inp inn outp outn en_a hold_cm_n hold_dm_n trim0 trim1 trim2 trim3 milan_core
"""


def fixture(corner, code, en=True, hold=False, source="dc 0 ac 1"):
    """The core with its supplies, a differential source through 10 kohm a side, and 2 pF a side."""
    return supplies(corner) + f"""vsig sig 0 {source}
{enable(corner, en)}vhcm hold_cm_n 0 {0 if hold else corner.vddd}
vhdm hold_dm_n 0 {0 if hold else corner.vddd}
""" + driven_core(corner, code)


# OPERATING POINT CHECK
# A failed operating point can end in a state that is no equilibrium of the running core (output
# common mode at 0.11 V, the start-up node half on). The vbp diode carries 9.96 to 11.43 nA at
# the trimmed codes of the three corners (the drawn cell's cmfb bench), and the trim scales it by
# 0.76 to 1.36 of code 6, so the range below holds every code and still catches a core that is off
# or half on. It is read at the stack's top device, which the planted vbp diode fault keeps.
OUTCM_LIMIT_MV = 50.0
IREF_RANGE_NA = (5.0, 20.0)
OP_PRINT = """op
let outcm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
let iref_na = abs(@n.xcore.xbias.xdp1.nsg13_lv_pmos[ids]) * 1e9
echo "outcm_mv = $&outcm_mv"
echo "iref_na = $&iref_na"
"""


def check_running(log, name):
    """Fail unless the operating point in log is that of a running core."""
    found = spice.figures(log)
    if "outcm_mv" not in found or "iref_na" not in found:
        raise spice.SimulationError(f"{name}: the operating point check printed no figures")
    outcm, iref = found["outcm_mv"], found["iref_na"]
    if abs(outcm) > OUTCM_LIMIT_MV:
        raise measure.MeasureError(f"{name}: operating point with the output common mode "
                                   f"{outcm:.3g} mV from vcm")
    if not IREF_RANGE_NA[0] <= iref <= IREF_RANGE_NA[1]:
        raise measure.MeasureError(f"{name}: operating point with a reference current of "
                                   f"{iref:.3g} nA")
    return found


def edge_of_code(corner, code, folder):
    """Edge at 27 C of one trim code."""
    deck = preamble(corner, f"MILAN trim code {code}") + fixture(corner, code)
    deck += f".control\noption temp=27\n{OP_PRINT}{TRIM_SWEEP}\nlet h = mag(v(outp)-v(outn))\n"
    deck += f"wrdata trim_{code}.txt h\n.endc\n.end\n"
    check_running(spice.run(deck, folder, f"trim_{code}"), f"trim code {code}")
    freq, mag = spice.table(folder / f"trim_{code}.txt", 1)
    return measure.edge_hz(freq, mag)


def trim(corner):
    """Trim code chosen at 27 C: the edge nearest 45 Hz, by bisection on the core's .ac."""
    folder = corner.folder / "trim"
    code, edges = measure.search_code(lambda candidate: edge_of_code(corner, candidate, folder),
                                      len(CODES))
    print(f"trim_code = {code}")
    print(f"trim_edge_hz = {edges[code]:.4g}")
    return code


# Grounded capacitance a side outside each OTA, as in the ladder, for the loop-gain bench.
# The floating capacitors are left out because less capacitance is the harder case.
NODE_LOADS = {"n1": "198.61u", "l2": "170.44u", "n3": "194.88u", "l4": "143.24u", "n5": "19.95u"}


def bias_only(corner, code, en=True):
    """Level shifters and bias as in the core, without the ladder."""
    return supplies(corner) + enable(corner, en) + trim_pins(corner, code) + f"""\
xsen vdd vddd 0 en_a en_a_h en_a_hb milan_shift
xst0 vdd vddd 0 trim0 trim0_h trim0_hb milan_shift
xst1 vdd vddd 0 trim1 trim1_h trim1_hb milan_shift
xst2 vdd vddd 0 trim2 trim2_h trim2_hb milan_shift
xst3 vdd vddd 0 trim3 trim3_h trim3_hb milan_shift
xbias vdd 0 en_a_h trim0_h trim1_h trim2_h trim3_h vbp vbn milan_bias
xwbp vbp 0 cparasitic c=150f
"""


def cmfb(corner):
    """Phase margin of each OTA's common-mode loop, opened at the CMFB amplifier's output."""
    code = trim(corner)
    cell, _ = netlist.open_cmfb(Path(corner.netlist).read_text())
    deck = preamble(corner, "MILAN common-mode loop gain", levels=()) + cell + bias_only(corner, code)
    control = []
    for node, side in NODE_LOADS.items():
        deck += f"""xota_{node} vdd 0 vcm vcm vcm vcm {node}p {node}n vcm vbp 0 cmo_{node} cmg_{node} milan_ota_open
vinj_{node} cmg_{node} cmo_{node} dc 0 ac 0
xcp_{node} {node}p 0 cap_cmim w={side} l={side}
xcn_{node} {node}n 0 cap_cmim w={side} l={side}
"""
    deck += "cload_p n5p 0 2p\ncload_n n5n 0 2p\n"
    for node in NODE_LOADS:
        control += [f"alter vinj_{other} ac=0" for other in NODE_LOADS if other != node]
        control += [f"alter vinj_{node} ac=1", "ac dec 20 0.1 100meg",
                    f"let loop = -v(cmo_{node})/v(cmg_{node})", f"wrdata loop_{node}.txt loop"]
    deck += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    spice.run(deck, corner.folder, "cmfb")
    margins = {}
    for node in NODE_LOADS:
        freq, loop = spice.table(corner.folder / f"loop_{node}.txt", 1)
        margins[node] = measure.phase_margin_deg(freq, loop)
        print(f"pm_{node}_deg = {margins[node]:.4g}")
    print(f"pm_deg = {min(margins.values()):.4g}")


def start_time(corner, deck, name, floor):
    # Steps of at most 5 us read the 2% settling time to a few microseconds.
    deck += """
.control
tran 20u 40m 0 5u
let idd = -i(vdd)
wrdata idd.txt idd
.endc
.end
"""
    folder = corner.folder / name
    run_from_power_down(deck, folder, name, settings_for(name, corner.process))
    t, idd = spice.table(folder / "idd.txt", 1)
    check_asleep(t, idd, name)
    final = measure.mean_current(t, idd, 0.035, 0.04)
    if final < floor:
        # A core that never left its zero-current state settles at once on leakage; count it
        # as not started within the record, which fails the row.
        print(f"{name}: supply current {final * 1e9:.3g} nA at the end, below {floor * 1e9:.3g} nA")
        return (t[-1] - EN_AT) * 1e3
    return measure.settle_time(t, idd, EN_AT, 0.02, final) * 1e3


def startup(corner):
    """Enable to supply current within 2 % of its final value: bias alone, then with the ladder.

    The bias alone draws about 60 nA and the core about 600 nA once running, and a few nA
    before; 20 nA and 200 nA are the least final currents taken as started.
    """
    code = trim(corner)
    alone = start_time(corner, preamble(corner, "MILAN bias start-up", levels=()) +
                       bias_only(corner, code, en="rise"), "alone", 20e-9)
    loaded = start_time(corner, preamble(corner, "MILAN bias start-up with its OTAs") +
                        fixture(corner, code, en="rise", hold=True), "loaded", 200e-9)
    print(f"t_start_bias_ms = {alone:.4g}")
    print(f"t_start_loaded_ms = {loaded:.4g}")
    print(f"t_start_ms = {max(alone, loaded):.4g}")


COSIM = ROOT / "build" / "cosim" / "milan_seq_cosim.so"


def whole(corner, code, signal):
    """Core and sequencer, en rising at 1 ms, clock at 1 kHz, both through 1 kohm with 200 ns edges."""
    if not COSIM.exists():
        raise SystemExit(f"{COSIM} is missing; run make cosim first")
    return supplies(corner) + f"""ven en_s 0 pwl(0 0 {EN_AT} 0 {EN_AT + EN_EDGE} {corner.vddd})
vclk clk_s 0 pulse(0 {corner.vddd} 0.25m 200n 200n 0.4998m 1m)
ren en_s en 1k
rclk clk_s clk 1k
xseq vddd 0 en clk en_a hold_cm_n hold_dm_n ready milan_seq_dig library="{COSIM}"
cen en_a 0 {EN_LOAD}
chcm hold_cm_n 0 {EN_LOAD}
chdm hold_dm_n 0 {EN_LOAD}
{signal}
""" + driven_core(corner, code)


def whole_deck(corner, code, title, signal, stop):
    deck = preamble(corner, title, levels=("milan_ladder", "milan_core", "milan_seq_dig"))
    deck += whole(corner, code, signal)
    deck += f"""
.control
tran 50u {stop} 0 50u
let vo = v(outp)-v(outn)
let idd = -i(vdd)
wrdata whole.txt vo v(ready) idd
.endc
.end
"""
    return deck


WAKE_INPUT = "10m"


def settled_output(corner, code):
    """Differential output of the running core at its DC solution, with the wake bench's input.

    A value read late in the wake transient would take in whatever slow ringing is left then.
    """
    deck = preamble(corner, "MILAN settled output") + fixture(corner, code, source=f"dc {WAKE_INPUT}")
    deck += f""".control
{OP_PRINT}let settled_mv = (v(outp) - v(outn)) * 1e3
echo "settled_mv = $&settled_mv"
.endc
.end
"""
    return check_running(spice.run(deck, corner.folder, "settled"), "settled output")["settled_mv"] / 1e3


def wake(corner):
    """Ready time after en, and the output's distance from its settled value when ready rises."""
    code = trim(corner)
    settled = settled_output(corner, code)
    stop = EN_AT + 0.13
    # The input ramps to its DC value in power-down, before en rises.
    signal = f"vsig sig 0 pwl(0 0 {EN_AT * 0.2} 0 {EN_AT * 0.7} {WAKE_INPUT})"
    deck = whole_deck(corner, code, "MILAN wake-up through the sequencer", signal, stop)
    run_from_power_down(deck, corner.folder, "wake", settings_for("whole", corner.process))
    t, vo, ready, idd = spice.table(corner.folder / "whole.txt", 3)
    check_asleep(t, idd, "wake")
    t_ready = measure.crossing_time(t, ready, corner.vddd / 2, rising=True, after=EN_AT)
    error = abs(np.interp(t_ready, t, vo) - settled)
    print(f"ready_ms = {(t_ready - EN_AT) * 1e3:.5g}")
    print(f"settle_err_mv = {error * 1e3:.4g}")
    print(f"settled_mv = {settled * 1e3:.5g}")


def func(corner):
    """Wake through the sequencer, then a 10 Hz and a 60 Hz tone of 10 mV peak each."""
    code = trim(corner)
    start, window, stop = 0.125, 0.3, 0.5
    signal = (f"vsig10 sig mid sin(0 10m 10 {start})\n"
              f"vsig60 mid 0 sin(0 10m 60 {start})")
    deck = whole_deck(corner, code, "MILAN whole circuit, 10 Hz and 60 Hz tones", signal, stop)
    run_from_power_down(deck, corner.folder, "func", settings_for("whole", corner.process))
    t, vo, ready, idd = spice.table(corner.folder / "whole.txt", 3)
    check_asleep(t, idd, "func")
    t_ready = measure.crossing_time(t, ready, corner.vddd / 2, rising=True, after=EN_AT)
    if t_ready > start:
        raise measure.MeasureError("ready rose after the tones started")
    a10, a60 = measure.tone_amplitudes(t, vo, [10.0, 60.0], window, 10.0)
    print(f"ready_ms = {(t_ready - EN_AT) * 1e3:.5g}")
    print(f"rej60_db = {measure.db(a10 / a60):.4g}")


BENCHES = {"cmfb": cmfb, "startup": startup, "wake": wake, "func": func}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m milan.bench {{{','.join(BENCHES)}}}")
    corner = Corner.from_env()
    BENCHES[argv[1]](corner)


if __name__ == "__main__":
    main(sys.argv)
