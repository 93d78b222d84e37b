# ------------------------------------------------------------------------------
# dummy_column.py    all-zero dummy bitlines with gates on a VSS strip
# ------------------------------------------------------------------------------

from kimlo import draw
from kimlo.cell import Cell
from kimlo.cells import rom_cell as rc
from kimlo.tech import RULES, snap

R = RULES

# gate contact column, measured from the right edge of the last column
CONTACT_X = 0.17
STRIP_LEFT = -0.005
STRIP_RIGHT = 0.345
MET1_HALF = 0.145


def dummy_column(layout, rows=32, columns=1, name="dummy_column"):
    """K bitlines of cells that all store 0, with every gate tied to VSS.

    The gates of each pair meet in a poly bar at the right, which carries one
    poly contact under an li, mcon and met1 strip that carries VSS. Ports are
    BLD0 to BLD(K-1) and VSS.
    """
    if rows % 2 or rows <= 0:
        raise ValueError(f"dummy_column needs an even row count, got {rows}")
    ports = [f"BLD{k}" for k in range(columns)] + ["VSS"]
    cell = Cell(layout, name, ports)
    c = cell.cell
    pair = rc.pair(layout, (0, 0))

    height = rows // 2 * rc.HEIGHT
    right = columns * rc.COLUMN
    xc = right + CONTACT_X
    for k in range(columns):
        for p in range(rows // 2):
            nets = {"BL": f"BLD{k}", "WL0": "VSS", "WL1": "VSS", "VSS": "VSS"}
            cell.place(pair, k * rc.COLUMN, p * rc.HEIGHT, nets)

    # gate contacts, one per pair between its two gates
    bar = R["licon_size"] / 2 + R["licon_poly_enclosure2"]
    for p in range(rows // 2):
        base = p * rc.HEIGHT
        bottom, top = base + rc.gate_span(0)[0], base + rc.gate_span(1)[1]
        draw.rect(c, "poly", right - 0.01, bottom, xc + bar, top)
        draw.poly_contact(c, xc, snap(base + rc.HEIGHT / 2), wide="x")

    # VSS strip
    reach = R["licon_size"] / 2 + R["licon_diff_enclosure"]
    draw.rect(c, "li", right + STRIP_LEFT, 0, right + STRIP_RIGHT, height)
    strip = draw.rect(c, "met1", xc - MET1_HALF, -reach, xc + MET1_HALF, height + reach)
    draw.mcon_column(c, xc, 0, height)
    npc = R["licon_size"] / 2 + R["npc_licon_enclosure"]
    draw.rect(c, "npc", xc - npc, rc.HEIGHT / 2 - npc, xc + npc, height - rc.HEIGHT / 2 + npc)

    # ports on the pairs' bitlines, the VSS strip and the untapped substrate
    for k in range(columns):
        x = k * rc.COLUMN + rc.COLUMN / 2
        draw.pin(c, "met1", f"BLD{k}", x - rc.BL_WIDTH / 2, 0, x + rc.BL_WIDTH / 2, height)
    draw.pin(c, "met1", "VSS", strip.left, strip.bottom, strip.right, strip.top)
    draw.pin(c, "pwell", "VSS", 0, 0, rc.SUBSTRATE_PIN, rc.SUBSTRATE_PIN)
    return cell


def build(layout):
    return dummy_column(layout)
