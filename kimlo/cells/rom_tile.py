# ------------------------------------------------------------------------------
# rom_tile.py    array tile of one group with its dummy bitline and taps
# ------------------------------------------------------------------------------

from pathlib import Path

from kimlo import draw
from kimlo.cell import Cell
from kimlo.cells import dummy_column as dc
from kimlo.cells import rom_cell as rc
from kimlo.contents import bit, read_hex
from kimlo.tech import RULES, snap

R = RULES

ROOT = Path(__file__).resolve().parents[2]

# ==============================================================================
# Placement (um)
# ==============================================================================

# word-line contact centres left of the first column, staggered by row of a
# pair because the two gates of a pair lie closer than two poly pads allow
WL_CONTACT_X = (-0.34, -0.88)
# poly gap between the last array column and the dummy column
DUMMY_GAP = 0.24
# tap run beside the dummy column's VSS strip
TAP_LEFT = 0.53
TAP_WIDTH = 0.29


def rom_tile(layout, data, rows=32, columns=4, name=None):
    """rows x columns of programmed cells, one dummy bitline and a p-tap run.

    data[r] holds row r, bit j for bitline j. Ports are WL0.., BL0.., BLD
    and VSS, each labelled on met1.
    """
    if rows % 2 or len(data) != rows:
        raise ValueError(f"rom_tile needs {rows} rows of data (even count), got {len(data)}")
    name = name or f"rom_tile_{rows}x{columns}"
    ports = [f"WL{r}" for r in range(rows)] + [f"BL{j}" for j in range(columns)]
    ports += ["BLD", "VSS"]
    cell = Cell(layout, name, ports)
    for r in range(rows):
        cell.direction(f"WL{r}", "input")
    cell.direction("VSS", "ground")
    c = cell.cell
    height = rows // 2 * rc.HEIGHT

    # programmed array
    for j in range(columns):
        for p in range(rows // 2):
            pair_data = (bit(data[2 * p], j), bit(data[2 * p + 1], j))
            nets = {"BL": f"BL{j}", "WL0": f"WL{2 * p}", "WL1": f"WL{2 * p + 1}", "VSS": "VSS"}
            cell.place(rc.pair(layout, pair_data), j * rc.COLUMN, p * rc.HEIGHT, nets)

    # dummy column
    dummy_x = snap(columns * rc.COLUMN + DUMMY_GAP)
    dummy = dc.dummy_column(layout, rows, 1)
    cell.place(dummy, dummy_x, 0, {"BLD0": "BLD", "VSS": "VSS"})

    # implant over the gap, VSS lines across it
    draw.rect(c, "nsdm", 0, 0, dummy_x + rc.COLUMN, height)
    for p in range(rows // 2):
        for row in (0, 1):
            y = p * rc.HEIGHT + rc.vss_centre(row)
            draw.rect(c, "li", columns * rc.COLUMN - 0.01, y - R["li_width"] / 2,
                      dummy_x + 0.01, y + R["li_width"] / 2)

    # word-line contacts
    npc = R["licon_size"] / 2 + R["npc_licon_enclosure"]
    for r in range(rows):
        p, row = divmod(r, 2)
        x = WL_CONTACT_X[row]
        y = p * rc.HEIGHT + rc.gate_centre(row)
        bottom, top = (p * rc.HEIGHT + edge for edge in rc.gate_span(row))
        draw.rect(c, "poly", x, bottom, 0.01, top)
        draw.poly_contact(c, x, y, wide="x")
        box = draw.li_to_met1(c, x, y, wide="x")
        draw.pin(c, "met1", f"WL{r}", box.left, box.bottom, box.right, box.top)
    draw.rect(c, "npc", min(WL_CONTACT_X) - npc, rc.gate_centre(0) - npc,
              max(WL_CONTACT_X) + npc, height - rc.HEIGHT + rc.gate_centre(1) + npc)

    # p-tap run and VSS
    tap_left = snap(dummy_x + rc.COLUMN + TAP_LEFT)
    draw.tap_strip(c, "p", tap_left, 0, tap_left + TAP_WIDTH, height)
    draw.rect(c, "li", dummy_x + rc.COLUMN, 0, tap_left + TAP_WIDTH / 2 + R["li_width"] / 2, height)

    # ports
    vss_x = dummy_x + rc.COLUMN + dc.CONTACT_X
    draw.pin(c, "met1", "VSS", vss_x - dc.MET1_HALF, height - 1.0, vss_x + dc.MET1_HALF, height)
    for j in range(columns):
        xc = j * rc.COLUMN + rc.COLUMN / 2
        draw.pin(c, "met1", f"BL{j}", xc - rc.BL_WIDTH / 2, height - 1.0, xc + rc.BL_WIDTH / 2, height)
    xc = dummy_x + rc.COLUMN / 2
    draw.pin(c, "met1", "BLD", xc - rc.BL_WIDTH / 2, height - 1.0, xc + rc.BL_WIDTH / 2, height)
    return cell


def contents():
    return read_hex(ROOT / "rom" / "tile_32x4.hex", 32, 4)


def build(layout):
    return rom_tile(layout, contents(), 32, 4, "rom_tile_32x4")


def build_inverted(layout):
    """The tile with every bit inverted, for the bitline-load comparison."""
    data = [word ^ 0xF for word in contents()]
    return rom_tile(layout, data, 32, 4, "rom_tile_32x4_inverted")
