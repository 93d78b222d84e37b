# ------------------------------------------------------------------------------
# build.py    writes every cell's GDS, netlist and pin list
# ------------------------------------------------------------------------------

import argparse
import importlib
import sys

from kimlo.cell import new_layout

# cells built standalone, each in a layout of its own
CELLS = {
    "rom_cell":      "kimlo.cells.rom_cell",
    "dummy_column":  "kimlo.cells.dummy_column",
    "rom_tile_32x4": "kimlo.cells.rom_tile",
}


def build(name, folder="build"):
    module = importlib.import_module(CELLS[name])
    cell = module.build(new_layout())
    if cell.name != name:
        raise RuntimeError(f"{CELLS[name]} built {cell.name}, expected {name}")
    cell.write(folder)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="build KIMLO cells")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    for name in names:
        build(name, args.build)
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
