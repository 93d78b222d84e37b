# ------------------------------------------------------------------------------
# test_bitline.py    hand count of the bitline capacitance
# ------------------------------------------------------------------------------

import pytest

from kimlo import bitline as b
from kimlo.cells import rom_cell as rc


def test_all_zero_parts():
    parts = b.hand_count([0] * 32)
    factor = b.junction_factor((0.05, 0.15), b.PB, b.MJ)
    assert parts["junction_area"] == pytest.approx(16 * 0.42e-6 * rc.DRAIN * 1e-6 * b.CJ * factor)
    assert parts["overlap"] == pytest.approx(32 * b.CGDO * (0.42e-6 - 2 * b.WINT))
    assert 10e-15 < parts["total"] < 17e-15


def test_data_does_not_change_the_count():
    zeros = b.hand_count([0] * 32)["total"]
    assert b.hand_count([1] * 32)["total"] == pytest.approx(zeros)
    assert b.hand_count([0, 1] * 16)["total"] == pytest.approx(zeros)


def test_junction_factor_small_band_is_the_small_signal_value():
    assert b.junction_factor((0.099, 0.101), b.PB, b.MJ) == pytest.approx((1 + 0.1 / b.PB) ** -b.MJ, rel=1e-6)


def test_junction_factor_of_a_linear_capacitor_is_one():
    assert b.junction_factor((0.2, 1.8), 0.7, 1e-12) == pytest.approx(1.0)


def test_wide_band_is_smaller():
    share = b.hand_count([0] * 32, band=(0.05, 0.15))
    dummy = b.hand_count([0] * 32, band=(0.2, 1.8))
    assert dummy["total"] < share["total"]
    assert dummy["overlap"] == share["overlap"] and dummy["wire"] == share["wire"]


@pytest.mark.parametrize("bits", [[], [0] * 31, [0, 2] * 16, "01" * 16])
def test_bad_bits(bits):
    with pytest.raises(ValueError):
        b.hand_count(bits)


@pytest.mark.parametrize("band", [(0.15, 0.05), (0.1, 0.1), (-0.01, 0.15), (0.05, 1.99),
                                  (0.05,), 0.1, ("0.05", 0.15), (None, 0.15), (True, 0.15),
                                  (float("nan"), 0.15)])
def test_bad_band(band):
    with pytest.raises(ValueError):
        b.hand_count([0] * 32, band=band)


def test_bad_neighbours():
    with pytest.raises(ValueError):
        b.hand_count([0] * 32, neighbours=3)
