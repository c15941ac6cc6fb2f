"""Writes the layouts and schematic netlists of every cell."""

import argparse
import pathlib
import sys

from pecktap.blocks import BLOCK_CELLS
from pecktap.cells import TEST_CELLS
from pecktap.tdc import TDC_CELLS

CELLS = {**TEST_CELLS, **BLOCK_CELLS, **TDC_CELLS}


def write_gds(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        drawn = CELLS[name][0]()
        if drawn.cell.name != name:
            raise RuntimeError(f"the builder of {name} drew a cell named {drawn.cell.name}")
        path = folder / f"{name}.gds"
        drawn.write(path)
        print(f"wrote {path}")


def write_netlists(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = folder / f"{name}.spice"
        path.write_text(CELLS[name][1]())
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("view", choices=["gds", "netlists"])
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known: {', '.join(CELLS)}")
    names = args.cells or list(CELLS)
    if args.view == "gds":
        write_gds(args.folder, names)
    else:
        write_netlists(args.folder, names)
    return 0


if __name__ == "__main__":
    sys.exit(main())
