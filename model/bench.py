"""The model bench: block simulations feed the filter model, which is compared with the core."""
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from milan import bench as core
from milan import measure, spice

from . import filter as equations
from . import ladder as topology
from .parameters import (CODES, Characterisation, Noise, Ota, Parameters, load_parameters,
                         write_parameters)

ROOT = Path.cwd()
LADDER = ROOT / "spice" / "milan_ladder.spice"
PARAMETER_FILE = "model_parameters.json"
TRIM_TEMPERATURE = 27.0
# Gm is read where the pairs' own poles are far off, the ports and the excess phase at the edge.
PORT_SWEEP = "ac lin 11 10 60"
GM_HZ = 10.0
PORT_HZ = 45.0
# An operating point that needs ngspice's transient fallback is refused (milan.spice), and with
# the benches' options the bias alone reached one only that way at some codes (tt, 70 C, code 4,
# where the fallback left Gm 2% high). Such a deck is run again with each of these in turn. The
# last two were needed at ss, 27 C, code 1, and agreed there on Gm within 0.03%.
RETRY_OPTIONS = [core.OPTIONS,
                 ".options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-7",
                 ".options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7",
                 ".options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6",
                 ".options method=gear reltol=1e-3 abstol=1e-11 vntol=1e-7"]

SOURCES = {
    "gm_a, gm_b": "milan_ota pair A (pair B) driven differentially, outputs into a differential short, "
                  "2 i(short) at 10 Hz; vbp from milan_bias at the code",
    "delay_a, delay_b": "phase of the same 2 i(short) at 45 Hz, as a delay",
    "g_out, c_out": "milan_ota with its inputs at vcm and 1 V ac between its outputs, real part and "
                    "imaginary part over omega of i(outp)/v(outp) at 45 Hz",
    "g_in_a, c_in_a, g_in_b, c_in_b": "current into inap (inbp) of the driven pair, over v(inap) "
                                      "(v(inbp)), at 45 Hz",
    "g_ab, c_ab, g_ba, c_ba": "current into inap of pair A with pair B driven (g_ab), and into inbp "
                              "with pair A driven (g_ba), over the driving voltage, at 45 Hz",
    "elements": "each cap_cmim and cparasitic geometry of the ladder alone on an ac source, "
                "current over omega at 45 Hz, at the corner's capacitor models",
    "noise": ".noise of the short's current, 0.5 to 40 Hz, referred to pair A by gm_a and fitted "
             "as white (1 + corner / f)",
}


# OTA CHARACTERISATION
def element_lines(keys):
    lines = []
    for k, key in enumerate(keys):
        model, *params = key.split()
        lines += [f"xe{k} e{k} 0 {model} {' '.join(params)}", f"ve{k} e{k} 0 dc 0 ac 1"]
    return "\n".join(lines) + "\n"


def ota_deck(corner, code, temperature, keys, noise):
    deck = core.preamble(corner, f"MILAN model OTA characterisation, code {code}, {temperature:g} C",
                         levels=())
    deck += core.bias_only(corner, code)
    deck += f"""
* PAIR A AND PAIR B, EACH INTO A DIFFERENTIAL SHORT
* The other pair's inputs sit at vcm through 0 V sources, which read the current that the driven
* pair couples into them.
vapa iap vcm dc 0 ac 0.5
vana ian vcm dc 0 ac -0.5
xa vdd 0 iap ian abp abn oap oan vcm vbp 0 milan_ota
vabp abp vcm 0
vabn abn vcm 0
vsa oap oan 0
vbpb ibp vcm dc 0 ac 0.5
vbnb ibn vcm dc 0 ac -0.5
xb vdd 0 bap ban ibp ibn obp obn vcm vbp 0 milan_ota
vbap bap vcm 0
vban ban vcm 0
vsb obp obn 0

* OUTPUT ADMITTANCE
* A floating source sets the differential output and leaves the common mode to the CMFB loop.
* Driven by a current instead, the output swung by gigavolts and its coupling to vbp swamped the
* other pairs' input currents.
xo vdd 0 vcm vcm vcm vcm oop oon vcm vbp 0 milan_ota
vyo oop oon dc 0 ac 1

* IDLE OTAS
* vbp carries the gate leakage of every OTA on it. With three OTAs here it sat 1.2 mV below
* its value in the core at tt, which put Gm 3% high, so two idle OTAs make up the core's five.
xi1 vdd 0 vcm vcm vcm vcm oi1p oi1n vcm vbp 0 milan_ota
vsi1 oi1p oi1n 0
xi2 vdd 0 vcm vcm vcm vcm oi2p oi2n vcm vbp 0 milan_ota
vsi2 oi2p oi2n 0

* LADDER ELEMENTS
{element_lines(keys)}hsense sense 0 vsa 1
.control
option temp={temperature:g}
{PORT_SWEEP}
let gma = 2 * i(vsa)
let gmb = 2 * i(vsb)
let yina = -i(vapa) / 0.5
let yinb = -i(vbpb) / 0.5
let yout = -i(vyo) / 0.5
let yba = -i(vabp) / 0.5
let yab = -i(vbap) / 0.5
wrdata ports.txt gma gmb yina yinb yout yba yab
"""
    deck += f"wrdata elements.txt {' '.join(f'i(ve{k})' for k in range(len(keys)))}\n"
    if noise:
        deck += f"""noise v(sense) vapa {core.NOISE_SWEEP}
setplot noise1
let short = onoise_spectrum^2
wrdata noise.txt short
"""
    return deck + ".endc\n.end\n"


