# ------------------------------------------------------------------------------
# test_analysis.py    checks of the charge-sharing hand analysis
# ------------------------------------------------------------------------------

import math

import pytest

from kimlo.analysis import (
    balanced_v_cs,
    bitline_energy,
    bitline_power,
    energy_ratio,
    ideal_v_cs,
    in_window,
    ratio_in_window,
    ratio_window,
)

FF = 1e-15

BAD_NUMBERS = [None, "abc", "1.8", math.nan, math.inf, 0, 0.0, -1, -20 * FF, True]
BAD_COUNTS  = [None, "abc", "8", math.nan, 0, -1, 8.0, 2.5, True]

# ==============================================================================
# Sharing voltage
# ==============================================================================


def test_paper_case():
    # "A Low Power ROM Using a Single Charge Sharing Capacitor and
    # Hierarchical Bit Line", section II.1
    v_cs = ideal_v_cs(32, 4, 2.5)
    assert v_cs == pytest.approx(0.27777777)
    assert round(v_cs, 2) == 0.28


def test_design_case():
    assert ideal_v_cs(8, 1, 1.8) == pytest.approx(0.200)


@pytest.mark.parametrize("groups, dummies, vdd, c_bl, c_i", [
    (8,  1, 1.8, 20 * FF, 2 * FF),
    (32, 4, 2.5, 50 * FF, 3 * FF),
])
def test_balanced_matches_ideal(groups, dummies, vdd, c_bl, c_i):
    ideal = ideal_v_cs(groups, dummies, vdd)
    c_r = dummies * c_i
    assert balanced_v_cs(groups, dummies, vdd, c_bl, c_r, c_i) == pytest.approx(ideal)
    assert balanced_v_cs(groups, dummies, vdd, c_bl, 1.5 * c_r, c_i) > ideal
    assert balanced_v_cs(groups, dummies, vdd, c_bl, 0.5 * c_r, c_i) < ideal


def test_balanced_without_extras():
    assert balanced_v_cs(8, 1, 1.8, 20 * FF, 0, 0) == pytest.approx(0.200)

# ==============================================================================
# Dummy capacitance
# ==============================================================================


@pytest.mark.parametrize("groups, dummies, vdd, c_bl, c_r, c_i", [
    (8,  1, 1.8, 13.87 * FF, 22 * FF, 22 * FF),
    (32, 4, 2.5, 50 * FF,    3 * FF,  7 * FF),
])
def test_dummy_equal_to_bitline(groups, dummies, vdd, c_bl, c_r, c_i):
    common = balanced_v_cs(groups, dummies, vdd, c_bl, c_r, c_i)
    assert balanced_v_cs(groups, dummies, vdd, c_bl, c_r, c_i, c_dummy=c_bl) == common


@pytest.mark.parametrize("groups, dummies, vdd, c_bl, c_dummy, c_r, c_i, v_cs", [
    (8, 1, 1.8, 10 * FF, 12.5 * FF, 22 * FF, 22 * FF, 34.5 * 1.8 / 290.5),
    (4, 2, 1.0, 10 * FF, 20 * FF,   5 * FF,  2 * FF,  45 / 93),
    (4, 2, 1.0, 20 * FF, 10 * FF,   5 * FF,  2 * FF,  25 / 113),
])
def test_dummy_hand_case(groups, dummies, vdd, c_bl, c_dummy, c_r, c_i, v_cs):
    result = balanced_v_cs(groups, dummies, vdd, c_bl, c_r, c_i, c_dummy=c_dummy)
    assert result == pytest.approx(v_cs)


def test_smaller_dummy_lowers_v_cs():
    arguments = dict(groups=8, dummies=1, vdd=1.8, c_bl=14.48 * FF, c_r=22 * FF, c_i=22 * FF)
    common = balanced_v_cs(**arguments)
    assert balanced_v_cs(**arguments, c_dummy=12.52 * FF) < common
    assert balanced_v_cs(**arguments, c_dummy=16.0 * FF) > common
    assert 0 < balanced_v_cs(**arguments, c_dummy=1e-21) < common


