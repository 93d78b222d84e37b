# ------------------------------------------------------------------------------
# rom_cell.py    diffusion-programmed NOR ROM cell pair
# ------------------------------------------------------------------------------

from kimlo import draw
from kimlo.cell import Cell, shared
from kimlo.tech import MIN_L, MIN_W, RULES, snap

R = RULES

# ==============================================================================
# Pitch (um)
# ==============================================================================

# drain between the two gates of a pair, one contact with its gate spacing
DRAIN = draw.source_drain_length()

# source of a stored 0, from its gate to the far edge of its VSS contact
SOURCE_ZERO = snap(R["licon_gate_space"] + R["licon_size"] + R["licon_diff_enclosure"])

# source of a stored 1, the shortest diffusion past a gate
SOURCE_ONE = snap(R["diff_past_poly"])

# Gate to gate across a pair boundary. Each row draws its own source, so the
# two sources must clear each other by the diffusion spacing for every pair
# of neighbours; two stored 0 set the sum.
VSS_GAP = snap(max(2 * SOURCE_ZERO, SOURCE_ZERO + SOURCE_ONE, 2 * SOURCE_ONE)
               + R["difftap_space"])

ROW = snap(MIN_L + DRAIN / 2 + VSS_GAP / 2)
HEIGHT = snap(2 * ROW)
COLUMN = 0.72
WIDTH_W = MIN_W

BL_WIDTH = 0.26

# li pad of the bitline contact
DRAIN_PAD = (0.36, R["li_width"])

# side of the substrate pin in a corner of the pair
SUBSTRATE_PIN = 0.15


def gate_span(row):
    """Bottom and top of the gate of a row (0 or 1) in pair coordinates."""
    bottom = VSS_GAP / 2 + row * (MIN_L + DRAIN)
    return snap(bottom), snap(bottom + MIN_L)


def gate_centre(row):
    bottom, top = gate_span(row)
    return snap((bottom + top) / 2)


def vss_centre(row):
    """Centre of the VSS contact of a stored 0 in a row, in pair coordinates."""
    offset = R["licon_gate_space"] + R["licon_size"] / 2
    if row == 0:
        return snap(gate_span(0)[0] - offset)
    return snap(gate_span(1)[1] + offset)


def source_length(bit):
    return SOURCE_ZERO if bit == 0 else SOURCE_ONE


def junctions(bit):
    """ad, as, pd and ps in um and um2 of one device, as Magic splits them.

    The drain is shared by the two devices of the pair, so each takes half of
    its area and of its whole perimeter, gate edges included.
    """
    source = source_length(bit)
    return {
        "ad": round(WIDTH_W * DRAIN / 2, 6),
        "as": round(WIDTH_W * source, 6),
        "pd": round(DRAIN + WIDTH_W, 6),
        "ps": round(2 * (source + WIDTH_W), 6),
    }


def name_of(data):
    return f"rom_cell_{data[0]}{data[1]}"


# ==============================================================================
# Cell pair
# ==============================================================================

def rom_cell(layout, data=(0, 1), name=None):
    """A cell pair on one bitline. data[i] is the bit of row i.

    Every bit is a transistor with its drain on the shared bitline contact.
    A 0 has its source on a VSS contact, and a 1 ends its source diffusion
    past the gate, so that it floats on a net of its own. The pair spans x 0
    to COLUMN and y 0 to HEIGHT and abuts its neighbours on every side.
    """
    if any(bit not in (0, 1) for bit in data) or len(data) != 2:
        raise ValueError(f"rom_cell data must be two bits, got {data!r}")
    cell = Cell(layout, name or name_of(data), ["BL", "WL0", "WL1", "VSS"])
    c = cell.cell
    xc = COLUMN / 2
    half_w = WIDTH_W / 2
    drain_y = HEIGHT / 2

    # diffusion
    bottom = gate_span(0)[0] - source_length(data[0])
    top = gate_span(1)[1] + source_length(data[1])
    draw.rect(c, "diff", xc - half_w, bottom, xc + half_w, top)
    draw.rect(c, "nsdm", 0, 0, COLUMN, HEIGHT)

    # Word lines. Each pin stays on the poly left of the diffusion, so that
    # its label does not fall on a gate.
    for row in (0, 1):
        low, high = gate_span(row)
        draw.rect(c, "poly", 0, low, COLUMN, high)
        draw.pin(c, "poly", f"WL{row}", 0, low, xc - half_w, high)

    # bitline contact
    draw.square(c, "licon", xc, drain_y, R["licon_size"])
    pad_x, pad_y = DRAIN_PAD[0] / 2, DRAIN_PAD[1] / 2
    draw.rect(c, "li", xc - pad_x, drain_y - pad_y, xc + pad_x, drain_y + pad_y)
    draw.square(c, "mcon", xc, drain_y, R["mcon_size"])
    line = draw.rect(c, "met1", xc - BL_WIDTH / 2, 0, xc + BL_WIDTH / 2, HEIGHT)
    draw.pin(c, "met1", "BL", line.left, line.bottom, line.right, line.top)

    # VSS lines and the contacts of stored 0
    for row, bit in enumerate(data):
        y = vss_centre(row)
        line = draw.rect(c, "li", 0, y - R["li_width"] / 2, COLUMN, y + R["li_width"] / 2)
        draw.pin(c, "li", "VSS", line.left, line.bottom, line.right, line.top)
        if bit == 0:
            draw.square(c, "licon", xc, y, R["licon_size"])

    # The pair has no tap, so VSS also names the substrate, which the taps of
    # the level above tie to the VSS lines.
    draw.pin(c, "pwell", "VSS", 0, 0, SUBSTRATE_PIN, SUBSTRATE_PIN)

    # devices
    for row, bit in enumerate(data):
        source = "VSS" if bit == 0 else f"S{row}"
        cell.device("n", "BL", f"WL{row}", source, "VSS", WIDTH_W, MIN_L, junctions(bit))
    return cell


def pair(layout, data):
    """The shared pair cell for this data in the layout."""
    data = tuple(data)
    return shared(layout, name_of(data), lambda: rom_cell(layout, data))


def build(layout):
    return rom_cell(layout, (0, 1), "rom_cell")
