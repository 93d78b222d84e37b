# ------------------------------------------------------------------------------
# sense_amp.py    dual-reference PMOS current-latch sense amplifier
# ------------------------------------------------------------------------------

import klayout.db as kdb

from kimlo import draw
from kimlo.cell import Cell
from kimlo.cells import logic
from kimlo.cells import latch as output_latch
from kimlo.cells import matched_pair as mp
from kimlo.cells import ptap_ring as pr
from kimlo.tech import RULES, snap

R = RULES

# ==============================================================================
# Devices (um)
# ==============================================================================

# tail, two fingers about its T strip
TAIL_W = 0.75
TAIL_L = 0.25

# cross-coupled PMOS from XA and XB into the outputs, two fingers about the
# output strip
CROSS_W = 0.5
CROSS_L = 0.25

# cross-coupled NMOS and the SAEB resets, one diffusion each side. The
# cross-coupled NMOS are long, because at ff and 85 C their mismatch moves the
# trip as much as the input quad's.
NMOS_W = 0.42
CROSS_NMOS_L = 0.3
RESET_L = 0.15

# V_IN balance loads: replicas of P4, gate on V_IN, channel on VDD
BALANCE_COUNT = 7
BALANCE_FINGERS = 2

PORTS = ["VIN", "VREF", "SAEB", "DOUT", "DONE", "VDD", "VSS"]

# ==============================================================================
# Floor plan (um)
# ==============================================================================

# The output strips of the two columns lie this far either side of the pair's
# centre, so that the completion NAND fits between the two inverters above
# them, and each column's gate contact lies COMB outside its output strip.
PAIR_X = 3.5
COLUMN = 1.84
COMB = 1.01

MET1_HALF = snap(R["mcon_size"] / 2 + R["met1_mcon_enclosure"])
LI_HALF = snap(R["li_width"] / 2)
BAR = snap(R["licon_size"] + 2 * R["licon_poly_enclosure"])
BAR_GAP = snap(R["poly_endcap"] + R["poly_space"])
CONTACT = snap(BAR_GAP + BAR / 2)

# Logic row above the NMOS, from the left: cell, its nets, and whether it is
# flipped. The inverters on ZERO and ONE are mirror images about the pair's
# centre with the completion NAND between them, so the two outputs carry the
# same gate and the same wiring.
LOGIC_ROW = (
    ("logic_inv",   {"A": "ZERO", "Y": "ZEROB"}, False),
    ("logic_nand2", {"A": "ZEROB", "B": "ONEB", "Y": "DONE"}, False),
    ("logic_inv",   {"A": "ONE", "Y": "ONEB"}, True),
)

# The output latch sits half turned in a second row on top of the first, the
# two rows sharing the VDD rail, its SN right over ONEB and its RN right over
# ZEROB. DONE is a pin on the NAND's output.
LATCH_NETS = {"SN": "ONEB", "RN": "ZEROB", "DOUT": "DOUT"}


# ==============================================================================
# Wiring
# ==============================================================================

def vline(c, layer, x, y0, y1, half=MET1_HALF):
    draw.rect(c, layer, x - half, min(y0, y1), x + half, max(y0, y1))


def hline(c, layer, y, x0, x1, half=0.13):
    draw.rect(c, layer, min(x0, x1), y - half, max(x0, x1), y + half)


def label(c, text, x, y):
    """A net name on met1 with no pin, so that it names the net without a port."""
    c.shapes(draw.layer(c.layout(), "met1", "label")).insert(kdb.DText(text, x, y))


def logic_place(x_zero):
    """(x of the left edge, name, nets, flip) of each logic cell, the first
    inverter's input at x_zero and the cells abutting."""
    x = snap(x_zero - logic.pins("logic_inv")["A"][0])
    placed = []
    for name, nets, flip in LOGIC_ROW:
        placed.append((x, name, nets, flip))
        x = snap(x + logic.width(name))
    return placed


