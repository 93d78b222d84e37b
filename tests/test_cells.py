# ------------------------------------------------------------------------------
# test_cells.py    drawing layer, cell netlists and the array tile
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from kimlo import draw
from kimlo.build import build
from kimlo.cell import Cell, new_layout
from kimlo.cells import rom_cell as rc
from kimlo.cells.rom_tile import rom_tile
from kimlo.contents import bit, read_hex
from kimlo.tech import LABELS, LAYERS, PINS

from conftest import ROOT


# ==============================================================================
# Drawing layer
# ==============================================================================

def test_span_fits_cuts():
    assert len(draw.span(0.42, 0.17, 0.17, 0.04)) == 1
    assert len(draw.span(1.0, 0.17, 0.17, 0.04)) == 3
    centres = draw.span(1.0, 0.17, 0.17, 0.04)
    assert centres[1] - centres[0] == pytest.approx(0.34)


def test_empty_rectangle_fails():
    cell = Cell(new_layout(), "empty", [])
    with pytest.raises(ValueError):
        draw.rect(cell.cell, "met1", 0, 0, 0, 1)


def test_mos_fingers():
    layout = new_layout()
    cell = Cell(layout, "pair", [])
    shape = draw.mos(cell.cell, "p", 0, 0, 1.0, 0.5, fingers=2)
    assert len(shape["strips"]) == 3
    assert len(shape["gates"]) == 2
    assert not cell.cell.shapes(draw.layer(layout, "nwell")).is_empty()
    with pytest.raises(ValueError):
        draw.mos(cell.cell, "nokit", 0, 0, 1.0, 0.5)


def test_narrow_pfet_well_is_wide_enough():
    layout = new_layout()
    cell = Cell(layout, "narrow", [])
    draw.mos(cell.cell, "p", 0, 0, 0.42, 0.25)
    well = next(cell.cell.shapes(draw.layer(layout, "nwell")).each()).dbox
    assert min(well.width(), well.height()) >= 0.84 - 1e-9


def test_contact_run_reaches_past_end_licons():
    layout = new_layout()
    cell = Cell(layout, "run", [])
    centres = draw.contact_run(cell.cell, 0, 0, 0.17, 0.42, 0.04)
    li = next(cell.cell.shapes(draw.layer(layout, "li")).each()).dbox
    assert li.bottom <= centres[0] - 0.165 + 1e-9
    assert li.top >= centres[-1] + 0.165 - 1e-9


def test_via_stack_pads():
    layout = new_layout()
    cell = Cell(layout, "via", [])
    draw.via_stack(cell.cell, 0, 0)
    for name in ("via", "met1", "met2"):
        assert not cell.cell.shapes(draw.layer(layout, name)).is_empty()


def test_direction_checked():
    cell = Cell(new_layout(), "ports", ["A"])
    with pytest.raises(KeyError):
        cell.direction("B", "input")
    with pytest.raises(ValueError):
        cell.direction("A", "sideways")


# ==============================================================================
# Cell netlists
# ==============================================================================

def test_cell_pair_netlist():
    layout = new_layout()
    text = rc.rom_cell(layout, (1, 1)).subckt()
    assert "BL WL0 S0 VSS sky130_fd_pr__nfet_01v8" in text
    assert "BL WL1 S1 VSS sky130_fd_pr__nfet_01v8" in text
    text = rc.rom_cell(layout, (1, 0)).subckt()
    assert "BL WL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1113 pd=0.7 ps=1.37" in text
    assert "BL WL0 S0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.105 pd=0.7 ps=1.34" in text


def test_pitch_is_the_rule_sum():
    assert rc.DRAIN == pytest.approx(0.28)
    assert rc.VSS_GAP == pytest.approx(0.265 + 0.265 + 0.27)
    assert rc.ROW == pytest.approx(0.69)
    assert rc.vss_centre(0) + 0.085 + 0.055 == pytest.approx(rc.gate_span(0)[0])
    assert rc.vss_centre(1) - 0.085 - 0.055 == pytest.approx(rc.gate_span(1)[1])


@pytest.mark.parametrize("junctions", [
    {"ad": 0.1, "as": 0.1, "pd": 1.0},
    {"ad": 0.1, "as": 0.1, "pd": 1.0, "ps": 1.0, "nrd": 1},
    {"ad": 0.1, "as": 0.0, "pd": 1.0, "ps": 1.0},
    {"ad": 0.1, "as": 0.1, "pd": -1.0, "ps": 1.0},
])
def test_device_junctions_checked(junctions):
    cell = Cell(new_layout(), "device", ["D"])
    with pytest.raises(ValueError):
        cell.device("n", "D", "G", "S", "B", 0.42, 0.15, junctions)


