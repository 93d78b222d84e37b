# ------------------------------------------------------------------------------
# bitline.py    hand count of a ROM bitline's capacitance
# ------------------------------------------------------------------------------

from kimlo.cells import rom_cell as rc
from kimlo.tech import MIN_L, RULES

# ==============================================================================
# Unit values (tt, from the kit's nfet_01v8 model card and its stack)
# ==============================================================================

CJ     = 1.34e-3       # F/m2   n+ to p-well junction, area
MJ     = 0.44
PB     = 0.729         # V
CJSW   = 3.67e-11      # F/m    field-edge sidewall, bias-independent (mjsws 0.0009)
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


def _check_band(band):
    try:
        low, high = band
    except (TypeError, ValueError):
        raise ValueError(f"band must be a pair of volts (low, high), got {band!r}") from None
    for value in (low, high):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= 1.98:
            raise ValueError(f"band ends must be numbers of volts from 0 to 1.98, got {band!r}")
    if not high > low:
        raise ValueError(f"band must rise from low to high, got {band!r}")
    return float(low), float(high)


def junction_factor(band, built_in, grading):
    """Large-signal capacitance over a reverse-bias band, per unit of zero-bias value.

    The charge difference across the band over its width, for a junction of
    C(V) = C0·(1 + V/built_in)^-grading.
    """
    low, high = _check_band(band)

    def charge(volts):
        return built_in / (1 - grading) * ((1 + volts / built_in) ** (1 - grading) - 1)

    return (charge(high) - charge(low)) / (high - low)


# ==============================================================================
# Hand count
# ==============================================================================

def hand_count(bits, band=(0.05, 0.15), neighbours=2, space=None):
    """Capacitance of one bitline in farads, split into its parts.

    bits are the cells on the line from row 0 up. Every bit is a transistor
    whose drain sits on the line, so the data only has to be valid; a stored
    1 differs in its source, which the line does not see. Each part is the
    large-signal value over the band of line voltages, with the gates, the
    sources and the neighbouring bitlines at VSS.
    """
    bits = _check_bits(bits)
    band = _check_band(band)
    if isinstance(neighbours, bool) or neighbours not in (0, 1, 2):
        raise ValueError(f"neighbours must be 0, 1 or 2, got {neighbours!r}")
    pairs = len(bits) // 2
    width = rc.WIDTH_W * UM
    drain = rc.DRAIN * UM
    width_effective = width - 2 * WINT

    parts = {
        "junction_area":     CJ * width * drain * pairs * junction_factor(band, PB, MJ),
        "junction_sidewall": CJSW * 2 * drain * pairs,
        "gate_edge":         CJSWG * width * len(bits) * junction_factor(band, PBSWG, MJSWG),
        "overlap":           CGDO * width_effective * len(bits),
    }

    length = pairs * rc.HEIGHT
    line = rc.BL_WIDTH
    space = rc.COLUMN - line if space is None else space
    wire = MET1_AREA * line * length + 2 * MET1_FRINGE * length
    wire += neighbours * MET1_SIDEWALL * length / (space + MET1_OFFSET)
    wire += MET1_OVER_LI * line * RULES["li_width"] * len(bits)
    wire += MET1_OVER_POLY * line * MIN_L * len(bits)
    wire += LI_AREA * rc.DRAIN_PAD[0] * rc.DRAIN_PAD[1] * pairs
    parts["wire"] = wire
    parts["total"] = sum(parts.values())
    return parts
