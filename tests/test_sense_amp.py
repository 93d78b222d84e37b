# ------------------------------------------------------------------------------
# test_sense_amp.py    matched pair and sense amplifier cells
# ------------------------------------------------------------------------------

from collections import Counter
from itertools import groupby

import klayout.db as kdb
import pytest

from kimlo import draw
from kimlo.cell import new_layout
from kimlo.cells import matched_pair as mp
from kimlo.cells import sense_amp as sa
from kimlo.tech import DEVICES

MODELS = {model: kind for kind, model in DEVICES.items()}


def devices(cell):
    """(kind, drain, gate, source, body, w, l, junctions) of each device in the cell's own netlist."""
    found = []
    for line in cell.subckt().splitlines()[1:-1]:
        fields = line.split()
        if len(fields) < 6 or fields[5] not in MODELS:
            continue
        _, drain, gate, source, body, model, *values = fields
        sizes = dict(value.split("=") for value in values)
        junctions = tuple(float(sizes[key]) for key in ("ad", "as", "pd", "ps"))
        found.append((MODELS[model], drain, gate, source, body,
                      float(sizes["w"]), float(sizes["l"]), junctions))
    return found


def instances(cell):
    """(child, nets) of each instance line in the cell's own netlist."""
    found = []
    for line in cell.subckt().splitlines()[1:-1]:
        fields = line.split()
        if not any("=" in field for field in fields):
            found.append((fields[-1], fields[1:-1]))
    return found


def region(cell, name, instance=None):
    """Shapes on a layer, of the cell alone or of one of its instances in the cell's frame."""
    index = draw.layer(cell.layout(), name)
    if instance is None:
        return kdb.Region(cell.shapes(index))
    return kdb.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.cplx_trans)


def only_instance(cell, prefix):
    found = [inst for inst in cell.each_inst() if inst.cell.name.startswith(prefix)]
    assert len(found) == 1, f"{len(found)} instances of {prefix} in {cell.name}"
    return found[0]


def ring_hole(cell, prefix):
    """Inside of a guard ring instance's tap loop, in the cell's frame."""
    tap = region(cell, "tap", only_instance(cell, prefix)).merged()
    hole = tap.holes()
    assert tap.count() == 1 and hole.count() == 1
    return hole


def texts(cell, name, purpose):
    layout = cell.layout()
    shapes = cell.shapes(draw.layer(layout, name, purpose))
    return [(shape.text_string, shape.dtext.x, shape.dtext.y) for shape in shapes.each() if shape.is_text()]


def covers(shapes, x, y, dbu):
    point = kdb.DBox(x - dbu, y - dbu, x + dbu, y + dbu).to_itype(dbu)
    return (kdb.Region(point) - shapes).is_empty()


@pytest.fixture(scope="module")
def pair():
    return mp.matched_pair(new_layout())


@pytest.fixture(scope="module")
def amp():
    return sa.sense_amp(new_layout())


# ==============================================================================
# Matched pair
# ==============================================================================

def channels(pair):
    """x centre of each gate over the diffusion, left to right, and the row's centre."""
    dbu = pair.layout.dbu
    diff = region(pair.cell, "diff").merged()
    assert diff.count() == 1
    gates = region(pair.cell, "poly").merged() & diff
    xs = sorted(round(polygon.bbox().center().x * dbu, 4) for polygon in gates.each())
    return xs, round(diff.bbox().center().x * dbu, 4)


def test_pair_netlist(pair):
    found = devices(pair)
    assert len(found) == 8
    inputs = Counter((d, g, s, b, w, l) for kind, d, g, s, b, w, l, _ in found if g != "VDD")
    assert inputs == {("ZERO", "VIN", "SA", "VDD", 1.0, 0.25): 2,
                      ("ONE", "VSS", "SB", "VDD", 1.0, 0.25): 1,
                      ("ONE", "VREF", "SB", "VDD", 1.0, 0.25): 1}
    assert all(kind == "p" for kind, *_ in found)
    assert sum(1 for device in found if device[2] == "VDD") == 4

    # input devices of at least 0.25 um2, for the offset
    assert all(w * l >= 0.25 - 1e-9 for _, _, g, _, _, w, l, _ in found if g != "VDD")

    named = {name: (drain, gate, source) for name, drain, gate, source, _, _ in mp.devices()}
    assert named["P1"] == named["P2"] == ("ZERO", "VIN", "SA")
    assert named["P3"] == ("ONE", "VSS", "SB")
    assert named["P4"] == ("ONE", "VREF", "SB")
    assert {name for name, (_, gate, _) in named.items() if gate == "VDD"} == {"D0", "D1", "X1", "X2"}


def test_pair_gate_order():
    nets = [mp.GATE_NETS[name] for name in mp.GATES]
    assert nets[0] == nets[-1] == "VDD"
    inputs = [name for name in mp.GATES if mp.GATE_NETS[name] != "VDD"]
    assert [name for name, _ in groupby(inputs)] == ["P1", "P3", "P4", "P2"]
    assert Counter(inputs) == {"P1": 2, "P2": 2, "P3": 2, "P4": 2}


