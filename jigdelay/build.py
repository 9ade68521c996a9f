# ==============================================================================
# build.py               layouts and LEF of every library cell
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import tech
from .cells import delay, phase, select
from .views import lef

FAMILIES = [delay, select, phase]


def cells():
    """{cell name: generator(cell, layers, name)} over every family."""
    found = {}
    for family in FAMILIES:
        found.update(family.CELLS)
    return found


def layout(name, layers=None):
    """(klayout.db.Layout, Cell) of one library cell, drawn flat."""
    generators = cells()
    if name not in generators:
        raise KeyError(f"no generator for {name}")
    drawing = db.Layout()
    drawing.dbu = tech.DBU
    top = drawing.create_cell(name)
    made = generators[name](top, layers or tech.layer_map(), name)
    return drawing, top, made


def build(names, gds_folder, lef_folder):
    layers = tech.layer_map()
    for name in names:
        drawing, top, made = layout(name, layers)
        gds = Path(gds_folder) / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        drawing.write(str(gds))
        lef.write(gds, name, made.directions, Path(lef_folder) / f"{name}.lef", layers)
        print(f"{name}: {made.width / 1000:g} um, {made.width // 480} sites, {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the library cells and write their LEF.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    args = parser.parse_args(argv)
    names = args.cells or sorted(cells())
    try:
        build(names, args.gds, args.lef)
    except (KeyError, ValueError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
