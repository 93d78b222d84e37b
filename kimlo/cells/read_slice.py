# ------------------------------------------------------------------------------
# read_slice.py    one group's read path from array to output latch
# ------------------------------------------------------------------------------

from kimlo import draw
from kimlo.cell import Cell
from kimlo.cells import column_chain as cc
from kimlo.cells import column_mux as mux
from kimlo.cells import matched_pair as mp
from kimlo.cells import precharge_row as pre
from kimlo.cells import rom_array as ra
from kimlo.cells import rom_cell as rc
from kimlo.cells import rom_tile
from kimlo.cells import sense_amp as sa
from kimlo.cells import share_row as sh
from kimlo.contents import GROUP
from kimlo.tech import RULES, snap

R = RULES

ROWS = 32

# seven replicas of P4 on V_REF stand for the other amplifiers' inputs
REPLICAS = 7
REPLICA_FINGERS = 2

PORTS = ([f"WL{r}" for r in range(ROWS)] + [f"PD{j}" for j in range(GROUP)]
         + [f"Y{j}" for j in range(GROUP)]
         + ["PCH", "PCHB", "CS", "CSB", "SAEB", "VIN", "VREF", "TR", "XR",
            "DOUT", "DONE", "VDD", "VDDCS", "VSS"])

# ==============================================================================
# Floor plan (um)
# ==============================================================================

# the amplifier's V_IN via sits right over column 0's track
AMP_VIN_X = 3.15
AMP_VIN_Y = 0.69
AMP_VREF_Y = 4.86
AMP_VDD_Y = 2.585
AMP_VDD_END = 12.76

# V_REF runs up left of the amplifier
VREF_GAP = 0.5

# the replicas right of the rows, under the amplifier
REPLICA_X = 5.0
REPLICA_Y = 2.6
VDD_GAP = 0.5


