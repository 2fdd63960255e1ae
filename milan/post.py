"""Figures that a deck cannot compute itself, read from what it wrote in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

from . import measure, spice


def hd3(folder):
    for name, file in (("hd3_dbc", "hd3_20.txt"), ("hd3_30mvpp_dbc", "hd3_30.txt")):
        t, vo = spice.table(folder / file, 1)
        print(f"{name} = {measure.hd3_dbc(t, vo, 10.0, 0.25):.4g}")


POSTS = {"hd3": hd3}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        raise SystemExit(f"usage: python3 -m milan.post {{{','.join(POSTS)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set; run this script through signoff")
    POSTS[argv[1]](Path(folder))


if __name__ == "__main__":
    main(sys.argv)
