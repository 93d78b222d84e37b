# ------------------------------------------------------------------------------
# matched_pair.py    common-centroid PMOS input quad of the sense amplifier
# ------------------------------------------------------------------------------

from kimlo import draw
from kimlo.cell import Cell, shared
from kimlo.cells import nwell_ring as nr
from kimlo.tech import RULES, snap

R = RULES

# ==============================================================================
# Devices (um)
# ==============================================================================

FINGER_W = 0.5
LENGTH = 0.25
SD = draw.source_drain_length()
PITCH = snap(SD + LENGTH)

# Gate order along the row, A B B A with a dummy at each end: P1 and P2 take
# V_IN, P3 takes VSS and P4 takes V_REF. The dummies X1 and X2 part the A
# and B diffusions, which carry different sources, with a device that is off.
GATES = ["D0", "P1", "P1", "X1", "P3", "P3", "P4", "P4", "X2", "P2", "P2", "D1"]
STRIPS = ["SA", "SA", "ZERO", "SA", "SB", "ONE", "SB", "ONE", "SB", "SA", "ZERO", "SA", "SA"]
GATE_NETS = {"P1": "VIN", "P2": "VIN", "P3": "VSS", "P4": "VREF",
             "D0": "VDD", "D1": "VDD", "X1": "VDD", "X2": "VDD"}

# ==============================================================================
# Floor plan, y from the bottom of the diffusion (um)
# ==============================================================================

# A poly bar joins the V_IN gates above the row, clear of the other gates'
# end caps; P3 and P4 each get a bar below the row.
BAR_LOW = snap(FINGER_W + R["poly_endcap"] + R["poly_space"])
BAR_HEIGHT = snap(R["licon_size"] + 2 * R["licon_poly_enclosure"])
BOTTOM_BAR = snap(-R["poly_endcap"] - R["poly_space"])

# met2 buses, one track each. The drains' buses span only their strips and
# leave upwards, ZERO at strip 2 and ONE at strip 10, mirror images about the
# centre. V_IN leaves on met2 at the height of its gate contact, below the
# drains' buses.
BUS_WIDTH = 0.26
VIN_Y = snap(BAR_LOW + BAR_HEIGHT / 2)
TOP_BUSES = {"ZERO": snap(VIN_Y + 0.475), "ONE": snap(VIN_Y + 0.975)}
BOTTOM_BUSES = {"SA": -0.95, "SB": -1.35, "VREF": -1.75, "VSS": -2.15}
EXITS = {"ZERO": 2, "ONE": 10}
SPANS = {"ZERO": (2, 10), "ONE": (3, 10)}

# The bottom buses reach only as far as their last stub: each leaves the ring
# on the side named, so that no shared node carries more wire than it needs.
# SA and SB leave on one side, where the amplifier joins them to its tail.
BOTTOM_SIDES = {"SA": "left", "SB": "left", "VREF": "left", "VSS": "left"}
DUMMY_CONTACT = -2.65

# ring: its inner edge below the dummy contacts and above the top bus's vias
RING_BOTTOM = -3.18
RING_TOP = snap(TOP_BUSES["ONE"] + 0.53)
EXIT_TOP = 0.30
MARGIN_X = 0.40
OVERHANG = 0.30

PORTS = ["ZERO", "ONE", "SA", "SB", "VIN", "VREF", "VDD", "VSS"]


def diffusion_length():
    return snap(len(GATES) * LENGTH + (len(GATES) + 1) * SD)


def ring_size():
    width = snap(2 * (nr.BAND + MARGIN_X) + diffusion_length())
    return width, snap(RING_TOP - RING_BOTTOM)


def origin():
    """Lower-left corner of the diffusion in cell coordinates."""
    return snap(nr.BAND + MARGIN_X), snap(-RING_BOTTOM)


def strip_x(i):
    x0, _ = origin()
    return snap(x0 + SD / 2 + i * PITCH)


def gate_x(i):
    """Centre of gate i."""
    x0, _ = origin()
    return snap(x0 + SD + i * PITCH + LENGTH / 2)


def bus_y(net):
    _, y0 = origin()
    table = {**TOP_BUSES, **BOTTOM_BUSES, "VIN": VIN_Y}
    return snap(y0 + table[net])


def exit_top():
    """Top of the drains' met2 exits above the ring, in cell coordinates."""
    return snap(RING_TOP - RING_BOTTOM + EXIT_TOP)


# ==============================================================================
# Netlist values
# ==============================================================================

def devices():
    """Each device: name, drain, gate, source, W and its junctions.

    Gates of one name are fingers of one device. An input device's drain is
    the strip between its fingers; a dummy's drain is its left strip. A strip
    touched by two devices is split in half between them.
    """
    found = {}
    for i, name in enumerate(GATES):
        found.setdefault(name, []).append(i)
    touches = [0] * len(STRIPS)
    for i in range(len(GATES)):
        touches[i] += 1
        touches[i + 1] += 1

    result = []
    for name, gates in found.items():
        strips = sorted({s for i in gates for s in (i, i + 1)})
        if GATE_NETS[name] != "VDD":
            drain, source = STRIPS[gates[0] + 1], STRIPS[gates[0]]
        else:
            drain, source = STRIPS[gates[0]], STRIPS[gates[-1] + 1]
        values = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for s in strips:
            share = sum(s in (i, i + 1) for i in gates) / touches[s]
            area, key = FINGER_W * SD * share, "d"
            if STRIPS[s] != drain or (drain == source and s != strips[0]):
                key = "s"
            values["a" + key] += area
            values["p" + key] += 2 * (SD + FINGER_W) * share
        values = {key: round(value, 6) for key, value in values.items()}
        result.append((name, drain, GATE_NETS[name], source, snap(FINGER_W * len(gates)), values))
    return result


