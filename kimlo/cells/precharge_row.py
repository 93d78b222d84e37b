# ------------------------------------------------------------------------------
# precharge_row.py    bitline pulldowns and the sharing capacitor's precharge
# ------------------------------------------------------------------------------

from kimlo import draw
from kimlo.cell import Cell
from kimlo.cells import column_chain as cc
from kimlo.contents import GROUP
from kimlo.tech import RULES, snap

R = RULES

# ==============================================================================
# Devices (um)
# ==============================================================================

# Precharge of the dummy bitline from VDDCS, gate PCHB. At 0.84 um it left
# V_REF 0.2 V short of the supply after 2.1 ns at ss_cold.
PRECHARGE_W = 1.5
PRECHARGE_L = 0.25

# Column j's pulldown lies under gate line PDj. Neighbouring columns share
# the contact row between their gates: VSS between columns 1 and 2, and the
# bitline contacts of columns 0 and 1, and of 2 and 3.
GATES = [f"PD{j}" for j in range(GROUP)]
CHAIN = {0: (0, ["VSS", "BL0"]), 1: (1, ["BL1", "VSS"]),
         2: (2, ["VSS", "BL2"]), 3: (3, ["BL3", "VSS"])}
VSS_ROWS = (0, 2, 4)

# n-tap of the precharge device's well, below its diffusion
TAP_H = 0.29
TAP_INSET = 0.15


def chain(groups):
    devices = {}
    for g in range(groups):
        for j, (first, nets) in CHAIN.items():
            named = [f"BL{g * GROUP + j}" if net.startswith("BL") else net for net in nets]
            devices[cc.column_x(g, j)] = (first, named)
    return cc.Chain(GATES, devices)


def bitline_names(groups):
    return [f"BL{j}" for j in range(groups * GROUP)]


def precharge_row(layout, groups=8, name="precharge_row"):
    """Pulldowns on every bitline and the PMOS that precharges the dummy.

    The row sits on top of the array and abuts it. Every bitline, the dummy's
    included, passes through on met1, so the row above continues them. The
    gate lines PD0 to PD3 end in met1 pads left of the first group, VSS runs
    on li along three contact rows to each strap's met1 strip, and the
    precharge device lies over the dummy bitline with its gate PCHB
    contacted on the right.
    """
    bitlines = bitline_names(groups)
    ports = bitlines + ["BLD"] + GATES + ["PCHB", "VDDCS", "VSS"]
    cell = Cell(layout, name, ports)
    for port in GATES + ["PCHB"]:
        cell.direction(port, "input")
    cell.direction("VDDCS", "power")
    cell.direction("VSS", "ground")
    c = cell.cell

    chain_ = chain(groups)
    height = chain_.height
    chain_.draw_nmos(cell, groups)

    # bitlines through the row, their contacts on met1
    for g in range(groups):
        cc.bitline_contacts(cell, g, [chain_], CHAIN, top=height)

    # VSS along the contact rows to every strap
    x_first = cc.strap_x(0)
    x_last = cc.column_x(groups - 1, GROUP - 1)
    for row in VSS_ROWS:
        chain_.li_run(cell, row, x_first, x_last)
        for g in range(groups):
            chain_.mcon(cell, cc.strap_x(g), row)
    for g in range(groups):
        cc.vss_strip(cell, g, 0, height)

    # ==========================================================================
    # Precharge of the dummy bitline
    # ==========================================================================

    # VDDCS below, PCHB, the dummy above
    x_d = cc.dummy_x(groups)
    x0 = snap(x_d - cc.WIDTH / 2)
    x1 = snap(x0 + PRECHARGE_W)
    sd = draw.source_drain_length()
    y_top = snap(height - cc.MARGIN)
    y_bottom = snap(y_top - 2 * sd - PRECHARGE_L)
    draw.rect(c, "diff", x0, y_bottom, x1, y_top)
    grow = R["implant_enclosure"]
    draw.rect(c, "psdm", x0 - grow, y_bottom - grow, x1 + grow, y_top + grow)
    y_source = snap(y_bottom + sd / 2)
    y_drain = snap(y_top - sd / 2)
    for y in (y_source, y_drain):
        draw.contact_run(c, x0, y - R["li_width"] / 2, x1, y + R["li_width"] / 2, 0.06)
    gate_low = snap(y_bottom + sd)
    gate_high = snap(gate_low + PRECHARGE_L)
    x_gate = snap(x1 + R["poly_endcap"] + 0.3)
    draw.rect(c, "poly", x0 - R["poly_endcap"], gate_low, x_gate, gate_high)
    draw.poly_contact(c, x_gate, snap((gate_low + gate_high) / 2), wide="y")
    box = draw.li_to_met1(c, x_gate, snap((gate_low + gate_high) / 2), wide="y")
    draw.pin(c, "met1", "PCHB", box.left, box.bottom, box.right, box.top)

    # the dummy on the drain, VDDCS on a pad right of the dummy's strip
    cc.bitline(cell, x_d, 0, height)
    draw.square(c, "mcon", x_d, y_drain, R["mcon_size"])
    x_vddcs = snap(x1 - 0.2)
    box = draw.li_to_met1(c, x_vddcs, y_source, wide="y")
    draw.pin(c, "met1", "VDDCS", box.left, box.bottom, box.right, box.top)

    # well tap below the source, on VDDCS, its implant kept off the
    # pulldowns' n implant by the implant spacing
    tap_top = snap(y_bottom - R["difftap_space"])
    tap_bottom = snap(tap_top - TAP_H)
    draw.tap_strip(c, "n", snap(x0 + TAP_INSET), tap_bottom, x1, tap_top)
    draw.rect(c, "li", x1 - 0.17 - 0.06, tap_bottom + 0.06, x1 - 0.06, y_source)
    draw.nwell(c, x0, tap_bottom, x1, y_top, R["nwell_pdiff_enclosure"])

    cc.bottom_pins(cell, groups, dummy=True)

    cell.device("p", "BLD", "PCHB", "VDDCS", "VDDCS", PRECHARGE_W, PRECHARGE_L,
                {"ad": round(PRECHARGE_W * sd, 6), "as": round(PRECHARGE_W * sd, 6),
                 "pd": round(2 * (PRECHARGE_W + sd), 6), "ps": round(2 * (PRECHARGE_W + sd), 6)})
    return cell


def build(layout):
    return precharge_row(layout)