class NoOperatingPoint(spice.SimulationError):
    """No option setting reached an operating point without the transient fallback."""


def with_nodeset(deck, nodes):
    """The deck with a .nodeset of every node voltage in nodes, a few to a line."""
    items = [f"v({name})={value:.10g}" for name, value in nodes.items()]
    lines = "".join(".nodeset " + " ".join(items[k:k + 16]) + "\n" for k in range(0, len(items), 16))
    return deck.replace(".control\n", lines + ".control\n", 1)


def operating_point(corner, code, temperature, keys):
    """Node voltages of one code's deck, to start another from."""
    deck = ota_deck(corner, code, temperature, keys, False).split(".control\n")[0]
    deck += f".control\nset wr_vecnames\noption temp={temperature:g}\nop\nwrdata nodes.txt all\n.endc\n.end\n"
    folder = corner.folder / "ota"
    run_retried(deck, folder, f"op_{temperature:g}c_code{code}")
    lines = (folder / "nodes.txt").read_text().splitlines()
    if len(lines) < 2:
        raise spice.SimulationError(f"{folder / 'nodes.txt'} holds no operating point")
    names, values = lines[0].split()[1::2], lines[1].split()[1::2]
    if len(names) != len(values) or not names:
        raise spice.SimulationError(f"{folder / 'nodes.txt'} is not a table of node voltages")
    return {name: float(value) for name, value in zip(names, values) if "#" not in name}


def run_retried(deck, folder, name):
    failed = []
    for options in RETRY_OPTIONS:
        try:
            spice.run(deck.replace(core.OPTIONS, options), folder, name)
        except spice.SimulationError as error:
            if "Transient op" not in str(error):
                raise
            failed.append(options)
            continue
        return options
    raise NoOperatingPoint(f"{name}: no operating point without the transient fallback "
                           f"with any of {len(failed)} option settings")


def at_hz(freq, values, target):
    hits = np.nonzero(np.isclose(freq, target))[0]
    if hits.size != 1:
        raise spice.SimulationError(f"the sweep holds no point at {target:g} Hz")
    return values[hits[0]]


def gm_and_delay(freq, gm):
    low = at_hz(freq, gm, GM_HZ)
    sign = 1.0 if low.real > 0 else -1.0
    phase = np.angle(sign * at_hz(freq, gm, PORT_HZ))
    return sign * abs(low), -phase / (2 * np.pi * PORT_HZ)


def conductance_and_capacitance(freq, admittance):
    value = at_hz(freq, admittance, PORT_HZ)
    return value.real, value.imag / (2 * np.pi * PORT_HZ)


