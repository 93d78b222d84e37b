# ------------------------------------------------------------------------------
# test_bitline.py    hand count of the bitline capacitance
# ------------------------------------------------------------------------------

import pytest

from kimlo import bitline as b


def test_all_zero_parts():
    parts = b.hand_count([0] * 32)
    factor = (1 + 0.1 / b.PB) ** -b.MJ
    assert parts["junction_area"] == pytest.approx(16 * 0.42e-6 * 0.40e-6 * b.CJ * factor)
    assert parts["overlap"] == pytest.approx(32 * b.CGDO * (0.42e-6 - 2 * b.WINT))
    assert 12e-15 < parts["total"] < 16e-15


def test_all_one_has_no_gate_parts():
    parts = b.hand_count([1] * 32)
    assert parts["gate_edge"] == 0 and parts["overlap"] == 0
    assert parts["junction_area"] == pytest.approx(16 * 0.42e-6 * 0.25e-6 * b.CJ * (1 + 0.1 / b.PB) ** -b.MJ)


def test_order_of_data():
    zeros = b.hand_count([0] * 32)["total"]
    ones = b.hand_count([1] * 32)["total"]
    mixed = b.hand_count([0, 1] * 16)["total"]
    assert ones < mixed < zeros
    assert b.hand_count([1, 0] * 16)["total"] == pytest.approx(mixed)


def test_reverse_bias_lowers_junctions():
    assert b.hand_count([0] * 32, bias=1.0)["total"] < b.hand_count([0] * 32, bias=0.0)["total"]


@pytest.mark.parametrize("bits", [[], [0] * 31, [0, 2] * 16, "01" * 16])
def test_bad_bits(bits):
    with pytest.raises(ValueError):
        b.hand_count(bits)


@pytest.mark.parametrize("bias", [-0.01, 1.8, "0.1", None, True, float("nan")])
def test_bad_bias(bias):
    with pytest.raises(ValueError):
        b.hand_count([0] * 32, bias=bias)


def test_bad_neighbours():
    with pytest.raises(ValueError):
        b.hand_count([0] * 32, neighbours=3)
