# ------------------------------------------------------------------------------
# test_contents.py    hex contents reader
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from kimlo.contents import bit, read_hex

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_tile_contents():
    words = read_hex(ROOT / "rom" / "tile_32x4.hex", 32, 4)
    assert words[:4] == [0x2, 0x6, 0xE, 0xA]
    assert all(bit(word, 0) == 0 for word in words)
    assert all(bit(word, 1) == 1 for word in words)


def test_word_count(tmp_path):
    path = tmp_path / "short.hex"
    path.write_text("1\n2\n")
    with pytest.raises(ValueError, match="2 words"):
        read_hex(path, 3, 4)


def test_word_wider_than_bits(tmp_path):
    path = tmp_path / "wide.hex"
    path.write_text("F\n10\n")
    with pytest.raises(ValueError, match="wider"):
        read_hex(path, 2, 4)


def test_garbled_line():
    with pytest.raises(ValueError, match="not a hex word"):
        read_hex(CASES / "bad_digit.hex", 4, 4)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_hex(tmp_path / "none.hex", 4, 4)


# ==============================================================================
# The macro's contents and where each bit lies
# ==============================================================================

import importlib.util  # noqa: E402

from kimlo.build import main as build_main  # noqa: E402
from kimlo.contents import BITS, WORDS, array_rows, ones, place  # noqa: E402


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("address, index, where", [
    (0, 0, (0, 0)), (1, 0, (0, 1)), (3, 0, (0, 3)), (4, 0, (1, 0)),
    (0, 1, (0, 4)), (5, 2, (1, 9)), (127, 7, (31, 31)), (124, 7, (31, 28)),
])
def test_place(address, index, where):
    assert place(address, index) == where


def test_place_covers_every_cell_once():
    cells = {place(address, index) for address in range(WORDS) for index in range(BITS)}
    assert len(cells) == 32 * 32
    assert cells == {(row, column) for row in range(32) for column in range(32)}


@pytest.mark.parametrize("address, index", [(-1, 0), (128, 0), (0, -1), (0, 8)])
def test_place_out_of_range(address, index):
    with pytest.raises(ValueError):
        place(address, index)


def test_array_rows_put_one_bit():
    words = [0] * WORDS
    words[6] = 1 << 3
    rows = array_rows(words)
    assert rows[1] == 1 << 14
    assert sum(rows) == 1 << 14


@pytest.mark.parametrize("words", [[0] * 127, [0] * 129, [0] * 127 + [0x100]])
def test_array_rows_refuse(words):
    with pytest.raises(ValueError):
        array_rows(words)


def test_sine_table_is_its_generator_output():
    sine = load(ROOT / "rom" / "sine.py", "sine")
    assert (ROOT / "rom" / "csrom_32x32.hex").read_text() == sine.text()
    words = read_hex(ROOT / "rom" / "csrom_32x32.hex", WORDS, BITS)
    assert words[0] == 0 and words[32] == 0x7F and words[64] == 0 and words[96] == 0x81
    assert ones(words, BITS) == 521


def test_cases_are_their_generator_output():
    cases = load(CASES / "csrom_cases.py", "csrom_cases")
    for name, note, lines in cases.faults():
        assert (CASES / name).read_text() == cases.text(name, note, lines)


@pytest.mark.parametrize("name, message", [
    ("csrom_bad_digit.hex", "not a hex word: '3G'"),
    ("csrom_short.hex", "127 words, expected 128"),
    ("csrom_long.hex", "129 words, expected 128"),
    ("csrom_wide.hex", "100 is wider than 8 bits"),
    ("csrom_prefix.hex", "not a hex word: '0x13'"),
])
def test_build_refuses_contents(tmp_path, capsys, name, message):
    folder = tmp_path / "build"
    status = build_main(["rom_cell", "rom_array_32x32", "--contents", str(CASES / name), "--build", str(folder)])
    assert status == 1
    error = capsys.readouterr().err
    assert message in error and "nothing written" in error
    assert not folder.exists()


def test_build_refuses_missing_contents(tmp_path, capsys):
    folder = tmp_path / "build"
    assert build_main(["rom_array_32x32", "--contents", str(tmp_path / "none.hex"), "--build", str(folder)]) == 1
    assert "nothing written" in capsys.readouterr().err
    assert not folder.exists()


def test_build_prints_ones(tmp_path, capsys):
    assert build_main(["rom_array_32x32", "--build", str(tmp_path)]) == 0
    assert "521 of 1024 bits store 1" in capsys.readouterr().out