def characterise_code(corner, code, temperature, keys, noise=False, nodeset=None):
    """One code's OTA parameters, the elements' values and, with noise, the fitted noise."""
    folder = corner.folder / "ota"
    name = f"ota_{temperature:g}c_code{code}"
    deck = ota_deck(corner, code, temperature, keys, noise)
    if nodeset is not None:
        deck = with_nodeset(deck, nodeset)
    options = run_retried(deck, folder, name)
    if options != core.OPTIONS:
        print(f"{name}: operating point with {options[len('.options '):]}")

    freq, gma, gmb, yina, yinb, yout, yba, yab = spice.table(folder / "ports.txt", 7)
    gm_a, delay_a = gm_and_delay(freq, gma)
    gm_b, delay_b = gm_and_delay(freq, gmb)
    ota = Ota(gm_a, gm_b, delay_a, delay_b, *conductance_and_capacitance(freq, yout),
              *conductance_and_capacitance(freq, yina), *conductance_and_capacitance(freq, yinb),
              *conductance_and_capacitance(freq, yab), *conductance_and_capacitance(freq, yba))

    freq_e, *currents = spice.table(folder / "elements.txt", len(keys))
    elements = {key: -at_hz(freq_e, current, PORT_HZ).imag / (2 * np.pi * PORT_HZ)
                for key, current in zip(keys, currents)}

    fitted = None
    if noise:
        freq_n, short = spice.table(folder / "noise.txt", 1)
        fitted, error = fit_noise(freq_n, 4.0 * short / gm_a ** 2)
        print(f"{name}: noise fit within {error * 100:.2g}% from {freq_n[0]:g} to {freq_n[-1]:.3g} Hz")
    return ota, elements, fitted