def test_cell_bad_data():
    with pytest.raises(ValueError):
        rc.rom_cell(new_layout(), (0, 2))


def test_unconnected_port_fails():
    layout = new_layout()
    child = rc.pair(layout, (0, 0))
    parent = Cell(layout, "parent", ["BL"])
    with pytest.raises(KeyError):
        parent.place(child, 0, 0, {"BL": "BL"})


@pytest.mark.parametrize("mirror, flip, box", [
    (False, False, (10.0, 20.0, 12.0, 21.0)),
    (True,  False, (10.0, 19.0, 12.0, 20.0)),
    (False, True,  (8.0, 20.0, 10.0, 21.0)),
    (True,  True,  (8.0, 19.0, 10.0, 20.0)),
])
def test_place_orientation(mirror, flip, box):
    layout = new_layout()
    child = Cell(layout, "child", ["A"])
    draw.rect(child.cell, "met1", 0, 0, 2, 1)
    parent = Cell(layout, "parent", ["A"])
    parent.place(child, 10, 20, {"A": "A"}, mirror=mirror, flip=flip)
    placed = kdb.Region(parent.cell.begin_shapes_rec(draw.layer(layout, "met1"))).bbox()
    dbu = layout.dbu
    assert (placed.left * dbu, placed.bottom * dbu, placed.right * dbu, placed.top * dbu) == pytest.approx(box)


def test_cell_drawn_twice_fails():
    layout = new_layout()
    Cell(layout, "twice", [])
    with pytest.raises(ValueError):
        Cell(layout, "twice", [])


def test_tile_wrong_row_count():
    with pytest.raises(ValueError):
        rom_tile(new_layout(), [0] * 31, rows=31)


# ==============================================================================
# Array tile
# ==============================================================================

@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    build("rom_tile_32x4", folder)
    build("rom_tile_32x4_inverted", folder)
    return folder


def devices_by_line(text, cell):
    """Count of (bitline, source is VSS) over every device placed in a tile."""
    blocks = {}
    for block in text.split(".subckt ")[1:]:
        header, *lines = block.splitlines()
        name, *ports = header.split()
        blocks[name] = (ports, [line.split() for line in lines if line.startswith("X")])
    counts = {}
    for fields in blocks[cell][1]:
        child = fields[-1]
        if not child.startswith("rom_cell_"):
            continue
        ports, devices = blocks[child]
        nets = dict(zip(ports, fields[1:-1]))
        for device in devices:
            key = (nets[device[1]], device[3] == "VSS")
            counts[key] = counts.get(key, 0) + 1
    return counts


@pytest.mark.parametrize("cell, mask", [("rom_tile_32x4", 0), ("rom_tile_32x4_inverted", 0xF)])
def test_tile_devices_follow_contents(tile, cell, mask):
    words = [word ^ mask for word in read_hex(ROOT / "rom" / "tile_32x4.hex", 32, 4)]
    counts = devices_by_line((tile / "spice" / f"{cell}.spice").read_text(), cell)
    for j in range(4):
        zeros = sum(1 - bit(word, j) for word in words)
        assert counts.get((f"BL{j}", True), 0) == zeros
        assert counts.get((f"BL{j}", False), 0) == 32 - zeros


def test_every_pair_diffusion_stands_alone(tile):
    layout = kdb.Layout()
    layout.read(str(tile / "gds" / "rom_tile_32x4.gds"))
    top = layout.top_cell()
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(65, 20))).merged()
    assert diff.count() == 5 * 16
    assert diff.space_check(int(0.27 / layout.dbu)).is_empty()


def test_tile_ports_labelled_on_met1(tile):
    layout = kdb.Layout()
    layout.read(str(tile / "gds" / "rom_tile_32x4.gds"))
    top = layout.top_cell()
    labels = {text.text_string for text in
              top.shapes(layout.layer(*LABELS["met1"])).each() if text.is_text()}
    pins = dict(line.split() for line in (tile / "pins" / "rom_tile_32x4.pins").read_text().splitlines())
    ports = list(pins)
    assert len(ports) == 38
    assert pins["WL0"] == "input" and pins["BL0"] == "inout" and pins["VSS"] == "ground"
    assert set(ports) <= labels


# ==============================================================================
# Primitives checked alone
# ==============================================================================

@pytest.fixture(scope="module")
def primitives(tmp_path_factory):
    folder = tmp_path_factory.mktemp("primitives")
    for name in ("rom_cell", "dummy_column", "array_strap"):
        build(name, folder)
    return folder


