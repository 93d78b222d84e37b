# ------------------------------------------------------------------------------
# array_strap.py    VSS strap and substrate taps between two array groups
# ------------------------------------------------------------------------------

from kimlo import draw
from kimlo.cell import Cell
from kimlo.cells import rom_cell as rc
from kimlo.tech import RULES, snap

R = RULES

# ==============================================================================
# Size (um)
# ==============================================================================

# A tap as narrow as its contact, its p implant and the spacing to the cells'
# n diffusion on both sides: the implant must not overlap the cells' nsdm, and
# its enclosure of the tap (0.125) plus the cells' diffusion margin (0.15)
# clears the diffusion-to-tap rule (0.27).
TAP_WIDTH = R["licon_size"]
WIDTH = snap(TAP_WIDTH + 2 * R["implant_enclosure"])

# Tap height: the licon, its 0.12 tap enclosure along the strap, and the
# p-tap area rule of 0.07011 um2 (0.17 x 0.42 falls short by a hair).
TAP_HEIGHT = 0.45
TAP_AREA_MIN = 0.07011

# met1 over the mcon column
MET1_HALF = snap(R["mcon_size"] / 2 + R["met1_mcon_enclosure"])


def tap_centres(rows):
    """y of every tap: one at each inner boundary between two cell pairs.

    The boundary lies midway across the VSS gap, where neither pair has poly.
    """
    return [snap(p * rc.HEIGHT) for p in range(1, rows // 2)]


def array_strap(layout, rows=32, name=None):
    """A column of width WIDTH that sits between two groups of the array.

    The word lines pass through in poly, the VSS lines of every row meet a
    vertical li strip under a met1 strip, and a p-tap under that strip at each
    pair boundary ties the substrate to VSS. Ports are WL0.. (the poly that
    passes through) and VSS. There are no devices.
    """
    if rows % 2 or rows <= 0:
        raise ValueError(f"array_strap needs an even row count, got {rows}")
    if TAP_WIDTH * TAP_HEIGHT < TAP_AREA_MIN:
        raise ValueError("strap tap smaller than the p-tap area rule")
    cell = Cell(layout, name or f"array_strap_{rows}", [f"WL{r}" for r in range(rows)] + ["VSS"])
    c = cell.cell
    pairs = rows // 2
    height = pairs * rc.HEIGHT
    xc = WIDTH / 2
    half_li = R["li_width"] / 2

    # word lines and VSS lines pass through
    for p in range(pairs):
        for row in (0, 1):
            low, high = rc.gate_span(row)
            line = draw.rect(c, "poly", 0, p * rc.HEIGHT + low, WIDTH, p * rc.HEIGHT + high)
            draw.pin(c, "poly", f"WL{2 * p + row}", line.left, line.bottom, line.right, line.top)
            y = p * rc.HEIGHT + rc.vss_centre(row)
            draw.rect(c, "li", 0, y - half_li, WIDTH, y + half_li)

    # li and met1 strips from the lowest VSS line to the highest
    bottom = rc.vss_centre(0) - half_li
    top = height - rc.HEIGHT + rc.vss_centre(1) + half_li
    draw.rect(c, "li", xc - half_li, bottom, xc + half_li, top)
    reach = R["met1_mcon_enclosure2"] - R["met1_mcon_enclosure"]
    strip = draw.rect(c, "met1", xc - MET1_HALF, bottom - reach, xc + MET1_HALF, top + reach)
    draw.pin(c, "met1", "VSS", strip.left, strip.bottom, strip.right, strip.top)
    draw.mcon_column(c, xc, bottom, top)

    # taps in p implant, n implant over the rest
    grow = R["implant_enclosure"]
    edge = 0.0
    for y in tap_centres(rows):
        draw.rect(c, "tap", xc - TAP_WIDTH / 2, y - TAP_HEIGHT / 2, xc + TAP_WIDTH / 2, y + TAP_HEIGHT / 2)
        draw.square(c, "licon", xc, y, R["licon_size"])
        low, high = y - TAP_HEIGHT / 2 - grow, y + TAP_HEIGHT / 2 + grow
        draw.rect(c, "psdm", 0, low, WIDTH, high)
        draw.rect(c, "nsdm", 0, edge, WIDTH, low)
        edge = high
    draw.rect(c, "nsdm", 0, edge, WIDTH, height)
    return cell


def build(layout):
    return array_strap(layout, 32, "array_strap")