def zero_strip():
    """x of the ZERO column's output strip in the amplifier."""
    return snap(PAIR_X + mp.strip_x(len(mp.STRIPS) // 2) - COLUMN)


def latch_right(x_zero):
    """x of the half-turned latch's right edge, its SN over the ONEB pad."""
    x, name, _, flip = logic_place(x_zero)[-1]
    oneb = logic.width(name) - logic.pins(name)["Y"][0] if flip else logic.pins(name)["Y"][0]
    return snap(x + oneb + output_latch.pins()["SN"][0])


def logic_pads(x_zero, y):
    """Pads of every logic cell on each net, the first row at height y."""
    pads = {}
    for x, name, nets, flip in logic_place(x_zero):
        width = logic.width(name)
        for port, (px, py) in logic.pins(name).items():
            at = width - px if flip else px
            pads.setdefault(nets[port], []).append((snap(x + at), snap(y + py)))
    x_r = latch_right(x_zero)
    y_top = snap(y + 2 * logic.HEIGHT)
    for port, (px, py) in output_latch.pins().items():
        pads.setdefault(LATCH_NETS[port], []).append((snap(x_r - px), snap(y_top - py)))
    return pads


# ==============================================================================
# Netlist values
# ==============================================================================

def values(w, drain, source):
    """ad, as, pd and ps of a device whose drain and source cover the given
    numbers of strips, a strip shared with a neighbour counting as half."""
    sd = draw.source_drain_length()
    result = {}
    for key, strips in (("d", drain), ("s", source)):
        result["a" + key] = round(w * sd * strips, 6)
        result["p" + key] = round(2 * (sd + w) * strips, 6)
    return result


# ==============================================================================
# Cell
# ==============================================================================

def sense_amp(layout, name="sense_amp"):
    """The amplifier, its completion gate and output latch in a p-tap ring.

    From the bottom: the V_IN balance loads and an n-tap, the matched pair in
    its n-tap ring, the cross-coupled PMOS with the tail left of them, the
    cross-coupled NMOS with the resets, and two rows of gates. The two output
    columns are mirror images about the pair's centre, and the only break in
    the symmetry is where ZERO and ONE cross on their way to the other
    column's gates.
    """
    cell = Cell(layout, name, PORTS)
    c = cell.cell
    for port, direction in (("VIN", "input"), ("VREF", "input"), ("SAEB", "input"),
                            ("DOUT", "output"), ("DONE", "output"),
                            ("VDD", "power"), ("VSS", "ground")):
        cell.direction(port, direction)

    pair = mp.pair(layout)
    pair_w, pair_h = mp.ring_size()
    x0 = PAIR_X
    right = snap(x0 + pair_w)

    def px(x):
        return snap(x0 + x)

    def mirror(x):
        return snap(2 * x0 + pair_w - x)

    sd = draw.source_drain_length()

    # ==========================================================================
    # Heights, from the bottom up
    # ==========================================================================

    y_b = snap(pr.BAND + 0.3 + 2 * CONTACT + 0.16)
    y_vin = snap(y_b - CONTACT)
    vin_track = snap(y_b - 2 * CONTACT)
    tap_low = snap(y_b + mp.FINGER_W + 0.3)
    tap_high = snap(tap_low + 0.29)
    tap_y = snap((tap_low + tap_high) / 2)
    y_pair = snap(tap_high + 0.7)
    pair_top = snap(y_pair + pair_h)
    y_zero = snap(pair_top + 0.9)
    y_one = snap(y_zero + 0.4)
    y_p = snap(y_one + BAR / 2 + R["poly_endcap"])
    y_n = snap(y_p + CROSS_W + R["nwell_pdiff_enclosure"] + R["nwell_ndiff_space"])
    y_saeb = snap(y_n + NMOS_W + R["poly_endcap"] + BAR / 2)
    y_logic = snap(y_saeb + 0.45)
    y_row2 = snap(y_logic + logic.HEIGHT)
    y_pins = snap(y_row2 + logic.HEIGHT + 0.5)
    top = snap(y_pins + 0.3)

    # the tail sits left of the pair at the height of the cross-coupled PMOS,
    # with T coming up to its middle strip from the pair's source buses
    x_tail = snap(x0 - 1.6)
    x_t = snap(x_tail + 1.5 * sd + TAIL_L)
    riser = {"VIN": snap(x0 - 0.35), "T": x_t}
    x_zero_strip = zero_strip()
    placed = logic_place(x_zero_strip)
    x_latch = latch_right(x_zero_strip)
    logic_end = snap(max(placed[-1][0] + logic.width(placed[-1][1]), x_latch))
    x_bal = snap(x0 + 0.6)
    fingers = BALANCE_COUNT * BALANCE_FINGERS
    bal_end = snap(x_bal + fingers * mp.LENGTH + (fingers + 1) * sd)
    well_right = snap(max(right, bal_end + 0.4))
    x_vdd_out = snap(max(logic_end, well_right) + 0.4)
    ring_w = snap(x_vdd_out + 0.6 + pr.BAND)
    ring_h = snap(top + pr.BAND)
    if x_tail < pr.BAND + 0.5:
        raise ValueError("sense_amp: the tail runs into the ring")

    ring = pr.ptap_ring(layout, ring_w, ring_h)
    cell.place(ring, 0, 0, {"VSS": "VSS"})
    cell.place(pair, x0, y_pair, {"ZERO": "XA", "ONE": "XB", "SA": "T", "SB": "T",
                                  "VIN": "VIN", "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"})

    def bus(net):
        return snap(y_pair + mp.bus_y(net))

    # ==========================================================================
    # Tail
    # ==========================================================================

    # VDD | SAEB | T | SAEB | VDD, the gates up to a contact on the SAEB line
    tail = draw.mos(c, "p", x_tail, y_p, TAIL_W, TAIL_L, fingers=2)
    vdd_left, _, vdd_right = tail["strips"]
    tail_mid = snap(y_p + TAIL_W / 2)
    ga, gb = tail["gates"][0], tail["gates"][-1]
    for g in tail["gates"]:
        draw.rect(c, "poly", g[0], y_p + TAIL_W, g[1], y_saeb)
    draw.rect(c, "poly", ga[0], y_saeb - BAR / 2, gb[1], y_saeb + BAR / 2)
    draw.poly_contact(c, x_t, y_saeb, wide="x")
    draw.li_to_met1(c, x_t, y_saeb, wide="x")

    # T: the middle strip by li below the row to the riser
    y_t_contact = snap(y_p - 0.35)
    draw.rect(c, "li", x_t - LI_HALF, y_t_contact - 0.1, x_t + LI_HALF, tail_mid)
    draw.li_to_met1(c, x_t, y_t_contact, wide="y")

    # VDD: both outer strips on a met1 bar above the row, over to the pair's ring
    y_vdd_bar = snap(y_p + TAIL_W + 0.25)
    x_ring = snap(x0 + pr.BAND / 2)
    for x in (vdd_left, vdd_right):
        draw.li_to_met1(c, x, tail_mid, wide="y")
        vline(c, "met1", x, tail_mid, y_vdd_bar)
    hline(c, "met1", y_vdd_bar, vdd_left - MET1_HALF, x_ring + MET1_HALF, half=0.1)
    vline(c, "met1", x_ring, pair_top - 0.1, y_vdd_bar + 0.1)

    # ==========================================================================
    # n-tap and V_IN balance loads
    # ==========================================================================

    x_tap0, x_tap1 = snap(x0 + 0.5), snap(well_right - 0.3)
    draw.tap_strip(c, "n", x_tap0, tap_low, x_tap1, tap_high)
    for x in draw.span(x_tap1 - x_tap0, R["mcon_size"], R["mcon_space"], 0.06):
        draw.square(c, "mcon", x_tap0 + x, tap_y, R["mcon_size"])
    hline(c, "met1", tap_y, x_tap0, x_tap1, half=0.145)

    bal = draw.mos(c, "p", x_bal, y_b, mp.FINGER_W, mp.LENGTH, fingers=fingers)
    bal_y = snap(y_b + mp.FINGER_W / 2)
    for x in bal["strips"]:
        draw.rect(c, "li", x - LI_HALF, bal_y, x + LI_HALF, tap_y)
    first, last = bal["gates"][0], bal["gates"][-1]
    draw.rect(c, "poly", first[0], y_vin - BAR / 2, last[1], y_vin + BAR / 2)
    for ga, gb in bal["gates"]:
        draw.rect(c, "poly", ga, y_vin, gb, y_b)
    vin_contacts = bal["strips"][2::4]
    for x in vin_contacts:
        draw.poly_contact(c, x, y_vin, wide="x")
        draw.li_to_met1(c, x, y_vin, wide="y")
        vline(c, "met1", x, y_vin, vin_track)
        draw.via_stack(c, x, vin_track)
    hline(c, "met2", vin_track, riser["VIN"], vin_contacts[-1])

    # one n-well over the loads and the tap, merged with the pair's
    draw.rect(c, "nwell", x0, y_b - 0.25, well_right, y_pair + 0.2)

    # ==========================================================================
    # Cross-coupled PMOS, one column each side
    # ==========================================================================

    # Each column: its source strips on XA (XB), its output strip in the
    # middle, both gates joined by a poly bar below the row with a contact
    # outside the column. The inner gate runs on up to be the NMOS gate.
    x_cross = snap(x_zero_strip - 1.5 * sd - CROSS_L)
    left_p = draw.mos(c, "p", x_cross, y_p, CROSS_W, CROSS_L, fingers=2)
    right_p = draw.mos(c, "p", mirror(snap(x_cross + left_p["length"])), y_p, CROSS_W, CROSS_L, fingers=2)
    x_zero, x_one = left_p["strips"][1], right_p["strips"][1]
    x_comb_left = snap(x_zero_strip - COMB)
    x_comb_right = mirror(x_comb_left)
    row_mid = snap(y_p + CROSS_W / 2)
    draw.rect(c, "nwell", x_tail - R["nwell_pdiff_enclosure"], pair_top - 0.2, right,
              y_p + CROSS_W + R["nwell_pdiff_enclosure"])

    for device, x_comb in ((left_p, x_comb_left), (right_p, x_comb_right)):
        ga, gb = device["gates"][0], device["gates"][-1]
        draw.rect(c, "poly", min(ga[0], x_comb - 0.165), y_one - BAR / 2,
                  max(gb[1], x_comb + 0.165), y_one + BAR / 2)
        for g in device["gates"]:
            draw.rect(c, "poly", g[0], y_one, g[1], y_p)
        draw.poly_contact(c, x_comb, y_one, wide="x")
        draw.li_to_met1(c, x_comb, y_one, wide="x")

    # sources on met2, joined over the row and down to the pair's exits
    for device, net in ((left_p, "XA"), (right_p, "XB")):
        outer = (device["strips"][0], device["strips"][-1])
        for x in outer:
            draw.li_to_met1(c, x, row_mid, wide="y")
            draw.via_stack(c, x, row_mid)
        exit_x = px(mp.strip_x(mp.EXITS["ZERO" if net == "XA" else "ONE"]))
        hline(c, "met2", row_mid, min(outer[0], exit_x - 0.13), max(outer[1], exit_x + 0.13), half=0.085)
        vline(c, "met2", exit_x, y_pair + mp.exit_top() - 0.1, row_mid, half=0.13)
        label(c, net, outer[0], row_mid)

    # ==========================================================================
    # Cross-coupled NMOS and resets, mirror images above the PMOS
    # ==========================================================================

    # left: VSS | reset (SAEB) | ZERO | cross (ONE) | VSS, right mirrored
    left_n = draw.mos(c, "n", snap(x_zero - 1.5 * sd - RESET_L), y_n, NMOS_W, [RESET_L, CROSS_NMOS_L])
    right_n = draw.mos(c, "n", snap(x_one - 1.5 * sd - CROSS_NMOS_L), y_n, NMOS_W, [CROSS_NMOS_L, RESET_L])

    # the PMOS inner gate carried up to the NMOS cross gate
    for pmos, inner in ((left_p, -1), (right_p, 0)):
        gp = pmos["gates"][inner]
        draw.rect(c, "poly", gp[0], y_p + CROSS_W, gp[1], y_n)

    # outputs: li from the PMOS drain up to the NMOS drain and down to the
    # crossing tracks, where ZERO runs below ONE
    n_mid = snap(y_n + NMOS_W / 2)
    for x in (x_zero, x_one):
        draw.rect(c, "li", x - LI_HALF, y_zero - 0.1, x + LI_HALF, n_mid)
    draw.li_to_met1(c, x_zero, y_zero, wide="x")
    draw.li_to_met1(c, x_one, y_one, wide="x")
    hline(c, "met1", y_zero, x_zero, x_comb_right + 0.07, half=0.07)
    hline(c, "met1", y_one, x_comb_left - 0.07, x_one, half=0.07)
    # The ONE side takes the same rise as ZERO's at its far end, so that the
    # two outputs keep the same met1.
    vline(c, "met1", x_comb_right, y_zero - 0.07, y_one, half=0.07)
    vline(c, "met1", x_comb_left, y_zero - 0.07, y_one, half=0.07)
    label(c, "ZERO", x_zero, y_zero)
    label(c, "ONE", x_one, y_one)

    # resets: poly above the row to a contact outside, on a met1 SAEB line
    for nmos, x_comb, outer in ((left_n, x_comb_left, 0), (right_n, x_comb_right, -1)):
        g = nmos["gates"][outer]
        draw.rect(c, "poly", g[0], y_n + NMOS_W, g[1], y_saeb)
        draw.rect(c, "poly", min(g[0], x_comb - 0.165), y_saeb - BAR / 2,
                  max(g[1], x_comb + 0.165), y_saeb + BAR / 2)
        draw.poly_contact(c, x_comb, y_saeb, wide="x")
        draw.li_to_met1(c, x_comb, y_saeb, wide="x")
    hline(c, "met1", y_saeb, x_tail, x_comb_right, half=0.07)

    # sources by li up to the tap under the logic row's VSS rail, the outer
    # one along it to the inverter's tap run
    y_tap = snap(y_logic + logic.VSS_Y)
    for nmos in (left_n, right_n):
        xs = (nmos["strips"][0], nmos["strips"][-1])
        for x in xs:
            draw.rect(c, "li", x - LI_HALF, n_mid, x + LI_HALF, y_tap + LI_HALF)
        outer = xs[0] - 0.3 if nmos is left_n else xs[1] + 0.3
        draw.rect(c, "li", min(xs[0], outer) - LI_HALF, y_tap - LI_HALF,
                  max(xs[1], outer) + LI_HALF, y_tap + LI_HALF)

    # outputs up to the inverters on met2
    for x in (x_zero, x_one):
        draw.li_to_met1(c, x, n_mid, wide="y")
        draw.via_stack(c, x, n_mid)

    # ==========================================================================
    # Logic rows: inverters and completion, and the output latch above
    # ==========================================================================

    children = {"logic_inv": logic.inv(layout), "logic_nand2": logic.nand2(layout)}
    for x, name_, nets, flip in placed:
        at = snap(x + logic.width(name_)) if flip else x
        cell.place(children[name_], at, y_logic, nets | {"VDD": "VDD", "VSS": "VSS"}, flip=flip)
    cell.place(output_latch.latch(layout), x_latch, y_row2 + logic.HEIGHT,
               LATCH_NETS | {"VDD": "VDD", "VSS": "VSS"}, mirror=True, flip=True)

    pads = logic_pads(x_zero_strip, y_logic)
    wire = R["met2_width"] / 2
    for net in ("ZERO", "ONE"):
        (x_pad, y_pad), = pads[net]
        x_drain = x_zero if net == "ZERO" else x_one
        draw.via_stack(c, x_pad, y_pad)
        draw.rect(c, "met2", x_drain - wire, n_mid, x_drain + wire, y_pad)

    # ZEROB and ONEB: met1 along the pad line to the NAND, met2 up to the latch
    for net in ("ZEROB", "ONEB"):
        *row, (x_up, y_up) = pads[net]
        (x_out, y_out), = [pad for pad in row if pad[0] == x_up]
        (x_nand, _), = [pad for pad in row if pad[0] != x_up]
        hline(c, "met1", y_out, x_out, x_nand, half=0.07)
        draw.via_stack(c, x_out, y_out)
        draw.via_stack(c, x_up, y_up)
        draw.rect(c, "met2", x_up - wire, y_out, x_up + wire, y_up)
        label(c, net, snap((x_out + x_nand) / 2), y_out)

    # DONE on a short met2 pin over the NAND's output, DOUT straight up
    (x_pad, y_pad), = pads["DONE"]
    draw.via_stack(c, x_pad, y_pad)
    draw.rect(c, "met2", x_pad - wire, y_pad, x_pad + wire, y_pad + 0.6)
    draw.pin(c, "met2", "DONE", x_pad - wire, y_pad, x_pad + wire, y_pad + 0.6)
    (x_pad, y_pad), = pads["DOUT"]
    draw.via_stack(c, x_pad, y_pad)
    draw.rect(c, "met2", x_pad - wire, y_pad, x_pad + wire, y_pins)
    draw.pin(c, "met2", "DOUT", x_pad - wire, y_pins - 0.3, x_pad + wire, y_pins)

    # ==========================================================================
    # Risers and the pair's buses
    # ==========================================================================

    for net in ("SA", "SB"):
        hline(c, "met2", bus(net), riser["T"], x0)
    hline(c, "met2", bus("VREF"), x0 - 1.0, x0)
    hline(c, "met2", bus("VIN"), riser["VIN"], x0)
    vss_x = snap(pr.BAND / 2)
    hline(c, "met2", bus("VSS"), vss_x - 0.16, x0)
    draw.via_stack(c, vss_x, bus("VSS"))

    vline(c, "met1", riser["VIN"], vin_track, bus("VIN"), half=0.13)
    for y in (vin_track, bus("VIN")):
        draw.via_stack(c, riser["VIN"], y)
    vline(c, "met1", riser["T"], bus("SB"), y_t_contact, half=0.13)
    for y in (bus("SA"), bus("SB")):
        draw.via_stack(c, riser["T"], y)
    label(c, "T", riser["T"], snap((bus("SA") + y_t_contact) / 2))

    # ==========================================================================
    # Supplies and ports
    # ==========================================================================

    # VDD: the tap's met1 up to the pair's ring, and out on met2 to a riser
    # at the right up to both logic rows' rails
    x_vdd = snap(right - 0.4)
    vline(c, "met1", x_vdd, tap_y, y_pair + 0.1)
    draw.via_stack(c, x_vdd, tap_y)
    hline(c, "met2", tap_y, x_vdd, x_vdd_out)
    draw.via_stack(c, x_vdd_out, tap_y)
    rails = (snap(y_logic + logic.HEIGHT - logic.RAIL / 2), snap(y_row2 + logic.RAIL / 2))
    vline(c, "met1", x_vdd_out, tap_y, rails[-1], half=0.13)
    ends = (snap(placed[-1][0] + logic.width(placed[-1][1])), x_latch)
    for y, x_end in zip(rails, ends):
        hline(c, "met1", y, x_end - 0.2, x_vdd_out, half=logic.RAIL / 2)

    # VSS: both rows' rails out to the ring's left side
    for y, x_start in ((snap(y_logic + logic.RAIL / 2), placed[0][0]),
                       (snap(y_row2 + logic.HEIGHT - logic.RAIL / 2), x_latch - output_latch.width())):
        hline(c, "met1", y, 0.1, x_start + 0.2, half=logic.RAIL / 2)

    draw.pin(c, "met1", "VIN", riser["VIN"] - 0.13, vin_track + 0.3, riser["VIN"] + 0.13, vin_track + 0.6)
    draw.pin(c, "met1", "SAEB", x_tail, y_saeb - 0.07, x_tail + 0.3, y_saeb + 0.07)
    draw.pin(c, "met2", "VREF", x0 - 1.0, bus("VREF") - 0.13, x0, bus("VREF") + 0.13)
    draw.pin(c, "met1", "VDD", x_tap0, tap_y - 0.145, x_tap0 + 0.5, tap_y + 0.145)
    draw.pin(c, "met1", "VSS", 1.0, 0, 2.0, pr.BAND)

    # ==========================================================================
    # Netlist
    # ==========================================================================

    cell.device("p", "T", "SAEB", "VDD", "VDD", 2 * TAIL_W, TAIL_L, values(TAIL_W, 1, 2))
    for _ in range(BALANCE_COUNT):
        cell.device("p", "VDD", "VIN", "VDD", "VDD", BALANCE_FINGERS * mp.FINGER_W, mp.LENGTH,
                    values(mp.FINGER_W, 1, 1))
    cell.device("p", "ZERO", "ONE", "XA", "VDD", 2 * CROSS_W, CROSS_L, values(CROSS_W, 1, 2))
    cell.device("p", "ONE", "ZERO", "XB", "VDD", 2 * CROSS_W, CROSS_L, values(CROSS_W, 1, 2))
    cell.device("n", "ZERO", "ONE", "VSS", "VSS", NMOS_W, CROSS_NMOS_L, values(NMOS_W, 0.5, 1))
    cell.device("n", "ONE", "ZERO", "VSS", "VSS", NMOS_W, CROSS_NMOS_L, values(NMOS_W, 0.5, 1))
    cell.device("n", "ZERO", "SAEB", "VSS", "VSS", NMOS_W, RESET_L, values(NMOS_W, 0.5, 1))
    cell.device("n", "ONE", "SAEB", "VSS", "VSS", NMOS_W, RESET_L, values(NMOS_W, 0.5, 1))
    return cell


def build(layout):
    return sense_amp(layout)
