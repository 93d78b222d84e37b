# ------------------------------------------------------------------------------
# column_chain.py    stacked column devices under horizontal gate lines
# ------------------------------------------------------------------------------

from kimlo import draw
from kimlo.cells import array_strap as st
from kimlo.cells import rom_array as ra
from kimlo.cells import rom_cell as rc
from kimlo.contents import GROUP
from kimlo.tech import MIN_L, MIN_W, RULES, snap

R = RULES

# ==============================================================================
# Pitch (um)
# ==============================================================================

GROUP_PITCH = snap(st.WIDTH + GROUP * rc.COLUMN)

# One device per column, as wide as the array's cell, with its licons in a
# single column, so that the rows match the array's pitch.
WIDTH = MIN_W
LICON = R["licon_size"]
END = R["licon_diff_enclosure"]

# Licon to gate inside a device, and to a gate line that passes a
# neighbouring column whose diffusion ends at that contact: the diffusion
# end (0.04 past the licon) then keeps the poly-to-diffusion space (0.075).
NEAR = R["licon_gate_space"]
FAR = snap(END + R["poly_diff_space"])

# Room kept between the diffusion and the edge of the row, so that rows and
# the array abut with the diffusion spacing between them.
MARGIN = snap(R["difftap_space"] / 2)

# p-tap run along the bottom of the row, which ties the bodies to VSS; its
# implant keeps clear of the n implant on both sides.
TAP_LOW = MARGIN
TAP_H = 0.29
BASE = snap(TAP_LOW + TAP_H + R["difftap_space"])

# Gate contacts left of the group, staggered by row as the word lines' are.
CONTACT_X = (-0.34, -0.88)

# li pad of a contact that joins nothing beside it in its row
PAD_HALF = 0.18

# met1 along a strip past the centre of the mcon where it ends
REACH = snap(R["mcon_size"] / 2 + R["met1_mcon_enclosure2"])


def column_x(group, j):
    """Centre of bitline j of a group, as in the array with straps."""
    return snap(group * GROUP_PITCH + st.WIDTH + j * rc.COLUMN + rc.COLUMN / 2)


def strap_x(group):
    """Centre of the strap column before a group, which carries VSS."""
    return snap(group * GROUP_PITCH + st.WIDTH / 2)


def line_end(groups, last_column=GROUP - 1):
    """x where the gate lines end, an end cap past the last column named."""
    return snap(column_x(groups - 1, last_column) + WIDTH / 2 + R["poly_endcap"])


def dummy_x(groups):
    """Centre of the dummy bitline right of the last group."""
    return snap(groups * GROUP_PITCH + ra.DUMMY_GAP + rc.COLUMN / 2)


# ==============================================================================
# Chain
# ==============================================================================

