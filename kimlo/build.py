# ------------------------------------------------------------------------------
# build.py    writes every cell's GDS, netlist and pin list
# ------------------------------------------------------------------------------

import argparse
import importlib
import sys

from kimlo.cell import new_layout

# cells built standalone, each in a layout of its own: module and function
CELLS = {
    "rom_cell":               ("kimlo.cells.rom_cell", "build"),
    "dummy_column":           ("kimlo.cells.dummy_column", "build"),
    "rom_tile_32x4":          ("kimlo.cells.rom_tile", "build"),
    "rom_tile_32x4_inverted": ("kimlo.cells.rom_tile", "build_inverted"),
}


def build(name, folder="build"):
    module, function = CELLS[name]
    cell = getattr(importlib.import_module(module), function)(new_layout())
    if cell.name != name:
        raise RuntimeError(f"{module}.{function} built {cell.name}, expected {name}")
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
