# ------------------------------------------------------------------------------
# test_cbl.py    current-ramp capacitance bench driver
# ------------------------------------------------------------------------------

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("cbl", ROOT / "benches" / "cbl.py")
cbl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cbl)

NETLIST = """* tile
.subckt rom_tile_32x4 WL0 BL0 BL1 VSS
.ends rom_tile_32x4
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "tile.spice"
    path.write_text(NETLIST)
    return path


def test_parse_value():
    assert cbl.parse("cap_ff              =  1.387e+01\n", "cap_ff") == pytest.approx(13.87)


@pytest.mark.parametrize("log", ["", "cap_ff = failed\n", "cap_ff = -1.0\n", "cap_ff = 0\n",
                                 "Error: measure cap_ff failed\n"])
def test_parse_rejects(log):
    with pytest.raises(ValueError):
        cbl.parse(log, "cap_ff")


def test_ports(netlist):
    assert cbl.read_ports(netlist, "rom_tile_32x4") == ["WL0", "BL0", "BL1", "VSS"]
    with pytest.raises(ValueError):
        cbl.read_ports(netlist, "rom_tile_16x4")


def test_deck_holds_other_lines(netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    ports = cbl.read_ports(netlist, "rom_tile_32x4")
    text = cbl.deck(netlist, "rom_tile_32x4", ports, "bl0", (0.05, 0.15), "tt")
    assert "Iramp 0 bl0" in text
    assert "Vbl1 bl1 0 0" in text and "Vwl0 wl0 0 0" in text
    assert "Vbl0 " not in text


def test_unknown_line_fails(netlist, tmp_path):
    with pytest.raises(ValueError):
        cbl.measure(netlist, "rom_tile_32x4", "BL7", (0.05, 0.15), "tt", tmp_path)


def test_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        cbl.read_ports(tmp_path / "none.spice", "rom_tile_32x4")


def test_hand_bits():
    words = [0b0010, 0b0110]
    assert cbl.hand_bits("BL1", words) == [1, 1]
    assert cbl.hand_bits("BL2", words) == [0, 1]
    assert cbl.hand_bits("BLD", words) == [0, 0]
    with pytest.raises(ValueError):
        cbl.hand_bits("VSS", words)
