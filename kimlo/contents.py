# ------------------------------------------------------------------------------
# contents.py    ROM contents read from hex files, and where each bit lies
# ------------------------------------------------------------------------------

import re
from pathlib import Path

# ==============================================================================
# Organisation of csrom_32x32 (architecture section 2)
# ==============================================================================

WORDS = 128
BITS = 8
ROWS = 32
GROUP = 4
COLUMNS = BITS * GROUP

HEX_WORD = re.compile(r"[0-9A-Fa-f]+")


def place(address, index):
    """Word line and bitline of bit index of the word at address.

    A[6:2] selects the word line and A[1:0] the bitline within each group of
    four, and bit i lies in group i. Every other part of the project that
    needs the mapping calls this function.
    """
    if not 0 <= address < WORDS:
        raise ValueError(f"address {address} outside 0 to {WORDS - 1}")
    if not 0 <= index < BITS:
        raise ValueError(f"bit {index} outside 0 to {BITS - 1}")
    return address // GROUP, GROUP * index + address % GROUP


def array_rows(words):
    """The array's rows from the macro's words: bit j of row r is on BLj."""
    if len(words) != WORDS:
        raise ValueError(f"{len(words)} words, expected {WORDS}")
    rows = [0] * ROWS
    for address, word in enumerate(words):
        if not 0 <= word < 1 << BITS:
            raise ValueError(f"word {address} is {word}, wider than {BITS} bits")
        for index in range(BITS):
            row, column = place(address, index)
            rows[row] |= bit(word, index) << column
    return rows


# ==============================================================================
# Hex files
# ==============================================================================

def read_hex(path, words, bits):
    """One word per line in hex digits alone, '#' starts a comment.

    Returns a list of ints. A file with another word count, a word wider
    than bits or a line that is not hex digits (a sign, a 0x prefix or an
    underscore included) raises ValueError.
    """
    path = Path(path)
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if not HEX_WORD.fullmatch(text):
            raise ValueError(f"{path}:{number}: not a hex word: {text!r}")
        value = int(text, 16)
        if value >= 1 << bits:
            raise ValueError(f"{path}:{number}: {text} is wider than {bits} bits")
        values.append(value)
    if len(values) != words:
        raise ValueError(f"{path}: {len(values)} words, expected {words}")
    return values


def bit(word, index):
    return (word >> index) & 1


def ones(words, bits):
    """Number of stored 1 in a list of words."""
    return sum(bit(word, index) for word in words for index in range(bits))