def fit_noise(freq, density):
    """white and corner of white (1 + corner / f), least squares in relative error."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size < 3 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise spice.SimulationError("the OTA noise spectrum is missing or not positive")
    rows = np.column_stack([1.0 / density, 1.0 / (freq * density)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones(freq.size), rcond=None)
    if white <= 0 or flicker < 0:
        raise spice.SimulationError(f"the OTA noise does not fit white (1 + corner / f): "
                                    f"white {white:.3g}, flicker {flicker:.3g}")
    noise = Noise(float(white), float(flicker / white))
    return noise, float(np.max(np.abs(noise.density(freq) / density - 1.0)))


class Characteriser:
    """OTA characterisations of one corner, written to the parameter file as they are made."""

    def __init__(self, corner, keys, path):
        self.corner = corner
        self.keys = keys
        self.path = path
        self.sets = {}

    def ensure(self, temperature, code, noise=False):
        item = self.sets.get(temperature)
        if item is not None and code in item.otas and (not noise or item.noise_code == code):
            return
        try:
            ota, elements, fitted = characterise_code(self.corner, code, temperature, self.keys, noise)
        except NoOperatingPoint:
            # The bias found no operating point at ff, 0 C, code 1 with any option setting. It
            # does when started from the node voltages of the nearest code that converged.
            done = [(abs(t - temperature), abs(c - code), t, c)
                    for t, other in self.sets.items() for c in other.otas]
            if not done:
                raise
            *_, near_temperature, near_code = min(done)
            print(f"ota_{temperature:g}c_code{code}: started from the operating point of code "
                  f"{near_code} at {near_temperature:g} C")
            nodes = operating_point(self.corner, near_code, near_temperature, self.keys)
            ota, elements, fitted = characterise_code(self.corner, code, temperature, self.keys, noise,
                                                      nodes)
        otas = dict(item.otas) if item is not None else {}
        otas[code] = ota
        if fitted is None and item is not None:
            fitted, noise_code = item.noise, item.noise_code
        else:
            noise_code = code if fitted is not None else None
        self.sets[temperature] = Characterisation(temperature, otas, elements, fitted, noise_code)
        write_parameters(self.path, Parameters(corner_name(self.corner),
                                               tuple(self.sets[t] for t in sorted(self.sets)), SOURCES))


def corner_name(corner):
    return os.environ.get("SIGNOFF_CORNER") or corner.folder.name


# MODEL
class Model:
    """The filter model on a parameter file and the ladder netlist."""

    def __init__(self, parameters, ladder, fixture):
        self.parameters = parameters
        self.ladder = ladder
        self.fixture = fixture

    def filter(self, temperature, code, gm_factors=None):
        item = self.parameters.at(temperature)
        if code not in item.otas:
            raise KeyError(f"no OTA parameters at code {code}, {temperature:g} C")
        otas = [item.otas[code]] * len(self.ladder.otas)
        if gm_factors is not None:
            otas = [replace(ota, gm_a=ota.gm_a * a, gm_b=ota.gm_b * b)
                    for ota, (a, b) in zip(otas, gm_factors)]
        return equations.Filter(self.ladder, item.elements, otas, self.fixture)

    def trim(self, gm_factors=None):
        code, edges = equations.trim_code(
            lambda candidate: self.filter(TRIM_TEMPERATURE, candidate, gm_factors).edge(core.TRIM_SWEEP))
        return code, edges

    def figures(self, temperature, code, gm_factors=None):
        return self.filter(temperature, code, gm_factors).figures(core.SWEEP, core.BAND)

    def noise_uvrms(self, temperature, code):
        item = self.parameters.at(temperature)
        if item.noise is None:
            raise KeyError(f"no noise at {temperature:g} C")
        model = self.filter(temperature, code)
        return model.noise_rms(core.NOISE_SWEEP, [item.noise] * len(self.ladder.otas), temperature) * 1e6


def load_model(path, corner_text):
    return Model(load_parameters(path), topology.read_ladder_file(LADDER),
                 topology.read_fixture(corner_text))


# TRANSISTORS
def transistor_trim(corner):
    folder = corner.folder / "trim"
    return measure.search_code(lambda code: core.edge_of_code(corner, code, folder), len(core.CODES))


def transistor_figures(corner, code):
    """Edge, rejection and input-referred noise of the core at the row's temperature."""
    deck = core.preamble(corner, "MILAN core against the model") + core.fixture(corner, code)
    # The noise runs first, because ngspice numbers its plots across analyses.
    deck += f""".control
option temp={corner.temp:g}
noise v(outp,outn) vsig {core.NOISE_SWEEP}
setplot noise2
let irn = inoise_total
wrdata irn.txt irn
{core.SWEEP}
let h = mag(v(outp)-v(outn))
wrdata row.txt h
{core.BAND}
let h = mag(v(outp)-v(outn))
wrdata row_band.txt h
.endc
.end
"""
    folder = corner.folder / "core"
    spice.run(deck, folder, "core")
    freq, mag = spice.table(folder / "row.txt", 1)
    band_freq, band_mag = spice.table(folder / "row_band.txt", 1)
    reference = measure.gain_at(freq, mag, equations.REFERENCE_HZ)
    data = np.loadtxt(folder / "irn.txt", ndmin=2)
    if data.shape != (1, 2) or not np.isfinite(data[0, 1]) or data[0, 1] <= 0:
        raise spice.SimulationError("inoise_total missing or not positive")
    return equations.Figures(
        measure.edge_hz(freq, mag),
        float(measure.db(reference / measure.gain_at(band_freq, band_mag, equations.MAINS_HZ))),
        measure.band_rejection_db(band_freq, band_mag, reference, *equations.BAND_HZ),
        float(measure.db(reference))), float(data[0, 1] * 1e6)


