# ------------------------------------------------------------------------------
# analysis.py    hand analysis of the charge-sharing read
# ------------------------------------------------------------------------------

import math
import numbers

# ==============================================================================
# Window
# ==============================================================================

VCS_MIN = 0.15     # V
VCS_MAX = 0.30     # V
VDD_MIN = 1.62     # V
VDD_MAX = 1.98     # V

# slack for supplies computed as nominal times a factor, e.g. 1.8 * 1.1
VDD_SLACK = 1e-9   # V

# ==============================================================================
# Input checks
# ==============================================================================


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be greater than zero, got {value!r}")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return value


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{name} must be an integer, got {value!r}")
    if value < 1:
        raise ValueError(f"{name} must be at least 1, got {value!r}")
    return int(value)

# ==============================================================================
# Sharing voltage
# ==============================================================================


def ideal_v_cs(groups, dummies, vdd):
    """V_CS = K/(M+K)·VDD in volts, for M groups and K dummy bitlines."""
    groups = _count("groups", groups)
    dummies = _count("dummies", dummies)
    vdd = _positive("vdd", vdd)
    return dummies / (groups + dummies) * vdd


def balanced_v_cs(groups, dummies, vdd, c_bl, c_r, c_i, *, c_dummy=None):
    """V_CS in volts with the node capacitances, all in farads.

    c_bl is one selected bitline over its rise from VSS, c_dummy one dummy
    bitline over its fall from VDD (c_bl when not given), c_r the reference
    node apart from its dummy bitlines and c_i each sense node apart from its
    bitline. Equals ideal_v_cs when c_dummy = c_bl and c_r = dummies·c_i.
    """
    groups = _count("groups", groups)
    dummies = _count("dummies", dummies)
    vdd = _positive("vdd", vdd)
    c_bl = _positive("c_bl", c_bl)
    c_r = _not_negative("c_r", c_r)
    c_i = _not_negative("c_i", c_i)
    c_dummy = c_bl if c_dummy is None else _positive("c_dummy", c_dummy)

    reference = dummies * c_dummy + c_r
    total = groups * (c_bl + c_i) + reference
    return reference * vdd / total

# ==============================================================================
# Bitline energy and power
# ==============================================================================


def bitline_energy(c_bl, v_cs, vdd, groups=1):
    """E_BL = M·C_BL·V_CS·VDD in joules; farads and volts in."""
    groups = _count("groups", groups)
    c_bl = _positive("c_bl", c_bl)
    v_cs = _positive("v_cs", v_cs)
    vdd = _positive("vdd", vdd)
    return groups * c_bl * v_cs * vdd


def bitline_power(frequency, c_bl, v_cs, vdd, groups=1):
    """P_BL = f·M·C_BL·V_CS·VDD in watts; hertz, farads and volts in."""
    frequency = _positive("frequency", frequency)
    return frequency * bitline_energy(c_bl, v_cs, vdd, groups)


def energy_ratio(energy, groups, c_bl, v_cs, vdd):
    """Simulated VDDCS energy in joules over M·C_BL·V_CS·VDD."""
    energy = _positive("energy", energy)
    return energy / bitline_energy(c_bl, v_cs, vdd, groups)

# ==============================================================================
# Window checks
# ==============================================================================


def in_window(v_cs, vdd):
    """Whether V_CS in volts lies within 0.15..0.30 V at this supply.

    The window holds only for supplies in 1.62..1.98 V; others raise.
    """
    v_cs = _positive("v_cs", v_cs)
    vdd = _positive("vdd", vdd)
    if not VDD_MIN - VDD_SLACK <= vdd <= VDD_MAX + VDD_SLACK:
        raise ValueError(f"vdd {vdd!r} V is outside {VDD_MIN}..{VDD_MAX} V")
    return VCS_MIN <= v_cs <= VCS_MAX


def ratio_window():
    """The (low, high) V_CS/VDD that keeps V_CS in window at every supply."""
    return VCS_MIN / VDD_MIN, VCS_MAX / VDD_MAX


def ratio_in_window(groups, dummies):
    """Whether K/(M+K) lies within ratio_window()."""
    low, high = ratio_window()
    ratio = ideal_v_cs(groups, dummies, 1.0)
    return low <= ratio <= high
