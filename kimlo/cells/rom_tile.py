# ------------------------------------------------------------------------------
# rom_tile.py    array tile of one group with its dummy bitline and taps
# ------------------------------------------------------------------------------

from pathlib import Path

from kimlo.cells.rom_array import rom_array
from kimlo.contents import read_hex

ROOT = Path(__file__).resolve().parents[2]


def rom_tile(layout, data, rows=32, columns=4, name=None):
    """rows x columns of programmed cells, one dummy bitline and a p-tap run.

    The tile has no strap: its taps stand beside the dummy column. data[r]
    holds row r, bit j for bitline j.
    """
    return rom_array(layout, data, rows, columns, name or f"rom_tile_{rows}x{columns}")


def contents():
    return read_hex(ROOT / "rom" / "tile_32x4.hex", 32, 4)


def build(layout):
    return rom_tile(layout, contents(), 32, 4, "rom_tile_32x4")


def build_inverted(layout):
    """The tile with every bit inverted, for the bitline-load comparison."""
    data = [word ^ 0xF for word in contents()]
    return rom_tile(layout, data, 32, 4, "rom_tile_32x4_inverted")
