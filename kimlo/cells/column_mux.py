# ------------------------------------------------------------------------------
# column_mux.py    4:1 column multiplexer of every group
# ------------------------------------------------------------------------------

from kimlo import draw
from kimlo.cell import Cell
from kimlo.cells import column_chain as cc
from kimlo.cells import precharge_row as pre
from kimlo.contents import GROUP
from kimlo.tech import RULES, snap

R = RULES

# ==============================================================================
# Devices
# ==============================================================================

# Column j's pass gate lies under gate line Yj, from its bitline to the
# group's V_IN. V_IN is the contact row shared by columns 0 and 1 and the
# one shared by columns 2 and 3.
GATES = [f"Y{j}" for j in range(GROUP)]
CHAIN = {0: (0, ["BL0", "VIN"]), 1: (1, ["VIN", "BL1"]),
         2: (2, ["BL2", "VIN"]), 3: (3, ["VIN", "BL3"])}
VIN_ROWS = (1, 3)


# The transmission-gate variant adds a PMOS chain of the same pattern in an
# n-well above, gated by YBj. Its PMOS are long, because every one but the
# selected column's is off in standby.
GATES_B = [f"YB{j}" for j in range(GROUP)]
PMOS_L = 0.25

# The n-well, grown to its minimum width round the n-tap run, clears the
# NMOS diffusion below by the well spacing, and the n-tap's VDD contact lies
# left of the strap column, which carries the output.
WELL_GAP = snap(R["nwell_ndiff_space"] + (R["nwell_width"] - cc.TAP_H) / 2 - 2 * cc.MARGIN)
VDD_TAP_X = -0.3


def vin_name(groups, g, output="VIN"):
    return output if groups == 1 else f"{output}{g}"


def chain(groups, gates=GATES, output="VIN", length=cc.MIN_L, y0=0.0):
    devices = {}
    for g in range(groups):
        for j, (first, nets) in CHAIN.items():
            named = [f"BL{g * GROUP + j}" if net.startswith("BL") else vin_name(groups, g, output)
                     for net in nets]
            devices[cc.column_x(g, j)] = (first, named)
    return cc.Chain(gates, devices, length, y0)


def column_mux(layout, groups=8, name="column_mux"):
    """NMOS pass gates from every bitline to its group's V_IN, gated by Yj.

    The row sits on the precharge row. Each bitline's met1 ends on its pass
    gate's contact, and V_IN leaves on met1 up column 0's track, which its
    bitline has left by then. The dummy bitline and the straps' VSS strips
    pass through.
    """
    vins = [vin_name(groups, g) for g in range(groups)]
    ports = pre.bitline_names(groups) + ["BLD"] + GATES + vins + ["VSS"]
    cell = Cell(layout, name, ports)
    for port in GATES:
        cell.direction(port, "input")
    cell.direction("VSS", "ground")
    c = cell.cell

    chain_ = chain(groups)
    height = chain_.height
    chain_.draw_nmos(cell, groups)

    for g in range(groups):
        cc.bitline_contacts(cell, g, [chain_], CHAIN)

        # V_IN rows joined on column 0's track
        x0 = cc.column_x(g, 0)
        chain_.li_run(cell, 1, x0, cc.column_x(g, 1))
        chain_.li_run(cell, 3, x0, cc.column_x(g, 3))
        for row in VIN_ROWS:
            chain_.mcon(cell, x0, row)
        cc.bitline(cell, x0, snap(chain_.contacts[1] - cc.REACH), height)
        cc.vss_strip(cell, g, 0, height)

    x_d = cc.dummy_x(groups)
    cc.bitline(cell, x_d, 0, height)

    # ports
    cc.bottom_pins(cell, groups, dummy=True)
    for g in range(groups):
        x = cc.column_x(g, 0)
        draw.pin(c, "met1", vins[g], x - 0.13, height - 0.3, x + 0.13, height)
    return cell


def column_mux_tg(layout, groups=8, name="column_mux_tg"):
    """CMOS transmission gates from every bitline to its group's output.

    The NMOS chain under Yj is the CS-ROM's mux, and the PMOS chain under
    YBj lies above it in an n-well on VDD. Every bitline runs up its track
    to its PMOS contact, so the output leaves on li to a met1 strip in the
    strap column, and VSS and VDD reach their tap runs at the row's left.
    """
    outs = [vin_name(groups, g, "OUT") for g in range(groups)]
    ports = pre.bitline_names(groups) + GATES + GATES_B + outs + ["VDD", "VSS"]
    cell = Cell(layout, name, ports)
    for port in GATES + GATES_B:
        cell.direction(port, "input")
    cell.direction("VDD", "power")
    cell.direction("VSS", "ground")
    c = cell.cell

    lower = chain(groups, GATES, "OUT")
    y_upper = snap(lower.height + WELL_GAP)
    upper = chain(groups, GATES_B, "OUT", PMOS_L, y_upper)
    x_right = cc.line_end(groups)
    lower.draw_nmos(cell, groups)
    places = upper.draw(cell, "p", 0.0, x_right, "VDD", [VDD_TAP_X], tap_left=snap(VDD_TAP_X - 0.3))
    upper.gate_pads(cell, places)

    for g in range(groups):
        cc.bitline_contacts(cell, g, [lower, upper], CHAIN)

        # output rows on li to the strap column's met1
        xs = cc.strap_x(g)
        for part in (lower, upper):
            for row in VIN_ROWS:
                part.li_run(cell, row, xs, cc.column_x(g, row))
                part.mcon(cell, xs, row)
        cc.vss_strip(cell, g, snap(lower.contacts[1] - cc.REACH), snap(upper.contacts[3] + cc.REACH))
        draw.pin(c, "met1", outs[g], xs - 0.1, upper.contacts[3] - 0.1, xs + 0.1, upper.contacts[3] + 0.1)

        # VSS on the strap's tap contact
        cc.vss_strip(cell, g, 0, snap(lower.tap_y() + 0.2))

    # one n implant over the NMOS chain and the n-tap run above it
    grow = R["implant_enclosure"]
    draw.rect(c, "nsdm", snap(VDD_TAP_X - 0.3 - grow), snap(cc.BASE - grow),
              snap(x_right + grow), snap(y_upper + cc.TAP_LOW + cc.TAP_H + grow))

    cc.bottom_pins(cell, groups, dummy=False)
    box = draw.li_to_met1(c, VDD_TAP_X, upper.tap_y(), wide="x")
    draw.pin(c, "met1", "VDD", box.left, box.bottom, box.right, box.top)
    return cell


def build(layout):
    return column_mux(layout)


def build_tg(layout):
    return column_mux_tg(layout)
