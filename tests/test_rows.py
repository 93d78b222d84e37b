# ------------------------------------------------------------------------------
# test_rows.py    precharge, mux and share rows and the read slice
# ------------------------------------------------------------------------------

import re

import pytest

from kimlo.cell import new_layout
from kimlo.cells import column_chain as cc
from kimlo.cells import column_mux as mux
from kimlo.cells import precharge_row as pre
from kimlo.cells import read_slice as rs
from kimlo.cells import share_row as sh
from kimlo.cells import rom_array as ra
from kimlo.contents import GROUP
from kimlo.tech import LABELS

DEVICE = re.compile(r"^XM\d+ (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)")


def devices(cell):
    """(drain, gate, source, body, model, w, l) of each device of a cell."""
    found = []
    for line in cell.lines:
        match = DEVICE.match(line)
        if match:
            d, g, s, b, model, w, l = match.groups()
            found.append((d, g, s, b, model.split("__")[-1], float(w), float(l)))
    return found


def labels(cell, layer="met1"):
    index = cell.layout.layer(*LABELS[layer])
    return {shape.text_string for shape in cell.cell.shapes(index).each() if shape.is_text()}


# ==============================================================================
# Chain geometry
# ==============================================================================

def test_gap_far_only_where_a_neighbour_ends():
    chain = cc.Chain(["A", "B"], {1.0: (0, ["N0", "N1"]), 2.0: (1, ["M1", "M2"])})
    assert chain.below == [cc.NEAR, cc.FAR]
    assert chain.above == [cc.FAR, cc.NEAR]


def test_gap_far_clears_the_diffusion_by_the_poly_space():
    assert cc.FAR - cc.END == pytest.approx(0.075)


@pytest.mark.parametrize("spans", [{1.0: (0, ["N0"])}, {1.0: (1, ["N1", "N2", "N3"])},
                                   {1.0: (-1, ["N0", "N1"])}])
def test_chain_refuses_bad_spans(spans):
    with pytest.raises(ValueError):
        cc.Chain(["A", "B"], spans)


def test_shared_contact_is_split():
    chain = cc.Chain(["A", "B"], {1.0: (0, ["N0", "N1", "N2"])})
    first, second = chain.junctions(1.0, 0), chain.junctions(1.0, 1)
    assert first["as"] == pytest.approx(second["ad"])
    middle = chain.lines[1][0] - chain.lines[0][1]
    assert first["as"] == pytest.approx(cc.WIDTH * middle / 2)


def test_columns_match_the_array():
    assert cc.column_x(0, 0) == pytest.approx(ra.column_x(0, GROUP) + 0.36)
    assert cc.column_x(3, 2) == pytest.approx(ra.column_x(14, GROUP) + 0.36)
    assert cc.dummy_x(8) == pytest.approx(ra.column_x(31, GROUP) + 0.72 + ra.DUMMY_GAP + 0.36)


# ==============================================================================
# Rows of the macro
# ==============================================================================

@pytest.fixture(scope="module")
def rows():
    layout = new_layout()
    return {"precharge": pre.precharge_row(layout), "mux": mux.column_mux(layout),
            "share": sh.share_row(layout), "tg": mux.column_mux_tg(layout)}


def test_every_bitline_has_its_pulldown(rows):
    found = devices(rows["precharge"])
    pulldowns = [d for d in found if d[4] == "nfet_01v8"]
    assert len(pulldowns) == 32
    for j in range(32):
        (device,) = [d for d in pulldowns if f"BL{j}" in (d[0], d[2])]
        assert device[1] == f"PD{j % GROUP}"
        assert "VSS" in (device[0], device[2])


def test_precharge_device(rows):
    (device,) = [d for d in devices(rows["precharge"]) if d[4] == "pfet_01v8"]
    assert device[:4] == ("BLD", "PCHB", "VDDCS", "VDDCS")
    assert device[6] >= 0.25


def test_every_bitline_has_its_pass_gate(rows):
    found = devices(rows["mux"])
    assert len(found) == 32
    for j in range(32):
        (device,) = [d for d in found if f"BL{j}" in (d[0], d[2])]
        assert device[1] == f"Y{j % GROUP}"
        assert f"VIN{j // GROUP}" in (device[0], device[2])


def test_transmission_gates(rows):
    found = devices(rows["tg"])
    for j in range(32):
        pair = [d for d in found if f"BL{j}" in (d[0], d[2])]
        assert sorted((d[4], d[1]) for d in pair) == [("nfet_01v8", f"Y{j % GROUP}"),
                                                      ("pfet_01v8", f"YB{j % GROUP}")]
        assert all(f"OUT{j // GROUP}" in (d[0], d[2]) for d in pair)
    assert all(d[6] >= 0.25 for d in found if d[4] == "pfet_01v8")


def test_share_switch_and_half_width_dummies(rows):
    found = devices(rows["share"])
    for g in range(8):
        vin = f"VIN{g}"
        switch = [d for d in found if d[1] == "CS" and {d[0], d[2]} == {vin, "VREF"}]
        near = [d for d in found if d[1] == "CSB" and d[0] == d[2] == vin]
        reset = [d for d in found if d[1] == "PCH" and {d[0], d[2]} == {vin, "VSS"}]
        width = sum(d[5] for d in switch)
        assert width == pytest.approx(0.84)
        assert [d[5] for d in near] == [pytest.approx(width / 2)]
        assert len(reset) == 1
    far = [d for d in found if d[1] == "CSB" and d[0] == d[2] == "VREF"]
    assert [d[5] for d in far] == [pytest.approx(0.42)] * 8


def test_gate_lines_labelled(rows):
    assert {f"PD{j}" for j in range(GROUP)} <= labels(rows["precharge"])
    assert {f"Y{j}" for j in range(GROUP)} <= labels(rows["mux"])
    assert {"CS", "CSB", "PCH"} <= labels(rows["share"])
    assert {f"YB{j}" for j in range(GROUP)} <= labels(rows["tg"])


# ==============================================================================
# Read slice
# ==============================================================================

@pytest.fixture(scope="module")
def slice_():
    return rs.read_slice(new_layout())


def test_amplifier_is_the_first_instance(slice_):
    first = next(line for line in slice_.lines if line.startswith("X"))
    assert first.startswith("X1 ") and first.endswith(" sense_amp")


def test_slice_ports_labelled(slice_):
    found = labels(slice_) | labels(slice_, "met2")
    assert set(rs.PORTS) <= found


def test_slice_replicas_on_vref(slice_):
    replicas = [d for d in devices(slice_) if d[1] == "VREF"]
    assert len(replicas) == rs.REPLICAS
    assert all(d[:4] == ("XR", "VREF", "TR", "VDD") for d in replicas)


def test_pins_found_on_child():
    layout = new_layout()
    row = pre.precharge_row(layout, 1, "one_group")
    found = row.pins()
    assert found["PCHB"][0] == "met1"
    assert set(pre.GATES) <= set(found)
