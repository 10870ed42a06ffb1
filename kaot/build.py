import argparse
import sys
import time
from pathlib import Path

from kaot.cells import CELLS, SCHEMATICS
from kaot.export import export
from kaot.geometry import intents, sidecar_path, write_sidecar
from kaot.sizes import SIZES, load_sizes


def _cells(sizes_path, cells=CELLS):
    try:
        sizes = load_sizes(sizes_path)
    except (OSError, ValueError) as error:
        raise ValueError(f"{sizes_path}: cannot read the sizes: {error}") from None
    # a cell with a tuple of keys is given those entries by key
    missing = [f"{key} (for {name})" for name, (_, keys) in cells.items()
               for key in ((keys,) if isinstance(keys, str) else keys) if key not in sizes]
    if missing:
        raise ValueError(f"{sizes_path}: no entry {', '.join(missing)}, and every cell is built from the one file")
    for name, (cell, keys) in cells.items():
        yield name, cell(sizes[keys] if isinstance(keys, str) else {key: sizes[key] for key in keys})


def netlists(outdir, sizes_path=SIZES):
    folder = Path(outdir) / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    for name, cell in _cells(sizes_path, {**CELLS, **SCHEMATICS}):
        path = folder / f"{name}.spice"
        path.write_text(f"* {name}, written by kaot.build from {Path(sizes_path).name}\n" + cell.spice())
        print(f"netlist {path}")


def layouts(outdir, sizes_path=SIZES):
    folder = Path(outdir) / "gds"
    for name, cell in _cells(sizes_path):
        start = time.perf_counter()

        # an old sidecar goes first, so a failed build cannot leave it beside a GDS it does not describe
        sidecar_path(folder / f"{name}.gds").unlink(missing_ok=True)
        design = cell.layout()
        entries = intents(cell, design)
        path = export(design, folder / f"{name}.gds")
        write_sidecar(path, name, entries)
        print(f"layout {path} in {time.perf_counter() - start:.2f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kaot.build",
                                     description="write the netlists or the layouts of every cell")
    parser.add_argument("stage", choices=("netlists", "layouts"))
    parser.add_argument("outdir", nargs="?", default="build")
    parser.add_argument("--sizes", default=str(SIZES), help="sizes file (default: the committed one)")
    args = parser.parse_args(argv)
    try:
        {"netlists": netlists, "layouts": layouts}[args.stage](args.outdir, args.sizes)
    except ValueError as error:
        print(f"kaot.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
