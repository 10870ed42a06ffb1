"""Writes the netlists and layouts of every cell: python -m kaot.build {netlists,layouts} [OUTDIR]."""

import argparse
import sys
import time
from pathlib import Path

from kaot.chargepump.sink import NAME as SINK, Sink
from kaot.export import export

CELLS = {SINK: Sink}


def netlists(outdir):
    folder = Path(outdir) / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    for name, cell in CELLS.items():
        path = folder / f"{name}.spice"
        path.write_text(f"* {name}, written by kaot.build from kaot/chargepump/sizes.json\n" + cell().spice())
        print(f"netlist {path}")


def layouts(outdir):
    folder = Path(outdir) / "gds"
    for name, cell in CELLS.items():
        start = time.perf_counter()
        path = export(cell().layout(), folder / f"{name}.gds")
        print(f"layout {path} in {time.perf_counter() - start:.2f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kaot.build")
    parser.add_argument("stage", choices=("netlists", "layouts"))
    parser.add_argument("outdir", nargs="?", default="build")
    args = parser.parse_args(argv)
    {"netlists": netlists, "layouts": layouts}[args.stage](args.outdir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
