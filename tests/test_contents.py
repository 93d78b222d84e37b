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