@pytest.mark.parametrize("name, layers", [
    ("rom_cell",     {"BL": {"met1"}, "WL0": {"poly"}, "WL1": {"poly"}, "VSS": {"li", "pwell"}}),
    ("dummy_column", {"BLD0": {"met1"}, "VSS": {"met1", "pwell"}}),
    ("array_strap",  {**{f"WL{r}": {"poly"} for r in range(32)}, "VSS": {"met1"}}),
])
def test_primitive_pins_on_their_shapes(primitives, name, layers):
    layout = kdb.Layout()
    layout.read(str(primitives / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    ports = [line.split()[0] for line in (primitives / "pins" / f"{name}.pins").read_text().splitlines()]
    assert set(ports) == set(layers)
    found = {}
    for layer, key in LABELS.items():
        pins = kdb.Region(top.shapes(layout.layer(*PINS[layer])))
        drawn = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))) if layer in LAYERS else None
        for text in top.shapes(layout.layer(*key)).each():
            if not text.is_text():
                continue
            found.setdefault(text.text_string, set()).add(layer)
            pin = pins.interacting(kdb.Region(kdb.Box(text.text_pos, text.text_pos).enlarged(1, 1)))
            assert pin.count() == 1, f"{name}: label {text.text_string} on {layer} has no pin shape"
            if drawn is not None:
                assert (pin - drawn).is_empty(), f"{name}: pin {text.text_string} leaves its {layer}"
    assert found == layers


# ==============================================================================
# Array with straps
# ==============================================================================

from kimlo.cells import array_strap as st  # noqa: E402
from kimlo.cells.rom_array import column_x, rom_array, strap_x  # noqa: E402


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array")
    build("rom_array_32x32", folder)
    layout = kdb.Layout()
    layout.read(str(folder / "gds" / "rom_array_32x32.gds"))
    return folder, layout


def region(layout, name):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def test_strap_width_is_the_rule_sum():
    assert st.WIDTH == pytest.approx(0.125 + 0.17 + 0.125)
    assert st.TAP_WIDTH * st.TAP_HEIGHT >= st.TAP_AREA_MIN
    # n diffusion of the cells to the strap's tap: 0.15 margin plus 0.125
    assert (rc.COLUMN - rc.WIDTH_W) / 2 + (st.WIDTH - st.TAP_WIDTH) / 2 >= 0.27


def test_columns_step_over_straps():
    assert column_x(0, 4) == pytest.approx(st.WIDTH)
    assert column_x(3, 4) == pytest.approx(st.WIDTH + 3 * rc.COLUMN)
    assert column_x(4, 4) == pytest.approx(2 * st.WIDTH + 4 * rc.COLUMN)
    assert strap_x(1, 4) == pytest.approx(column_x(3, 4) + rc.COLUMN)
    assert column_x(5) == pytest.approx(5 * rc.COLUMN)


def test_array_refuses_ragged_groups():
    with pytest.raises(ValueError):
        rom_array(new_layout(), [0] * 4, 4, 6, "ragged", group=4)
    with pytest.raises(ValueError):
        rom_array(new_layout(), [1 << 6] * 4, 4, 6, "wide")


def test_array_netlist_has_every_bit(array):
    folder, _ = array
    text = (folder / "spice" / "rom_array_32x32.spice").read_text()
    counts = devices_by_line(text, "rom_array_32x32")
    assert sum(counts.values()) == 32 * 32
    assert sum(count for (line, zero), count in counts.items() if not zero) == 521


def test_array_taps(array):
    _, layout = array
    taps = region(layout, "tap")
    # 15 pair boundaries in each of 8 straps, and the run beside the dummy
    assert taps.count() == 8 * 15 + 1
    diff = region(layout, "diff")
    assert diff.count() == 33 * 16
    # no n diffusion lies farther than 3 um from a tap (2.86 um at BL31)
    dbu = layout.dbu
    far = diff - taps.sized(int(3.0 / dbu))
    assert far.is_empty()


def test_array_straps_joined_by_met2(array):
    _, layout = array
    # a rail on the first and the last row, with a via on each of the eight
    # straps and on the dummy's VSS strip
    assert region(layout, "met2").count() == 2
    assert region(layout, "via").count() == 2 * 9


def test_array_ports_labelled_on_met1(array):
    folder, layout = array
    top = layout.top_cell()
    labels = {text.text_string for text in
              top.shapes(layout.layer(*LABELS["met1"])).each() if text.is_text()}
    ports = [line.split()[0] for line in (folder / "pins" / "rom_array_32x32.pins").read_text().splitlines()]
    assert len(ports) == 32 + 32 + 2
    assert set(ports) <= labels
