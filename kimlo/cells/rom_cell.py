# ------------------------------------------------------------------------------
# rom_cell.py    diffusion-programmed NOR ROM cell pair
# ------------------------------------------------------------------------------

from kimlo import draw
from kimlo.cell import Cell, shared
from kimlo.tech import MIN_L, MIN_W, RULES, snap

R = RULES

# ==============================================================================
# Pitch
# ==============================================================================

# Each source and drain region is wide enough that a cell left out can end
# its diffusion past the centred licon and still clear the next gate.
REGION = snap(2 * (R["licon_size"] / 2 + R["licon_diff_enclosure"] + R["poly_diff_space"]))
ROW = snap(REGION + MIN_L)
HEIGHT = snap(2 * ROW)
COLUMN = 0.72
WIDTH_W = MIN_W

BL_WIDTH = 0.26


def gate_span(row):
    """Bottom and top of the gate of a row (0 or 1) in pair coordinates."""
    bottom = REGION / 2 + row * ROW
    return snap(bottom), snap(bottom + MIN_L)


def gate_centre(row):
    bottom, top = gate_span(row)
    return snap((bottom + top) / 2)


def name_of(data):
    return f"rom_cell_{data[0]}{data[1]}"


def rom_cell(layout, data=(0, 1), name=None):
    """A cell pair on one bitline. data[i] is the bit of row i; a 0 is a transistor.

    The pair spans x 0 to COLUMN and y 0 to HEIGHT. Its VSS contacts sit on
    the lower and upper edges and are shared with the pair that abuts there.
    """
    if any(bit not in (0, 1) for bit in data) or len(data) != 2:
        raise ValueError(f"rom_cell data must be two bits, got {data!r}")
    cell = Cell(layout, name or name_of(data), ["BL", "WL0", "WL1", "VSS"])
    c = cell.cell
    xc = COLUMN / 2
    half_w = WIDTH_W / 2
    contact = R["licon_size"] / 2 + R["licon_diff_enclosure"]
    drain_y = HEIGHT / 2

    # diffusion
    draw.rect(c, "diff", xc - half_w, drain_y - contact, xc + half_w, drain_y + contact)
    if data[0] == 0:
        draw.rect(c, "diff", xc - half_w, -contact, xc + half_w, drain_y)
        draw.square(c, "licon", xc, 0, R["licon_size"])
    if data[1] == 0:
        draw.rect(c, "diff", xc - half_w, drain_y, xc + half_w, HEIGHT + contact)
        draw.square(c, "licon", xc, HEIGHT, R["licon_size"])
    if data == (1, 1):
        draw.rect(c, "diode", xc - half_w, drain_y - contact, xc + half_w, drain_y + contact)
    grow = R["implant_enclosure"]
    draw.rect(c, "nsdm", 0, -contact - grow, COLUMN, HEIGHT + contact + grow)

    # word lines
    for row in (0, 1):
        bottom, top = gate_span(row)
        draw.rect(c, "poly", 0, bottom, COLUMN, top)

    # bitline contact
    draw.square(c, "licon", xc, drain_y, R["licon_size"])
    pad = 0.18
    draw.rect(c, "li", xc - pad, drain_y - R["li_width"] / 2, xc + pad, drain_y + R["li_width"] / 2)
    draw.square(c, "mcon", xc, drain_y, R["mcon_size"])
    draw.rect(c, "met1", xc - BL_WIDTH / 2, 0, xc + BL_WIDTH / 2, HEIGHT)

    # VSS lines
    for y in (0, HEIGHT):
        draw.rect(c, "li", 0, y - R["li_width"] / 2, COLUMN, y + R["li_width"] / 2)

    for row, bit in enumerate(data):
        if bit == 0:
            cell.device("n", "BL", f"WL{row}", "VSS", "VSS", MIN_W, MIN_L)
    if data == (1, 1):
        cell.diode("VSS", "BL", WIDTH_W, 2 * contact)
    return cell


def pair(layout, data):
    """The shared pair cell for this data in the layout."""
    data = tuple(data)
    return shared(layout, name_of(data), lambda: rom_cell(layout, data))


def build(layout):
    return rom_cell(layout, (0, 1), "rom_cell")