class Chain:
    """Contact rows and gate rows stacked from y0 in a row cell.

    gates holds the net of each gate line, bottom up, length one gate
    length for all or a list with one for each line, and devices maps a
    column's x centre to (first, nets): the column's diffusion runs from
    contact row first over len(nets) contact rows, with nets naming each of
    them, and every gate line between two of its contacts is a device. A
    gate line passing a column whose diffusion ends next to it keeps the
    poly-to-diffusion space, which sets each gap from the devices alone.
    """

    def __init__(self, gates, devices, length=MIN_L, y0=0.0):
        self.gates = list(gates)
        self.y0 = y0
        self.devices = dict(devices)
        self.lengths = list(length) if isinstance(length, (list, tuple)) else [length] * len(self.gates)
        if len(self.lengths) != len(self.gates):
            raise ValueError(f"{len(self.lengths)} gate lengths for {len(self.gates)} gate lines")
        rows = len(self.gates) + 1
        for x, (first, nets) in self.devices.items():
            if first < 0 or first + len(nets) > rows or len(nets) < 2:
                raise ValueError(f"column at {x}: contacts {first}..{first + len(nets) - 1} "
                                 f"outside 0..{rows - 1} or fewer than two")

        def spans(x):
            first, nets = self.devices[x]
            return first, first + len(nets) - 1

        # gaps below and above each gate line
        self.below, self.above = [], []
        for g in range(len(self.gates)):
            ends_below = any(last == g for _, last in map(spans, self.devices))
            ends_above = any(first == g + 1 for first, _ in map(spans, self.devices))
            self.below.append(FAR if ends_below else NEAR)
            self.above.append(FAR if ends_above else NEAR)

        # centres of the contact rows and spans of the gate lines
        y = snap(y0 + BASE + END + LICON / 2)
        self.contacts, self.lines = [y], []
        for g in range(len(self.gates)):
            low = snap(y + LICON / 2 + self.below[g])
            high = snap(low + self.lengths[g])
            self.lines.append((low, high))
            y = snap(high + self.above[g] + LICON / 2)
            self.contacts.append(y)
        self.height = snap(y + LICON / 2 + END + MARGIN - y0)

    def diffusion(self, x):
        first, nets = self.devices[x]
        return (snap(self.contacts[first] - LICON / 2 - END),
                snap(self.contacts[first + len(nets) - 1] + LICON / 2 + END))

    def junctions(self, x, g):
        """ad, as, pd and ps of the device under gate g in column x.

        A contact between two gates of the column is split between them,
        area and whole perimeter alike, as Magic splits a shared drain.
        """
        first, nets = self.devices[x]
        last = first + len(nets) - 1
        values = {}
        for key, row in (("d", g), ("s", g + 1)):
            low = self.lines[row - 1][1] if row > first else self.contacts[row] - LICON / 2 - END
            high = self.lines[row][0] if row < last else self.contacts[row] + LICON / 2 + END
            share = 0.5 if first < row < last else 1.0
            length = high - low
            values["a" + key] = round(WIDTH * length * share, 6)
            values["p" + key] = round(2 * (length + WIDTH) * share, 6)
        return values

    # ==========================================================================
    # Drawing
    # ==========================================================================

    def draw(self, cell, kind, x_left, x_right, body, taps, tap_left=None):
        """Diffusion, licons, implant, tap run and gate lines, and each device
        in the netlist.

        The gate lines run from the contact left of x_left to x_right, and
        the tap run from tap_left (x_left unless given) to the last column's
        left edge, which keeps its implant off the precharge device's beside
        the row, with an mcon at each x in taps. NMOS sit on a p-tap run and
        PMOS on an n-tap run inside their well. Returns the x of each gate
        line's contact.
        """
        c = cell.cell
        half = WIDTH / 2
        for x in self.devices:
            y0, y1 = self.diffusion(x)
            draw.rect(c, "diff", x - half, y0, x + half, y1)
            first, nets = self.devices[x]
            for row in range(first, first + len(nets)):
                draw.square(c, "licon", x, self.contacts[row], LICON)
            for g in range(first, first + len(nets) - 1):
                cell.device(kind, nets[g - first], self.gates[g], nets[g - first + 1], body,
                            WIDTH, self.lengths[g], self.junctions(x, g))

        grow = R["implant_enclosure"]
        bottom = min(self.diffusion(x)[0] for x in self.devices)
        top = max(self.diffusion(x)[1] for x in self.devices)
        low_x = min(self.devices) - half - grow
        high_x = max(self.devices) + half + grow
        implant = "nsdm" if kind == "n" else "psdm"
        draw.rect(c, implant, low_x, bottom - grow, high_x, top + grow)
        if kind == "p":
            draw.nwell(c, min(self.devices) - half, bottom, max(self.devices) + half, top,
                       R["nwell_pdiff_enclosure"])

        tap_right = snap(max(self.devices) - half)
        tap_kind = "p" if kind == "n" else "n"
        tap_low = snap(self.y0 + TAP_LOW)
        draw.tap_strip(c, tap_kind, x_left if tap_left is None else tap_left, tap_low,
                       tap_right, snap(tap_low + TAP_H))
        for x in taps:
            draw.square(c, "mcon", x, self.tap_y(), R["mcon_size"])

        places = []
        npc = LICON / 2 + R["npc_licon_enclosure"]
        for g, (low, high) in enumerate(self.lines):
            xc = snap(x_left + CONTACT_X[g % 2])
            yc = snap((low + high) / 2)
            draw.rect(c, "poly", xc, low, x_right, high)
            draw.poly_contact(c, xc, yc, wide="x")
            places.append(xc)
        draw.rect(c, "npc", x_left + min(CONTACT_X) - npc, self.contacts[0],
                  x_left + max(CONTACT_X) + npc, self.contacts[-1])
        return places

    def draw_nmos(self, cell, groups, last_column=GROUP - 1, pads=True):
        """The chain as NMOS across the groups, tapped at every strap, its
        gate lines ending past the last column named and, with pads, each in
        a labelled met1 pad. Returns the x of each gate line's contact."""
        places = self.draw(cell, "n", 0.0, line_end(groups, last_column), "VSS",
                           [strap_x(g) for g in range(groups)])
        if pads:
            self.gate_pads(cell, places)
        return places

    def tap_y(self):
        return snap(self.y0 + TAP_LOW + TAP_H / 2)

    def gate_pads(self, cell, places):
        """met1 pads on the gate contacts, each labelled as a pin of its net."""
        for g, xc in enumerate(places):
            low, high = self.lines[g]
            box = draw.li_to_met1(cell.cell, xc, snap((low + high) / 2), wide="x")
            draw.pin(cell.cell, "met1", self.gates[g], box.left, box.bottom, box.right, box.top)

    def li_run(self, cell, row, x0, x1):
        """li along a contact row from the contact at x0 to the one at x1."""
        y = self.contacts[row]
        half = R["li_width"] / 2
        draw.rect(cell.cell, "li", min(x0, x1) - PAD_HALF, y - half, max(x0, x1) + PAD_HALF, y + half)

    def mcon(self, cell, x, row):
        draw.square(cell.cell, "mcon", x, self.contacts[row], R["mcon_size"])


