"""Figures that a deck cannot compute itself, read from what it wrote in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

from . import measure, spice


def hd3(folder):
    for name, file in (("hd3_dbc", "hd3_20.txt"), ("hd3_30mvpp_dbc", "hd3_30.txt")):
        t, vo = spice.table(folder / file, 1)
        print(f"{name} = {measure.hd3_dbc(t, vo, 10.0, 0.25):.4g}")


def tolerance(folder, start=0.3):
    freq, gain = spice.table(folder / "tolerance_ac.txt", 1)
    gain10 = measure.gain_at(freq, gain, 10.0)
    t, vin, vo = spice.table(folder / "tolerance_tran.txt", 2)
    in10, in60 = measure.tone_amplitudes(t, vin, [10.0, 60.0], start, 10.0)
    out10, out30, out40, out60 = measure.tone_amplitudes(t, vo, [10.0, 30.0, 40.0, 60.0], start, 10.0)
    if min(in10, in60, out10) <= 0:
        raise measure.MeasureError("a tone is missing from the input or the 10 Hz output")

    # AMPLITUDES
    # Peak values of the differential input (sig) and output.
    print(f"gain10_ac_db = {measure.db(gain10):.5g}")
    print(f"in10_mv = {in10 * 1e3:.5g}")
    print(f"in60_mv = {in60 * 1e3:.5g}")
    print(f"out10_mv = {out10 * 1e3:.5g}")
    print(f"out30_uv = {out30 * 1e6:.5g}")
    print(f"out40_uv = {out40 * 1e6:.5g}")
    print(f"out60_uv = {out60 * 1e6:.5g}")

    # FIGURES
    print(f"gain10_change_db = {measure.db(out10 / (in10 * gain10)):.4g}")
    print(f"im40_dbc = {measure.db(max(out40, 1e-30) / out10):.4g}")
    print(f"hd3_dbc = {measure.db(max(out30, 1e-30) / out10):.4g}")
    print(f"rej60_tone_db = {measure.db(max(out60, 1e-30) / in60):.4g}")


POSTS = {"hd3": hd3, "tolerance": tolerance}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        raise SystemExit(f"usage: python3 -m milan.post {{{','.join(POSTS)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set; run this script through signoff")
    POSTS[argv[1]](Path(folder))


if __name__ == "__main__":
    main(sys.argv)
