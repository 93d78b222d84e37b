# ------------------------------------------------------------------------------
# rom_array.py    programmed array of cell pairs with its dummy bitline and taps
# ------------------------------------------------------------------------------

from pathlib import Path

from kimlo import draw
from kimlo.cell import Cell
from kimlo.cells import array_strap as st
from kimlo.cells import dummy_column as dc
from kimlo.cells import rom_cell as rc
from kimlo.contents import BITS, COLUMNS, GROUP, ROWS, WORDS, array_rows, bit, ones, read_hex
from kimlo.tech import RULES, snap

R = RULES

ROOT = Path(__file__).resolve().parents[2]
CONTENTS = ROOT / "rom" / "csrom_32x32.hex"

# ==============================================================================
# Placement (um)
# ==============================================================================

# word-line contact centres left of the array, staggered by row of a pair
# because the two gates of a pair lie closer than two poly pads allow
WL_CONTACT_X = (-0.34, -0.88)
# poly gap between the last array column and the dummy column
DUMMY_GAP = 0.24
# tap run beside the dummy column's VSS strip
TAP_LEFT = 0.53
TAP_WIDTH = 0.29


def column_x(j, group=None):
    """Left edge of bitline j; with straps, one strap stands before each group."""
    if group is None:
        return snap(j * rc.COLUMN)
    return snap((j // group + 1) * st.WIDTH + j * rc.COLUMN)


def strap_x(g, group):
    """Left edge of the strap before group g."""
    return snap(g * (st.WIDTH + group * rc.COLUMN))


def rom_array(layout, data, rows, columns, name, group=None):
    """rows x columns of programmed cells, one dummy bitline and p-taps.

    data[r] holds row r, bit j for bitline j. With group set, an array_strap
    stands before every group of that many bitlines, and its taps and VSS
    strip serve the cells on both sides; two met2 rails join every strip to
    the dummy's VSS strip, which carries the VSS pin. Ports are WL0..,
    BL0.., BLD and VSS, each labelled on met1.
    """
    if rows % 2 or len(data) != rows:
        raise ValueError(f"{name} needs {rows} rows of data (even count), got {len(data)}")
    if any(not 0 <= word < 1 << columns for word in data):
        raise ValueError(f"{name}: a row is wider than {columns} bits")
    if group is not None and columns % group:
        raise ValueError(f"{name}: {columns} bitlines are no whole number of groups of {group}")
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
            cell.place(rc.pair(layout, pair_data), column_x(j, group), p * rc.HEIGHT, nets)

    # dummy column
    end_x = column_x(columns - 1, group) + rc.COLUMN
    dummy_x = snap(end_x + DUMMY_GAP)
    dummy = dc.dummy_column(layout, rows, 1)
    cell.place(dummy, dummy_x, 0, {"BLD0": "BLD", "VSS": "VSS"})
    vss_x = dummy_x + rc.COLUMN + dc.CONTACT_X

    # straps, their met1 strips joined to the dummy's VSS strip by a met2
    # rail on the VSS line of the first and of the last row
    if group is not None:
        strap = st.array_strap(layout, rows)
        nets = {f"WL{r}": f"WL{r}" for r in range(rows)} | {"VSS": "VSS"}
        centres = [strap_x(g, group) + st.WIDTH / 2 for g in range(columns // group)]
        for g in range(columns // group):
            cell.place(strap, strap_x(g, group), 0, nets)
        half = R["via_size"] / 2 + R["met2_via_enclosure"]
        for y in (rc.vss_centre(0), height - rc.HEIGHT + rc.vss_centre(1)):
            for x in centres + [vss_x]:
                draw.via_stack(c, x, y)
            draw.rect(c, "met2", centres[0], y - half, vss_x, y + half)

    # implant over the gap, VSS lines across it
    draw.rect(c, "nsdm", end_x, 0, dummy_x, height)
    for p in range(rows // 2):
        for row in (0, 1):
            y = p * rc.HEIGHT + rc.vss_centre(row)
            draw.rect(c, "li", end_x - 0.01, y - R["li_width"] / 2,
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
    draw.pin(c, "met1", "VSS", vss_x - dc.MET1_HALF, height - 1.0, vss_x + dc.MET1_HALF, height)
    for j in range(columns):
        xc = column_x(j, group) + rc.COLUMN / 2
        draw.pin(c, "met1", f"BL{j}", xc - rc.BL_WIDTH / 2, height - 1.0, xc + rc.BL_WIDTH / 2, height)
    xc = dummy_x + rc.COLUMN / 2
    draw.pin(c, "met1", "BLD", xc - rc.BL_WIDTH / 2, height - 1.0, xc + rc.BL_WIDTH / 2, height)
    return cell


# ==============================================================================
# The macro's array
# ==============================================================================

def contents(path=None):
    """The macro's 128 words, read and checked before anything is drawn."""
    return read_hex(path or CONTENTS, WORDS, BITS)


def build(layout, contents_path=None):
    words = contents(contents_path)
    print(f"rom_array_32x32: {ones(words, BITS)} of {WORDS * BITS} bits store 1")
    return rom_array(layout, array_rows(words), ROWS, COLUMNS, "rom_array_32x32", GROUP)
