# ------------------------------------------------------------------------------
# bitline.py    hand count of a ROM bitline's capacitance
# ------------------------------------------------------------------------------

from kimlo.cells import rom_cell as rc

# ==============================================================================
# Unit values (tt, from the kit's nfet_01v8 and diode models and its stack)
# ==============================================================================

CJ     = 1.35e-3       # F/m2   n+ to p-well junction, area
MJ     = 0.44
PB     = 0.729         # V
CJSW   = 3.67e-11      # F/m    field-edge sidewall
CJSWG  = 2.38e-10      # F/m    gate-edge sidewall
MJSWG  = 0.80
PBSWG  = 0.956         # V
CGDO   = 2.449e-10     # F/m    gate-drain overlap
WINT   = 2.19e-8       # m      width reduction per side

MET1_AREA      = 25.78e-18   # F/um2  met1 to substrate
MET1_FRINGE    = 40.57e-18   # F/um   met1 edge to substrate
MET1_SIDEWALL  = 44e-18      # F/um   met1 to met1, scaled by 1/(space + offset)
MET1_OFFSET    = 0.25        # um
MET1_OVER_LI   = 114.2e-18   # F/um2
MET1_OVER_POLY = 44.81e-18   # F/um2
LI_AREA        = 36.99e-18   # F/um2

UM = 1e-6


def _check_bits(bits):
    bits = list(bits)
    if not bits or len(bits) % 2 or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"a bitline needs an even, non-zero count of 0/1 bits, got {bits!r}")
    return bits


def _check_bias(bias):
    if isinstance(bias, bool) or not isinstance(bias, (int, float)) or not 0 <= bias < 1.8:
        raise ValueError(f"bias must be a number of volts from 0 to 1.8, got {bias!r}")
    return float(bias)


# ==============================================================================
# Hand count
# ==============================================================================

def hand_count(bits, bias=0.1, neighbours=2, space=None):
    """Capacitance of one bitline in farads, split into its parts.

    bits are the cells on the line from row 0 up, a 0 being a transistor.
    The junctions are taken at the reverse bias given, the gates at VSS, and
    the neighbouring bitlines at VSS.
    """
    bits = _check_bits(bits)
    bias = _check_bias(bias)
    if isinstance(neighbours, bool) or neighbours not in (0, 1, 2):
        raise ValueError(f"neighbours must be 0, 1 or 2, got {neighbours!r}")
    width = rc.WIDTH_W * UM
    contact = (rc.REGION - 2 * 0.075) * UM
    region = rc.REGION * UM

    area = perimeter = 0.0
    transistors = bits.count(0)
    for p in range(len(bits) // 2):
        pair = bits[2 * p:2 * p + 2]
        present = 2 - sum(pair)
        if present == 0:
            area += width * contact
            perimeter += 2 * (width + contact)
        elif present == 1:
            length = (region + contact) / 2
            area += width * length
            perimeter += 2 * length + width
        else:
            area += width * region
            perimeter += 2 * region

    area_factor = (1 + bias / PB) ** -MJ
    gate_factor = (1 + bias / PBSWG) ** -MJSWG
    width_effective = width - 2 * WINT
    parts = {
        "junction_area":     CJ * area * area_factor,
        "junction_sidewall": CJSW * perimeter,
        "gate_edge":         CJSWG * width * gate_factor * transistors,
        "overlap":           CGDO * width_effective * transistors,
    }

    length = len(bits) // 2 * rc.HEIGHT
    line = rc.BL_WIDTH
    space = rc.COLUMN - line if space is None else space
    crossings = len(bits) // 2 * 2
    wire = MET1_AREA * line * length + 2 * MET1_FRINGE * length
    wire += neighbours * MET1_SIDEWALL * length / (space + MET1_OFFSET)
    wire += MET1_OVER_LI * line * 0.17 * crossings / 2
    wire += MET1_OVER_POLY * line * 0.15 * len(bits)
    wire += LI_AREA * 0.36 * 0.17 * (len(bits) // 2)
    parts["wire"] = wire
    parts["total"] = sum(parts.values())
    return parts