def read_slice(layout, name="read_slice"):
    """One group of 32 rows and 4 bitlines with its read path.

    From the bottom: the array group with its strap and the dummy bitline,
    the precharge row, the column mux and the share row, then the sense
    amplifier with its output latch. V_REF runs from the dummy bitline to a
    met2 rail above the share row, left of the amplifier and into its V_REF
    bus, and on to seven replicas of P4 right of the rows. Their sources and
    drains are the ports TR and XR, which a bench drives as the other seven
    amplifiers' tails and XB nodes would be. The amplifier is placed first,
    so that it is the first instance of the netlist.
    """
    cell = Cell(layout, name, PORTS)
    c = cell.cell
    for port in PORTS[:ROWS + 2 * GROUP] + ["PCH", "PCHB", "CS", "CSB", "SAEB", "TR", "XR"]:
        cell.direction(port, "input")
    for port in ("DOUT", "DONE"):
        cell.direction(port, "output")
    for port, direction in (("VDD", "power"), ("VDDCS", "power"), ("VSS", "ground")):
        cell.direction(port, direction)

    array = ra.rom_array(layout, rom_tile.contents(), ROWS, GROUP, "rom_group_32x4", GROUP)
    precharge = pre.precharge_row(layout, 1, "precharge_row_1")
    column = mux.column_mux(layout, 1, "column_mux_1")
    share = sh.share_row(layout, 1, "share_row_1")
    amp = sa.sense_amp(layout, "sense_amp")

    y_pre = snap(ROWS // 2 * rc.HEIGHT)
    y_mux = snap(y_pre + pre.chain(1).height)
    y_share = snap(y_mux + mux.chain(1).height)
    share_height = sh.chain(1).height
    y_rail = snap(y_share + sh.rail_y(share_height))
    y_vin_via = snap(y_rail + 0.5)
    x_vin = cc.column_x(0, 0)
    x_amp = snap(x_vin - AMP_VIN_X)
    y_amp = snap(y_vin_via + 0.6)

    bitlines = {f"BL{j}": f"BL{j}" for j in range(GROUP)}
    amp_nets = {"VIN": "VIN", "VREF": "VREF", "SAEB": "SAEB", "DOUT": "DOUT", "DONE": "DONE",
                "VDD": "VDD", "VSS": "VSS"}
    cell.place(amp, x_amp, y_amp, amp_nets)
    cell.place(array, 0, 0, {f"WL{r}": f"WL{r}" for r in range(ROWS)} | bitlines
               | {"BLD": "VREF", "VSS": "VSS"})
    cell.place(precharge, 0, y_pre, bitlines | {"BLD": "VREF", "VSS": "VSS", "VDDCS": "VDDCS",
               "PCHB": "PCHB"} | {f"PD{j}": f"PD{j}" for j in range(GROUP)})
    cell.place(column, 0, y_mux, bitlines | {"BLD": "VREF", "VIN": "VIN", "VSS": "VSS"}
               | {f"Y{j}": f"Y{j}" for j in range(GROUP)})
    cell.place(share, 0, y_share, {"VIN": "VIN", "CS": "CS", "CSB": "CSB", "PCH": "PCH",
                                   "VREF": "VREF", "VSS": "VSS"})

    # ==========================================================================
    # Joints between the array, the rows and the amplifier
    # ==========================================================================

    # the strap's VSS strip from the array through the rows to the ring
    cc.vss_strip(cell, 0, y_pre - 0.3, y_pre + 0.1)
    cc.vss_strip(cell, 0, y_share + share_height - 0.1, y_amp + 0.2)

    # V_IN from column 0's track onto met2 and up into the amplifier
    draw.via_stack(c, x_vin, y_vin_via)
    wire = R["met2_width"] / 2 + 0.03
    draw.rect(c, "met2", x_vin - wire, y_vin_via, x_vin + wire, y_amp + AMP_VIN_Y)

    # V_REF along the rail, up left of the amplifier and into its bus
    half = sh.RAIL_HALF
    x_up = snap(x_amp - VREF_GAP)
    x_rail_right = snap(REPLICA_X + 0.2)
    draw.rect(c, "met2", x_up - half, y_rail - half, x_rail_right, y_rail + half)
    draw.rect(c, "met2", x_up - half, y_rail - half, x_up + half, y_amp + AMP_VREF_Y + half)
    draw.rect(c, "met2", x_up - half, y_amp + AMP_VREF_Y - half, x_amp + 2.6, y_amp + AMP_VREF_Y + half)

    # ==========================================================================
    # Replicas of P4 on V_REF
    # ==========================================================================

    fingers = REPLICAS * REPLICA_FINGERS
    xb = snap(REPLICA_X + 0.6)
    yb = snap(y_mux + REPLICA_Y)
    rep = draw.mos(c, "p", xb, yb, mp.FINGER_W, mp.LENGTH, fingers=fingers)
    top = snap(yb + mp.FINGER_W)
    mid = snap(yb + mp.FINGER_W / 2)

    # gates joined below the fingers, contacted at the left end
    bar_y = snap(yb - R["poly_endcap"] - 0.135)
    last = rep["gates"][-1]
    x_gate = snap(xb - 0.35)
    draw.rect(c, "poly", x_gate - 0.165, bar_y - 0.135, last[1], bar_y + 0.135)
    for g0, g1 in rep["gates"]:
        draw.rect(c, "poly", g0, bar_y, g1, yb)
    draw.poly_contact(c, x_gate, bar_y, wide="x")
    draw.li_to_met1(c, x_gate, bar_y, wide="y")
    draw.rect(c, "met1", x_gate - 0.13, bar_y, x_gate + 0.13, y_rail)
    draw.via_stack(c, x_gate, y_rail)

    # TR on the even strips by met1 above, XR on the odd ones by met2 across
    y_tr = snap(top + 0.35)
    for i, x in enumerate(rep["strips"]):
        if i % 2 == 0:
            draw.rect(c, "li", x - 0.085, mid, x + 0.085, y_tr + 0.085)
            draw.li_to_met1(c, x, y_tr, wide="x")
        else:
            draw.li_to_met1(c, x, mid, wide="y")
            draw.via_stack(c, x, mid)
    strips = rep["strips"]
    draw.rect(c, "met1", strips[0] - 0.1, y_tr - 0.115, strips[-1] + 0.1, y_tr + 0.115)
    draw.rect(c, "met2", strips[1] - 0.16, mid - 0.13, strips[-2] + 0.16, mid + 0.13)
    draw.pin(c, "met1", "TR", strips[0] - 0.1, y_tr - 0.115, strips[0] + 0.4, y_tr + 0.115)
    draw.pin(c, "met2", "XR", strips[1] - 0.16, mid - 0.13, strips[1] + 0.3, mid + 0.13)

    # n-tap below the gate bar, on VDD, up the right into the amplifier's
    # VDD line
    tap_top = snap(bar_y - 0.135 - 0.3)
    tap_bottom = snap(tap_top - 0.29)
    x_end = snap(xb + rep["length"])
    draw.tap_strip(c, "n", xb, tap_bottom, x_end, tap_top)
    draw.nwell(c, xb, tap_bottom, x_end, top, R["nwell_pdiff_enclosure"])
    x_vdd = snap(x_end + VDD_GAP)
    y_tap = snap((tap_bottom + tap_top) / 2)
    draw.rect(c, "li", x_end - 0.3, y_tap - 0.085, x_vdd + 0.085, y_tap + 0.085)
    draw.li_to_met1(c, x_vdd, y_tap, wide="y")
    draw.via_stack(c, x_vdd, y_tap)
    y_vdd = snap(y_amp + AMP_VDD_Y)
    draw.rect(c, "met2", x_vdd - wire, y_tap, x_vdd + wire, y_vdd + 0.13)
    draw.rect(c, "met2", x_amp + AMP_VDD_END - 0.2, y_vdd - 0.13, x_vdd + wire, y_vdd + 0.13)

    # ==========================================================================
    # Ports
    # ==========================================================================

    cell.repin(amp, x_amp, y_amp, {net: net for net in ("SAEB", "DOUT", "DONE", "VDD", "VSS")})
    cell.repin(array, 0, 0, {f"WL{r}": f"WL{r}" for r in range(ROWS)})
    cell.repin(precharge, 0, y_pre, {f"PD{j}": f"PD{j}" for j in range(GROUP)}
               | {"PCHB": "PCHB", "VDDCS": "VDDCS"})
    cell.repin(column, 0, y_mux, {f"Y{j}": f"Y{j}" for j in range(GROUP)})
    cell.repin(share, 0, y_share, {"CS": "CS", "CSB": "CSB", "PCH": "PCH"})
    draw.pin(c, "met1", "VIN", x_vin - 0.13, y_vin_via - 0.5, x_vin + 0.13, y_vin_via - 0.2)
    draw.pin(c, "met2", "VREF", x_up - half, y_rail - half, x_up + half, y_rail + half)

    # ==========================================================================
    # Netlist of the replicas
    # ==========================================================================

    for _ in range(REPLICAS):
        cell.device("p", "XR", "VREF", "TR", "VDD", REPLICA_FINGERS * mp.FINGER_W, mp.LENGTH,
                    sa.values(mp.FINGER_W, 1, 1))
    return cell


def build(layout):
    return read_slice(layout)