@pytest.mark.parametrize("c_dummy", [0, 0.0, -1e-21, -20 * FF, "abc", "14e-15",
                                     math.nan, math.inf, True, False])
def test_bad_dummy(c_dummy):
    with pytest.raises((TypeError, ValueError)):
        balanced_v_cs(8, 1, 1.8, 20 * FF, 22 * FF, 22 * FF, c_dummy=c_dummy)

# ==============================================================================
# Window
# ==============================================================================


def test_window_edges():
    for vdd in (1.62, 1.8, 1.98):
        assert not in_window(0.1499, vdd)
        assert not in_window(0.3001, vdd)
        assert in_window(0.1501, vdd)
        assert in_window(0.2999, vdd)


def test_window_supply_range():
    assert in_window(0.2, 1.8 * 1.1)
    for vdd in (1.61, 1.99, 2.5):
        with pytest.raises(ValueError):
            in_window(0.2, vdd)


def test_ratio_window():
    low, high = ratio_window()
    assert low == pytest.approx(0.15 / 1.62)
    assert high == pytest.approx(0.30 / 1.98)
    assert (round(low, 3), round(high, 3)) == (0.093, 0.152)


def test_ratio_in_window():
    assert ratio_in_window(8, 1)
    assert not ratio_in_window(8, 2)

# ==============================================================================
# Energy and power
# ==============================================================================


def test_bitline_energy():
    assert bitline_energy(20 * FF, 0.2, 1.8, groups=8) == pytest.approx(57.6 * FF)
    assert bitline_energy(20 * FF, 0.2, 1.8) == pytest.approx(7.2 * FF)


def test_bitline_power():
    assert bitline_power(100e6, 20 * FF, 0.2, 1.8) == pytest.approx(0.72e-6)
    assert bitline_power(100e6, 20 * FF, 0.2, 1.8, groups=8) == pytest.approx(5.76e-6)


def test_energy_ratio():
    assert energy_ratio(63.36 * FF, 8, 20 * FF, 0.2, 1.8) == pytest.approx(1.1)

# ==============================================================================
# Bad input
# ==============================================================================

GOOD = {
    ideal_v_cs:      dict(groups=8, dummies=1, vdd=1.8),
    balanced_v_cs:   dict(groups=8, dummies=1, vdd=1.8, c_bl=20 * FF, c_r=2 * FF, c_i=2 * FF),
    bitline_energy:  dict(c_bl=20 * FF, v_cs=0.2, vdd=1.8, groups=8),
    bitline_power:   dict(frequency=100e6, c_bl=20 * FF, v_cs=0.2, vdd=1.8, groups=8),
    energy_ratio:    dict(energy=60 * FF, groups=8, c_bl=20 * FF, v_cs=0.2, vdd=1.8),
    in_window:       dict(v_cs=0.2, vdd=1.8),
    ratio_in_window: dict(groups=8, dummies=1),
}
COUNTS = {"groups", "dummies"}
MAY_BE_ZERO = {"c_r", "c_i"}


def test_good_arguments_pass():
    for function, arguments in GOOD.items():
        function(**arguments)


def test_missing_argument():
    for function, arguments in GOOD.items():
        for name in arguments:
            if name == "groups" and function in (bitline_energy, bitline_power):
                continue
            rest = {key: value for key, value in arguments.items() if key != name}
            with pytest.raises(TypeError):
                function(**rest)


def test_bad_argument():
    for function, arguments in GOOD.items():
        for name in arguments:
            bad = BAD_COUNTS if name in COUNTS else BAD_NUMBERS
            if name in MAY_BE_ZERO:
                bad = [value for value in bad if value != 0]
            for value in bad:
                with pytest.raises((TypeError, ValueError)):
                    function(**{**arguments, name: value})


def test_zero_extras_allowed_but_not_negative():
    for name in MAY_BE_ZERO:
        arguments = {**GOOD[balanced_v_cs], name: -1 * FF}
        with pytest.raises(ValueError):
            balanced_v_cs(**arguments)
