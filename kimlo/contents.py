# ------------------------------------------------------------------------------
# contents.py    ROM contents read from hex files
# ------------------------------------------------------------------------------

from pathlib import Path


def read_hex(path, words, bits):
    """One word per line in hex, '#' starts a comment. Returns a list of ints.

    A file with another word count, a word wider than bits or a line that is
    not hex raises ValueError.
    """
    path = Path(path)
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            value = int(text, 16)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a hex word: {text!r}") from None
        if value < 0 or value >= 1 << bits:
            raise ValueError(f"{path}:{number}: {text} is wider than {bits} bits")
        values.append(value)
    if len(values) != words:
        raise ValueError(f"{path}: {len(values)} words, expected {words}")
    return values


def bit(word, index):
    return (word >> index) & 1
