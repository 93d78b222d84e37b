# ------------------------------------------------------------------------------
# test_wire_nets.py    the port-net check of a cell with no transistor
# ------------------------------------------------------------------------------

import importlib.util

import klayout.db as kdb
import pytest

from kimlo import draw
from kimlo.build import build
from kimlo.cell import new_layout
from kimlo.cells import array_strap as st
from kimlo.cells import rom_cell as rc
from kimlo.tech import LABELS

from conftest import ROOT

spec = importlib.util.spec_from_file_location("wire_nets", ROOT / "rules" / "wire_nets.py")
check_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_module)

ROWS = 4
ARGS = ["--across", "WL*", "--tied", "VSS"]


def strap():
    """A four-row strap, its layout and cell."""
    layout = new_layout()
    cell = st.array_strap(layout, ROWS, "strap")
    return layout, cell


def run(tmp_path, capsys, layout, ports=None, args=ARGS):
    """Exit code and printed lines of the check on the layout and a pin list."""
    gds, pins = tmp_path / "cell.gds", tmp_path / "cell.pins"
    layout.write(str(gds))
    ports = ports or [f"WL{r}" for r in range(ROWS)] + ["VSS"]
    pins.write_text("".join(f"{port} inout\n" for port in ports))
    code = check_module.main([str(gds), str(pins), *args])
    return code, capsys.readouterr().out


def word_line(cell, r):
    """The poly shape of word line r in a strap."""
    p, row = divmod(r, 2)
    low, high = (p * rc.HEIGHT + edge for edge in rc.gate_span(row))
    index = draw.layer(cell.cell.layout(), "poly")
    for shape in cell.cell.shapes(index).each():
        box = shape.dbox
        if abs(box.bottom - low) < 1e-6 and abs(box.top - high) < 1e-6:
            return shape
    raise AssertionError(f"no poly of WL{r}")


def remove_labels(cell, text):
    index = cell.cell.layout().layer(*LABELS["met1"])
    for shape in [shape for shape in cell.cell.shapes(index).each() if shape.is_text() and shape.text_string == text]:
        cell.cell.shapes(index).erase(shape)


# ==============================================================================
# Cells that pass
# ==============================================================================

def test_built_strap_passes(tmp_path, capsys):
    build("array_strap", tmp_path)
    code = check_module.main([str(tmp_path / "gds" / "array_strap.gds"),
                              str(tmp_path / "pins" / "array_strap.pins"), *ARGS])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "33 ports on 33 nets" in out


def test_small_strap_passes(tmp_path, capsys):
    layout, _ = strap()
    code, out = run(tmp_path, capsys, layout)
    assert code == 0, out


# ==============================================================================
# Faults that must fail
# ==============================================================================

@pytest.mark.parametrize("side", ["left", "right"])
def test_word_line_just_short_of_an_edge(tmp_path, capsys, side):
    layout, cell = strap()
    shape = word_line(cell, 1)
    box = shape.dbox
    shape.dbox = box.moved(0.005 if side == "left" else -0.005, 0) & box
    code, out = run(tmp_path, capsys, layout)
    assert code == 1
    assert f"port WL1 stops 0.005 um short of the {side} edge" in out
    assert out.count("short of") == 1


def test_word_lines_shorted(tmp_path, capsys):
    layout, cell = strap()
    low, high = word_line(cell, 0).dbox, word_line(cell, 1).dbox
    draw.rect(cell.cell, "poly", 0, low.top, 0.1, high.bottom)
    code, out = run(tmp_path, capsys, layout)
    assert code == 1
    assert "ports WL0 and WL1 are shorted" in out


def test_tap_without_its_contact(tmp_path, capsys):
    layout, cell = strap()
    index = draw.layer(layout, "licon")
    first = min(cell.cell.shapes(index).each(), key=lambda shape: shape.dbox.bottom)
    cell.cell.shapes(index).erase(first)
    code, out = run(tmp_path, capsys, layout)
    assert code == 1
    assert "tap at (0.21, 1.38) is not on VSS" in out


def test_port_without_a_label(tmp_path, capsys):
    layout, cell = strap()
    remove_labels(cell, "VSS")
    code, out = run(tmp_path, capsys, layout)
    assert code == 1
    assert "port VSS has no label on a conductor" in out


def test_label_that_names_no_port(tmp_path, capsys):
    layout, cell = strap()
    draw.pin(cell.cell, "met1", "VDD", 0.1, 0.0, 0.3, 0.2)
    code, out = run(tmp_path, capsys, layout)
    assert code == 1
    assert "label VDD at" in out and "names no port" in out


def test_label_on_no_shape(tmp_path, capsys):
    layout, cell = strap()
    index = layout.layer(*LABELS["met1"])
    cell.cell.shapes(index).insert(kdb.DText("VSS", 0.02, 0.02))
    code, out = run(tmp_path, capsys, layout)
    assert code == 1
    assert "label VSS at (0.02, 0.02) lies on no met1" in out


def test_port_labelled_on_two_pieces(tmp_path, capsys):
    layout, cell = strap()
    draw.pin(cell.cell, "met1", "VSS", 0.0, -1.0, 0.3, -0.8)
    draw.rect(cell.cell, "met1", 0.0, -1.0, 0.3, -0.8)
    code, out = run(tmp_path, capsys, layout)
    assert code == 1
    assert "port VSS is open: its labels lie on 2 nets" in out


def test_cell_with_a_gate(tmp_path, capsys):
    layout = new_layout()
    rc.rom_cell(layout, (0, 1), "pair")
    code, out = run(tmp_path, capsys, layout, ["BL", "WL0", "WL1", "VSS"], [])
    assert code == 1
    assert "2 transistor gates" in out


def test_across_matches_nothing(tmp_path, capsys):
    layout, _ = strap()
    code, out = run(tmp_path, capsys, layout, args=["--across", "XWL*"])
    assert code == 1
    assert "no port matches XWL*" in out


def test_tied_port_not_listed(tmp_path, capsys):
    layout, _ = strap()
    code, out = run(tmp_path, capsys, layout, args=["--tied", "GND"])
    assert code == 1
    assert "tied port GND is not in the pin list" in out


def test_tied_with_no_tap(tmp_path, capsys):
    layout, cell = strap()
    cell.cell.shapes(draw.layer(layout, "tap")).clear()
    code, out = run(tmp_path, capsys, layout)
    assert code == 1
    assert "no tap" in out


# ==============================================================================
# Inputs that can't be read
# ==============================================================================

def test_missing_file(tmp_path, capsys):
    code = check_module.main([str(tmp_path / "none.gds"), str(tmp_path / "none.pins")])
    assert code == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_gds(tmp_path, capsys):
    gds, pins = tmp_path / "cell.gds", tmp_path / "cell.pins"
    gds.write_bytes(b"not a layout\n")
    pins.write_text("VSS ground\n")
    assert check_module.main([str(gds), str(pins)]) == 2
    assert "not readable as GDS" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("", "no port listed"),
    ("WL0\n", "is not 'PORT DIRECTION'"),
    ("VSS ground\nVSS ground\n", "listed twice"),
])
def test_garbled_pin_list(tmp_path, capsys, text, message):
    layout, _ = strap()
    gds, pins = tmp_path / "cell.gds", tmp_path / "cell.pins"
    layout.write(str(gds))
    pins.write_text(text)
    assert check_module.main([str(gds), str(pins)]) == 2
    assert message in capsys.readouterr().err
