"""Records too long for CI, all from the model: trim across temperature, noise spectrum, Gm mismatch."""
import math
import sys
import time
from pathlib import Path

import numpy as np

from milan import bench as core
from milan import measure, spice

from . import bench
from . import filter as equations
from . import ladder as topology
from .parameters import CODES

TEMPERATURES = (0.0, 27.0, 70.0)
DRAWS = 1000
SEED = 20261224
SPECTRUM_HZ = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 39.7)
# ota_gm probes devices by their schematic names, so its samples are of the schematic cell.
GM_SAMPLES = Path("build") / "model" / "ota_gm_{corner}"
REJECTION_LIMIT_DB = 30.0


def worst(values, lowest):
    """Index and value of the lowest (or highest) of values; on a tie the first."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to choose from")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    pick = min if lowest else max
    index = pick(range(len(values)), key=lambda k: values[k])
    return index, values[index]


def gm_spread(folder, corner):
    """Relative standard deviation of gm_ns over the mismatch samples of the ota_gm bench.

    A sample whose run failed is left out, and so is one whose Gm fell below half the median:
    ota_gm's differential short forces the cell's offset current through output branches that
    carry 0.75 nA, and in some samples that cuts them off. Returns the spread, the samples used
    and a note of those left out.
    """
    logs = sorted(Path(folder).glob(f"spec/ota_gm/{corner}_sample_*/run.log"))
    values, failed = [], []
    for log in logs:
        text = log.read_text(errors="replace")
        found = spice.figures(text)
        if any(spice.FAILURE.search(line) for line in text.splitlines()) or "gm_ns" not in found:
            failed.append(log.parent.name)
            continue
        values.append(found["gm_ns"])
    if len(values) < 10:
        raise SystemExit(f"{folder} holds {len(values)} usable ota_gm mismatch samples at {corner}, "
                         f"fewer than 10; run make model-records")
    median = float(np.median(values))
    cut_off = [value for value in values if value < 0.5 * median]
    used = np.array([value for value in values if value >= 0.5 * median])
    which = f" ({', '.join(failed)})" if failed else ""
    low = f" ({', '.join(f'{value:.3g}' for value in cut_off)} nS)" if cut_off else ""
    note = f"{len(logs)} samples, {len(failed)} failed{which}, {len(cut_off)} below half the median Gm{low}"
    return float(np.std(used, ddof=1) / np.mean(used)), len(used), note


def trim_with(model, factors):
    return equations.trim_code(
        lambda code: model.filter(bench.TRIM_TEMPERATURE, code, factors).edge(core.TRIM_SWEEP))[0]


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m model.records")
    started = time.monotonic()
    corner = core.Corner.from_env()
    name = bench.corner_name(corner)
    ladder = topology.read_ladder_file(bench.LADDER)
    fixture_text = core.driven_core(corner, 0)
    path = corner.folder / bench.PARAMETER_FILE
    sigma, samples, note = gm_spread(GM_SAMPLES.as_posix().format(corner=name), name)
    print(f"ota_gm mismatch samples: {note}")
    bank = bench.Characteriser(corner, ladder.element_keys(), path)

    # CHARACTERISATION
    for temperature in TEMPERATURES:
        for code in CODES:
            bank.ensure(temperature, code)
    model = bench.load_model(path, fixture_text)
    held, _ = model.trim()
    for temperature in TEMPERATURES:
        bank.ensure(temperature, held, noise=True)
    model = bench.load_model(path, fixture_text)
    print(f"record of the model at {name}, parameters in {path}")

    # TRIM ACROSS TEMPERATURE
    print(f"| Temperature (C) | Code if trimmed here | Edge, code {held} held (Hz) | "
          f"Rejection at 60 Hz (dB) | Least 59 to 61 Hz (dB) | Noise (uVrms) |")
    print("|---|---|---|---|---|---|")
    for temperature in TEMPERATURES:
        edges = [model.filter(temperature, code).edge(core.TRIM_SWEEP) for code in CODES]
        figures = model.figures(temperature, held)
        print(f"| {temperature:g} | {measure.choose_code(edges)} | {figures.edge_hz:.4g} | "
              f"{figures.rej60_db:.4g} | {figures.rej59_61_db:.4g} | "
              f"{model.noise_uvrms(temperature, held):.4g} |")

    # NOISE SPECTRUM
    item = model.parameters.at(corner.temp)
    parts = model.filter(corner.temp, held).noise_spectra(
        np.array(SPECTRUM_HZ), [item.noise] * len(ladder.otas), corner.temp)
    spectra = {}
    for part, density in parts.items():
        source = part.removesuffix(" white").removesuffix(" flicker")
        spectra[source] = spectra.get(source, 0.0) + density
    flicker = sum(density for part, density in parts.items() if part.endswith(" flicker"))
    total = sum(spectra.values())
    print(f"\ninput-referred noise at {corner.temp:g} C, code {held}, with each source's share")
    print("| Frequency (Hz) | Density (nV/rtHz) | " + " | ".join(spectra) + " | flicker, all OTAs |")
    print("|---|---|" + "---|" * (len(spectra) + 1))
    for k, freq in enumerate(SPECTRUM_HZ):
        shares = " | ".join(f"{100 * density[k] / total[k]:.1f}%" for density in spectra.values())
        print(f"| {freq:g} | {np.sqrt(total[k]) * 1e9:.4g} | {shares} | {100 * flicker[k] / total[k]:.1f}% |")

    # GM MISMATCH
    rng = np.random.default_rng(SEED)
    edges, rejections, bands, codes = [], [], [], []
    for _ in range(DRAWS):
        factors = 1.0 + sigma * rng.standard_normal((len(ladder.otas), 2))
        code = trim_with(model, factors)
        figures = model.figures(corner.temp, code, factors)
        codes.append(code)
        edges.append(figures.edge_hz)
        rejections.append(figures.rej60_db)
        bands.append(figures.rej59_61_db)
    least, least_value = worst(rejections, lowest=True)
    print(f"\n{DRAWS} draws of every pair's Gm, relative sigma {sigma * 100:.3g}% from {samples} "
          f"usable ota_gm mismatch samples, seed {SEED}, each draw trimmed at 27 C, figures at {corner.temp:g} C")
    print("| Figure | Least | Mean | Most |")
    print("|---|---|---|---|")
    for label, values in (("edge (Hz)", edges), ("rejection at 60 Hz (dB)", rejections),
                          ("least rejection 59 to 61 Hz (dB)", bands), ("trim code", codes)):
        print(f"| {label} | {worst(values, True)[1]:.4g} | {np.mean(values):.4g} | "
              f"{worst(values, False)[1]:.4g} |")
    below = sum(value < REJECTION_LIMIT_DB for value in rejections)
    print(f"draws below {REJECTION_LIMIT_DB:g} dB at 60 Hz: {below} of {DRAWS} "
          f"(least {least_value:.4g} dB, draw {least})")
    print(f"records_held_code = {held}")
    print(f"records_mismatch_rej60_least_db = {least_value:.4g}")
    print(f"records_mismatch_draws_below_limit = {below}")
    print(f"model records: {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main(sys.argv)