# ==============================================================================
# Cell
# ==============================================================================

def matched_pair(layout, name="matched_pair"):
    """The quad in one diffusion row inside an n-tap ring.

    Sources and drains leave on met1 stubs to met2 buses. The drains' buses
    leave through the top of the ring, SB crosses its right side and V_IN and
    the others its left side, where their ports are. The dummies' gates meet
    the ring's met1 below the row.
    """
    cell = Cell(layout, name, PORTS)
    c = cell.cell
    for port, direction in (("VDD", "power"), ("VSS", "ground")):
        cell.direction(port, direction)
    width, height = ring_size()
    ring = nr.nwell_ring(layout, width, height)
    cell.place(ring, 0, 0, {"VDD": "VDD"})

    # diffusion, strips and gates
    x0, y0 = origin()
    draw.mos(c, "p", x0, y0, FINGER_W, LENGTH, fingers=len(GATES))

    # gate bars and contacts
    half_l = LENGTH / 2
    vin = [i for i, g in enumerate(GATES) if GATE_NETS[g] == "VIN"]
    draw.rect(c, "poly", gate_x(vin[0]) - half_l, y0 + BAR_LOW,
              gate_x(vin[-1]) + half_l, y0 + BAR_LOW + BAR_HEIGHT)
    for i in vin:
        draw.rect(c, "poly", gate_x(i) - half_l, y0 + FINGER_W, gate_x(i) + half_l, y0 + BAR_LOW)
    centre = strip_x(len(STRIPS) // 2)
    contact_y = snap(y0 + BAR_LOW + BAR_HEIGHT / 2)
    draw.poly_contact(c, centre, contact_y, wide="x")
    draw.li_to_met1(c, centre, contact_y, wide="y")
    draw.via_stack(c, centre, contact_y)
    draw.rect(c, "met2", -OVERHANG, contact_y - BUS_WIDTH / 2, centre, contact_y + BUS_WIDTH / 2)
    draw.pin(c, "met2", "VIN", -OVERHANG, contact_y - BUS_WIDTH / 2, 0, contact_y + BUS_WIDTH / 2)

    for device, net in (("P3", "VSS"), ("P4", "VREF")):
        gates = [i for i, g in enumerate(GATES) if g == device]
        draw.rect(c, "poly", gate_x(gates[0]) - half_l, y0 + BOTTOM_BAR - BAR_HEIGHT,
                  gate_x(gates[-1]) + half_l, y0 + BOTTOM_BAR)
        for i in gates:
            draw.rect(c, "poly", gate_x(i) - half_l, y0 + BOTTOM_BAR, gate_x(i) + half_l, y0)
        x = strip_x(gates[0] + 1)
        y = snap(y0 + BOTTOM_BAR - BAR_HEIGHT / 2)
        draw.poly_contact(c, x, y, wide="x")
        draw.stub(c, x, y, bus_y(net))

    ring_met1 = snap(nr.BAND)
    for i, g in enumerate(GATES):
        if GATE_NETS[g] != "VDD":
            continue
        y = snap(y0 + DUMMY_CONTACT)
        draw.rect(c, "poly", gate_x(i) - half_l, y, gate_x(i) + half_l, y0)
        draw.poly_contact(c, gate_x(i), y, wide="x")
        draw.li_to_met1(c, gate_x(i), y, wide="y")
        half = snap(R["mcon_size"] / 2 + R["met1_mcon_enclosure"])
        draw.rect(c, "met1", gate_x(i) - half, ring_met1 - 0.05, gate_x(i) + half, y)

    # source and drain stubs
    strip_y = snap(y0 + FINGER_W / 2)
    for i, net in enumerate(STRIPS):
        draw.stub(c, strip_x(i), strip_y, bus_y(net))

    # drains' buses and their exits through the top of the ring
    for net, (first, last) in SPANS.items():
        y = bus_y(net)
        draw.rect(c, "met2", strip_x(first) - 0.16, y - BUS_WIDTH / 2, strip_x(last) + 0.16, y + BUS_WIDTH / 2)
        x = strip_x(EXITS[net])
        draw.rect(c, "met2", x - BUS_WIDTH / 2, y, x + BUS_WIDTH / 2, exit_top())
        draw.pin(c, "met2", net, x - BUS_WIDTH / 2, exit_top() - 0.3, x + BUS_WIDTH / 2, exit_top())

    # the other buses from their last stub across one side of the ring
    stubs = {net: [strip_x(i) for i, strip in enumerate(STRIPS) if strip == net] for net in BOTTOM_BUSES}
    stubs["VSS"] = [strip_x(GATES.index("P3") + 1)]
    stubs["VREF"] = [strip_x(GATES.index("P4") + 1)]
    for net, side in BOTTOM_SIDES.items():
        y = bus_y(net)
        if side == "left":
            x0_, x1_ = -OVERHANG, max(stubs[net]) + 0.16
            edge = (-OVERHANG, 0)
        else:
            x0_, x1_ = min(stubs[net]) - 0.16, width + OVERHANG
            edge = (width, width + OVERHANG)
        draw.rect(c, "met2", x0_, y - BUS_WIDTH / 2, x1_, y + BUS_WIDTH / 2)
        draw.pin(c, "met2", net, edge[0], y - BUS_WIDTH / 2, edge[1], y + BUS_WIDTH / 2)
    draw.pin(c, "met1", "VDD", 0, 0, width, nr.BAND)

    for name_, drain, gate, source, w, values in devices():
        cell.device("p", drain, gate, source, "VDD", w, LENGTH, values)
    return cell


def pair(layout):
    return shared(layout, "matched_pair", lambda: matched_pair(layout))


def build(layout):
    return matched_pair(layout)