def bitline(cell, x, y0, y1):
    """A bitline's met1 strip, as wide as the array's."""
    draw.rect(cell.cell, "met1", x - rc.BL_WIDTH / 2, y0, x + rc.BL_WIDTH / 2, y1)


def bitline_contacts(cell, g, chains, pattern, top=None):
    """Every bitline of group g on its contact in each chain.

    pattern maps a column to its (first, nets) in the chains. The met1
    strip runs from the row's bottom to top, or else ends on the last
    chain's contact.
    """
    for j in range(GROUP):
        x = column_x(g, j)
        first, nets = pattern[j]
        row = first + nets.index(f"BL{j}")
        for part in chains:
            part.li_run(cell, row, x, x)
            part.mcon(cell, x, row)
        bitline(cell, x, 0, snap(chains[-1].contacts[row] + REACH) if top is None else top)


def bottom_pins(cell, groups, dummy):
    """Pins of every bitline, the dummy's if asked, and VSS at the row's bottom."""
    for g in range(groups):
        for j in range(GROUP):
            x = column_x(g, j)
            draw.pin(cell.cell, "met1", f"BL{g * GROUP + j}", x - 0.13, 0, x + 0.13, 0.3)
    if dummy:
        x = dummy_x(groups)
        draw.pin(cell.cell, "met1", "BLD", x - 0.13, 0, x + 0.13, 0.3)
    x = strap_x(0)
    draw.pin(cell.cell, "met1", "VSS", x - 0.1, 0, x + 0.1, 0.3)


def vss_strip(cell, group, y0, y1):
    """The strap column's met1 VSS strip, as the array strap draws it."""
    x = strap_x(group)
    draw.rect(cell.cell, "met1", x - st.MET1_HALF, y0, x + st.MET1_HALF, y1)