# REPORT
def print_sources(model, code, temperature):
    parameters = model.parameters
    for group, text in parameters.sources.items():
        print(f"source {group}: {text}")
    item = parameters.at(temperature)
    ota = item.otas[code]
    print(f"parameters at code {code}, {temperature:g} C (ota/ota_{temperature:g}c_code{code}.sp): "
          f"gm_a {ota.gm_a * 1e9:.4g} nS, "
          f"gm_b {ota.gm_b * 1e9:.4g} nS, delay_a {ota.delay_a * 1e6:.3g} us, "
          f"g_out {ota.g_out * 1e12:.3g} pS, c_out {ota.c_out * 1e12:.4g} pF, "
          f"g_in_a {ota.g_in_a * 1e12:.3g} pS, c_in_a {ota.c_in_a * 1e12:.3g} pF, "
          f"c_in_b {ota.c_in_b * 1e12:.3g} pF, g_ab {ota.g_ab * 1e12:.3g} pS, "
          f"c_ab {ota.c_ab * 1e12:.3g} pF")
    print(f"noise at code {item.noise_code}: white {np.sqrt(item.noise.white) * 1e9:.4g} nV/rtHz, "
          f"corner {item.noise.corner:.3g} Hz")
    nodes = ", ".join(f"{node} {value * 1e12:.2f}" for node, value in zip(
        model.ladder.nodes, np.diag(model.filter(temperature, code).capacitance)))
    print(f"node capacitance a side with the floating capacitors, pF: {nodes}")


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m model.bench")
    started = time.monotonic()
    corner = core.Corner.from_env()
    ladder = topology.read_ladder_file(LADDER)
    fixture_text = core.driven_core(corner, 0)
    path = corner.folder / PARAMETER_FILE
    bank = Characteriser(corner, ladder.element_keys(), path)
    if ladder.left_out:
        print(f"left out of the model: {', '.join(ladder.left_out)}")

    # TRIM AT 27 C
    # Only the codes that the bisection visits are characterised. The search is then repeated on
    # the parameters as read back from the file.
    def edge_at_trim(candidate):
        bank.ensure(TRIM_TEMPERATURE, candidate)
        return load_model(path, fixture_text).filter(TRIM_TEMPERATURE, candidate).edge(core.TRIM_SWEEP)

    equations.trim_code(edge_at_trim)
    code, model_edges = load_model(path, fixture_text).trim()

    # TRANSISTORS' TRIM
    # A trimmed part runs at the code found on its own core, so the model is compared with the
    # transistors at that code. The model's own choice is printed beside it.
    their_code, their_edges = transistor_trim(corner)
    bank.ensure(corner.temp, their_code, noise=True)
    bank.ensure(TRIM_TEMPERATURE, their_code)
    model = load_model(path, fixture_text)
    model_edges[their_code] = model.filter(TRIM_TEMPERATURE, their_code).edge(core.TRIM_SWEEP)
    ours = model.figures(corner.temp, their_code)
    our_noise = model.noise_uvrms(corner.temp, their_code)
    print(f"model parameters: {path}, {time.monotonic() - started:.0f} s")
    print_sources(model, their_code, corner.temp)

    # FIGURES AT THE CORNER'S TEMPERATURE
    theirs, their_noise = transistor_figures(corner, their_code)

    rows = [("trim code at 27 C", f"{code}", f"{their_code}"),
            ("edge at 27 C (Hz)", f"{model_edges[their_code]:.4g}", f"{their_edges[their_code]:.4g}"),
            ("edge (Hz)", f"{ours.edge_hz:.4g}", f"{theirs.edge_hz:.4g}"),
            ("rejection at 60 Hz (dB)", f"{ours.rej60_db:.4g}", f"{theirs.rej60_db:.4g}"),
            ("least rejection 59 to 61 Hz (dB)", f"{ours.rej59_61_db:.4g}", f"{theirs.rej59_61_db:.4g}"),
            ("gain at 10 Hz (dB)", f"{ours.gain10_db:.4g}", f"{theirs.gain10_db:.4g}"),
            ("noise 0.5 to 40 Hz (uVrms)", f"{our_noise:.4g}", f"{their_noise:.4g}")]
    for label, edges in (("model", model_edges), ("transistors", their_edges)):
        read = ", ".join(f"{k} {edges[k]:.4g}" for k in sorted(edges))
        print(f"edges at 27 C by code, {label}: {read}")
    heading = f"figure at {corner_name(corner)}, code {their_code}"
    print(f"{heading:40s} {'model':>10s} {'transistors':>12s}")
    for label, mine, other in rows:
        print(f"{label:40s} {mine:>10s} {other:>12s}")

    print(f"model_trim_code = {code}")
    print(f"transistor_trim_code = {their_code}")
    print(f"model_edge_hz = {ours.edge_hz:.5g}")
    print(f"transistor_edge_hz = {theirs.edge_hz:.5g}")
    print(f"model_rej60_db = {ours.rej60_db:.5g}")
    print(f"transistor_rej60_db = {theirs.rej60_db:.5g}")
    print(f"model_rej59_61_db = {ours.rej59_61_db:.5g}")
    print(f"transistor_rej59_61_db = {theirs.rej59_61_db:.5g}")
    print(f"model_irn_uvrms = {our_noise:.4g}")
    print(f"transistor_irn_uvrms = {their_noise:.4g}")
    print(f"rej60_err_db = {abs(ours.rej60_db - theirs.rej60_db):.4g}")
    print(f"model bench: {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main(sys.argv)
