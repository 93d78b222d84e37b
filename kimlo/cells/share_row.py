# ------------------------------------------------------------------------------
# share_row.py    share switches, their dummies and the V_IN resets
# ------------------------------------------------------------------------------

from kimlo import draw
from kimlo.cell import Cell
from kimlo.cells import column_chain as cc
from kimlo.cells import column_mux as mux
from kimlo.contents import GROUP
from kimlo.tech import RULES, snap

R = RULES

# ==============================================================================
# Devices
# ==============================================================================

# Per group, on the cell columns 0 to 2:
#   column 1: V_IN | CSB dummy | V_IN | CS switch | V_REF
#   column 2: V_IN | CS switch | V_REF | CSB dummy | V_REF
#   column 0: VSS | PCH reset | V_IN
# The switch is the two fingers under CS, 0.84 um wide in all, and each
# dummy has both terminals on its side's node, so that it takes back the
# channel charge that the switch leaves on that side when CS falls. The
# eight switches share V_REF, so each one sees a smaller node on that side
# and leaves about 0.55 of its charge on V_IN. The gate lengths share it out
# in that ratio, with the V_REF dummy at the shortest length.
GATES = ["CSB", "CS", "CSB", "PCH"]
SWITCH_L = 0.175
DUMMY_VIN_L = 0.195
DUMMY_VREF_L = 0.15
LENGTHS = [DUMMY_VIN_L, SWITCH_L, DUMMY_VREF_L, 0.15]
CHAIN = {1: (0, ["VIN", "VIN", "VREF"]), 2: (1, ["VIN", "VREF", "VREF"]),
         0: (3, ["VSS", "VIN"])}

# met2 V_REF rail above the row
RAIL_HALF = 0.13


def chain(groups):
    devices = {}
    for g in range(groups):
        vin = mux.vin_name(groups, g)
        for j, (first, nets) in CHAIN.items():
            devices[cc.column_x(g, j)] = (first, [vin if net == "VIN" else net for net in nets])
    return cc.Chain(GATES, devices, LENGTHS)


def rail_y(height):
    """Centre of the V_REF rail above the row's own shapes."""
    return snap(height + 0.3)


def share_row(layout, groups=8, name="share_row"):
    """Each group's share switch between V_IN and V_REF, and its V_IN reset.

    The row sits on the column mux. V_IN comes up column 0's met1 track and
    goes on up to the sense amplifier, V_REF leaves each group up column 3's
    track to a met2 rail above the row, and the rail meets the dummy bitline,
    which is V_REF and passes through the row. VSS reaches the resets on li
    from the straps' met1 strips. CSB, CS and PCH end in met1 pads left of
    the first group, where the two CSB lines are joined.
    """
    vins = [mux.vin_name(groups, g) for g in range(groups)]
    ports = vins + ["CS", "CSB", "PCH", "VREF", "VSS"]
    cell = Cell(layout, name, ports)
    for port in ("CS", "CSB", "PCH"):
        cell.direction(port, "input")
    cell.direction("VSS", "ground")
    c = cell.cell

    chain_ = chain(groups)
    height = chain_.height
    y_rail = rail_y(height)
    places = chain_.draw_nmos(cell, groups, last_column=2, pads=False)

    # gate pads, the two CSB lines joined on met1 and labelled once
    pads = {}
    for g, xc in enumerate(places):
        low, high = chain_.lines[g]
        pads.setdefault(GATES[g], []).append(
            draw.li_to_met1(c, xc, snap((low + high) / 2), wide="x"))
    for net, boxes in pads.items():
        box = boxes[0]
        draw.pin(c, "met1", net, box.left, box.bottom, box.right, box.top)
    first, second = pads["CSB"]
    x_join = min(first.left, second.left)
    draw.rect(c, "met1", x_join, first.bottom, x_join + 0.23, second.top)

    for g in range(groups):
        x0, x1, x2, x3 = (cc.column_x(g, j) for j in range(GROUP))

        # V_IN on column 0's track
        chain_.li_run(cell, 0, x0, x1)
        chain_.li_run(cell, 1, x0, x2)
        chain_.li_run(cell, 4, x0, x0)
        for row in (0, 1, 4):
            chain_.mcon(cell, x0, row)
        cc.bitline(cell, x0, 0, y_rail + 0.5)

        # V_REF up column 3's track to the rail
        chain_.li_run(cell, 2, x1, x3)
        chain_.li_run(cell, 3, x2, x3)
        for row in (2, 3):
            chain_.mcon(cell, x3, row)
        cc.bitline(cell, x3, snap(chain_.contacts[2] - cc.REACH), y_rail + 0.1)
        draw.via_stack(c, x3, y_rail)

        # VSS of the reset from the strap
        chain_.li_run(cell, 3, cc.strap_x(g), x0)
        chain_.mcon(cell, cc.strap_x(g), 3)
        cc.vss_strip(cell, g, 0, height)

    # dummy bitline through the row up to the rail
    x_d = cc.dummy_x(groups)
    cc.bitline(cell, x_d, 0, y_rail + 0.1)
    draw.via_stack(c, x_d, y_rail)
    draw.rect(c, "met2", cc.column_x(0, 3) - 0.16, y_rail - RAIL_HALF, x_d + 0.16, y_rail + RAIL_HALF)

    # ports
    for g in range(groups):
        x = cc.column_x(g, 0)
        draw.pin(c, "met1", vins[g], x - 0.13, 0, x + 0.13, 0.3)
    draw.pin(c, "met1", "VREF", x_d - 0.13, 0, x_d + 0.13, 0.3)
    x = cc.strap_x(0)
    draw.pin(c, "met1", "VSS", x - 0.1, 0, x + 0.1, 0.3)
    return cell


def build(layout):
    return share_row(layout)
