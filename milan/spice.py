"""Running ngspice on a deck written by a bench, and reading back what it printed and wrote."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# Warnings met on the way to a solution (singular matrix during gmin stepping) are not failures;
# an analysis that gave up is.
# A chunk of a guarded transient (bench.guarded) that crawled is a failure too.
FAILURE = re.compile(r"^\s*Error\b|\berror:|simulation\(s\) aborted|[Tt]imestep too small|"
                     r"doAnalyses|iteration limit reached|cannot open|[Nn]o such|unknown subckt|"
                     r"could not find|transient crawled")
# A failed operating point silently becomes a transient one, which may stop short of the real
# state (a dead filter, in one case). Only a run that starts in power-down and proves that state
# itself may take it.
TRANSIENT_OP = re.compile(r"Transient op started")
PAUSE = re.compile(r"condition met: stop +after \d+\s*$")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    """ngspice failed, or left out what the bench needs."""


def spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {pdk / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name, transient_op=False):
    """Write DECK to folder/name.sp, run ngspice in batch there, return its log.

    With transient_op the run may reach its operating point by ngspice's transient fallback.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    lines = re.split(r"[\r\n]+", text)
    # A guarded transient pauses at each chunk's 'stop after' breakpoint. ngspice reports the first
    # pause as 'doAnalyses: Too many iterations without convergence' and later ones as 'doAnalyses:
    # pause requested'. Such a line right after the breakpoint's own line is the pause, not a failure.
    bad = [line for previous, line in zip([""] + lines, lines)
           if (FAILURE.search(line) and not (PAUSE.search(previous) and line.startswith("doAnalyses")))
           or (not transient_op and TRANSIENT_OP.search(line))]
    if code != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {code}): " + " | ".join(bad[:3]))
    return text


def figures(log_text):
    """Lines 'name = number' in a log."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def table(path, columns):
    """A wrdata file as arrays: the scale, then each of `columns` vectors (real, or re and im)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise SimulationError(f"{path} holds fewer than two rows")
    width = data.shape[1]
    if width == 2 * columns:
        return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]
    if width == 3 * columns:
        return [data[:, 0]] + [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    raise SimulationError(f"{path} has {width} columns, not what {columns} vectors give")