def test_pair_gates_sit_between_their_strips():
    named = {name: (drain, source) for name, drain, _, source, _, _ in mp.devices()}
    for i, name in enumerate(mp.GATES):
        if mp.GATE_NETS[name] != "VDD":
            assert {mp.STRIPS[i], mp.STRIPS[i + 1]} == set(named[name]), f"gate {i} ({name})"


def test_pair_poly_joins_each_device(pair):
    xs, _ = channels(pair)
    assert len(xs) == len(mp.GATES)
    dbu = pair.layout.dbu
    diff = region(pair.cell, "diff").merged()
    groups = set()
    for polygon in region(pair.cell, "poly").merged().each():
        over = kdb.Region(polygon) & diff
        groups.add(frozenset(xs.index(round(p.bbox().center().x * dbu, 4)) for p in over.each()))
    groups.discard(frozenset())
    expected = {frozenset(i for i, name in enumerate(mp.GATES) if mp.GATE_NETS[name] == net)
                for net in ("VIN", "VSS", "VREF")}
    expected |= {frozenset([i]) for i, name in enumerate(mp.GATES) if mp.GATE_NETS[name] == "VDD"}
    assert groups == expected


def test_pair_common_centroid(pair):
    xs, centre = channels(pair)

    def place(name, mirrored=False):
        found = [xs[i] for i, gate in enumerate(mp.GATES) if gate == name]
        return sorted(round(2 * centre - x, 4) if mirrored else x for x in found)

    assert place("P1", mirrored=True) == pytest.approx(place("P2"))
    assert place("P3", mirrored=True) == pytest.approx(place("P4"))
    assert centre == pytest.approx(mp.strip_x(len(mp.STRIPS) // 2))


def test_pair_ports(pair):
    assert pair.ports == ["ZERO", "ONE", "SA", "SB", "VIN", "VREF", "VDD", "VSS"]
    assert pair.directions["VDD"] == "power" and pair.directions["VSS"] == "ground"
    labelled = set()
    for name in ("met1", "met2"):
        pins = kdb.Region(pair.cell.shapes(draw.layer(pair.layout, name, "pin")))
        for text, x, y in texts(pair.cell, name, "label"):
            assert covers(pins, x, y, pair.layout.dbu), f"{text} off its pin"
            labelled.add(text)
    assert labelled == set(pair.ports)


def test_pair_drain_exits_mirrored(pair):
    _, centre = channels(pair)
    pins = {text: (x, y) for text, x, y in texts(pair.cell, "met2", "label")}
    (zero_x, zero_y), (one_x, one_y) = pins["ZERO"], pins["ONE"]
    assert zero_y == pytest.approx(one_y)
    assert zero_x < one_x
    assert centre - zero_x == pytest.approx(one_x - centre)


def test_pair_ring_encloses_diffusion(pair):
    hole = ring_hole(pair.cell, "nwell_ring")
    diff = region(pair.cell, "diff")
    assert not diff.is_empty()
    assert (diff - hole).is_empty()


# ==============================================================================
# Sense amplifier
# ==============================================================================

def test_amp_ports(amp):
    assert amp.ports == ["VIN", "VREF", "SAEB", "DOUT", "DONE", "VDD", "VSS"]
    assert [amp.directions[port] for port in amp.ports] == [
        "input", "input", "input", "output", "output", "power", "ground"]


def test_every_pmos_long(amp):
    seen, pfets = set(), 0

    def visit(cell):
        nonlocal pfets
        if cell.name in seen:
            return
        seen.add(cell.name)
        for kind, *_, l, _ in devices(cell):
            if kind == "p":
                pfets += 1
                assert l >= 0.25 - 1e-9, f"pfet of l={l} in {cell.name}"
        for child in cell.children:
            visit(child)

    visit(amp)
    assert {"matched_pair", "logic_inv", "logic_nand2", "latch"} <= seen
    assert pfets >= 16


def test_balance_loads_replicate_p4(amp, pair):
    (p4,) = [device for device in devices(pair) if device[2] == "VREF"]
    loads = [device for device in devices(amp) if device[2] == "VIN"]
    assert len(loads) == sa.BALANCE_COUNT == 7
    for kind, drain, gate, source, body, w, l, _ in loads:
        assert (kind, drain, source, body) == ("p", "VDD", "VDD", "VDD")
        assert (w, l) == (p4[5], p4[6])


def test_pair_feeds_the_latch(amp):
    (nets,) = [nets for child, nets in instances(amp) if child == "matched_pair"]
    assert dict(zip(mp.PORTS, nets)) == {"ZERO": "XA", "ONE": "XB", "SA": "T", "SB": "T",
                                         "VIN": "VIN", "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"}


def test_tail(amp):
    tails = [device for device in devices(amp) if device[2] == "SAEB" and device[0] == "p"]
    assert [device[1:5] for device in tails] == [("T", "SAEB", "VDD", "VDD")]


def test_latch_cross_coupled(amp):
    found = {(kind, drain, gate, source): (w, l) for kind, drain, gate, source, _, w, l, _
             in devices(amp) if gate in ("ZERO", "ONE")}
    assert set(found) == {("p", "ZERO", "ONE", "XA"), ("p", "ONE", "ZERO", "XB"),
                          ("n", "ZERO", "ONE", "VSS"), ("n", "ONE", "ZERO", "VSS")}
    assert found[("p", "ZERO", "ONE", "XA")] == found[("p", "ONE", "ZERO", "XB")]
    assert found[("n", "ZERO", "ONE", "VSS")] == found[("n", "ONE", "ZERO", "VSS")]


def test_resets_hold_both_outputs(amp):
    # with both outputs low the cross-coupled NMOS are off, so each output
    # needs its own reset
    resets = sorted((drain, source, w, l) for kind, drain, gate, source, _, w, l, _
                    in devices(amp) if kind == "n" and gate == "SAEB")
    assert [r[:2] for r in resets] == [("ONE", "VSS"), ("ZERO", "VSS")]
    assert resets[0][2:] == resets[1][2:]


def test_outputs_same_fan_out(amp):
    gates = Counter(device[2] for device in devices(amp))
    assert gates["ZERO"] == gates["ONE"] == 2
    inputs = Counter(nets[0] for child, nets in instances(amp) if child == "logic_inv")
    assert inputs == {"ZERO": 1, "ONE": 1}


def test_probe_labels_not_ports(amp):
    layout, dbu = amp.layout, amp.layout.dbu
    labels = {text: (x, y) for text, x, y in texts(amp.cell, "met1", "label")}
    met1 = kdb.Region(amp.cell.begin_shapes_rec(draw.layer(layout, "met1"))).merged()
    pins = kdb.Region(amp.cell.shapes(draw.layer(layout, "met1", "pin")))
    for net in ("T", "XA", "XB", "ZERO", "ONE", "ZEROB", "ONEB"):
        assert net in labels
        assert net not in amp.ports
        x, y = labels[net]
        assert covers(met1, x, y, dbu), f"{net} label off met1"
        assert not covers(pins, x, y, dbu), f"{net} label on a pin"


def test_logic_inputs_mirrored(amp):
    inst = only_instance(amp.cell, "matched_pair")
    centre = inst.dcplx_trans.disp.x + mp.strip_x(len(mp.STRIPS) // 2)
    pads = sa.logic_pads(sa.zero_strip(), 0)
    (zero, _), = pads["ZERO"]
    (one, _), = pads["ONE"]
    assert centre - zero == pytest.approx(one - centre)
    assert zero < centre
    inverters = sorted((i.dcplx_trans.disp.x, i.dcplx_trans.is_mirror())
                       for i in amp.cell.each_inst() if i.cell.name == "logic_inv")
    # the right inverter is flipped, so its origin is its right edge
    (left, left_flipped), (right, right_flipped) = inverters
    assert (left_flipped, right_flipped) == (False, True)
    assert centre - left == pytest.approx(right - centre)


def test_latch_over_its_inputs(amp):
    pads = sa.logic_pads(sa.zero_strip(), 0)
    for net in ("ZEROB", "ONEB"):
        xs = sorted(round(x, 4) for x, _ in pads[net])
        ys = [y for _, y in pads[net]]
        assert len(xs) == 3 and max(ys) > min(ys)
        (x_up, _), = [pad for pad in pads[net] if pad[1] == max(ys)]
        assert sum(1 for x, _ in pads[net] if abs(x - x_up) < 1e-6) == 2


def test_amp_ring_encloses_the_rest(amp):
    hole = ring_hole(amp.cell, "ptap_ring")
    for name in ("diff", "tap"):
        shapes = region(amp.cell, name)
        for inst in amp.cell.each_inst():
            if not inst.cell.name.startswith("ptap_ring"):
                shapes += region(amp.cell, name, inst)
        assert shapes.count() > 10
        assert (shapes - hole).is_empty(), f"{name} outside the ring"


# ==============================================================================
# Junction values
# ==============================================================================

# A strip is 2 x 0.055 + 0.17 = 0.28 long, so one strip of width w has area
# 0.28 w and perimeter 2 (0.28 + w), gate edges included; a shared strip
# counts as half.
@pytest.mark.parametrize("w, drain, source, expected", [
    (1.5, 1, 1.5,   {"ad": 0.42, "pd": 3.56, "as": 0.63, "ps": 5.34}),
    (0.5, 1, 2,     {"ad": 0.14, "pd": 1.56, "as": 0.28, "ps": 3.12}),
    (1.0, 0.5, 1,   {"ad": 0.14, "pd": 1.28, "as": 0.28, "ps": 2.56}),
    (1.0, 1, 1,     {"ad": 0.28, "pd": 2.56, "as": 0.28, "ps": 2.56}),
])
def test_values(w, drain, source, expected):
    assert draw.source_drain_length() == pytest.approx(0.28)
    assert sa.values(w, drain, source) == pytest.approx(expected)
