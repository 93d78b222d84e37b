#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# output_balance.py    extracted capacitance of two nets compared
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

LIMIT_FF = 0.1
UNITS = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class InputError(Exception):
    """A netlist that the check cannot read."""


# ==============================================================================
# Netlist
# ==============================================================================

def farads(text, number):
    """A SPICE capacitor value: a number with an optional scale letter, which
    may be followed by F."""
    match = VALUE.match(text)
    suffix = match.group(2).lower() if match else ""
    scale = suffix[:-1] if len(suffix) == 2 and suffix.endswith("f") else suffix
    if not match or scale not in UNITS:
        raise InputError(f"line {number}: capacitor value {text!r} is not a capacitance")
    value = float(match.group(1)) * UNITS[scale]
    if value < 0:
        raise InputError(f"line {number}: negative capacitor {text!r}")
    return value


def net_capacitance(text, nets):
    """Total capacitance in fF of the capacitors touching each net, names
    compared without case. A net that no device or capacitor names fails."""
    text = re.sub(r"\n\+", " ", text)
    wanted = {net.lower(): 0.0 for net in nets}
    named = set()
    capacitors = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            if words and words[0].lower() == ".subckt":
                named.update(word.lower() for word in words[2:])
            continue
        named.update(word.lower() for word in words[1:5] if "=" not in word)
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise InputError(f"line {number}: capacitor without two nets and a value")
        a, b = words[1].lower(), words[2].lower()
        value = farads(words[3], number) * 1e15
        capacitors += 1
        for net in {a, b}:
            if net in wanted:
                wanted[net] += value
    if capacitors == 0:
        raise InputError("no capacitor in the netlist; was it extracted with parasitics?")
    missing = [net for net in nets if net.lower() not in named]
    if missing:
        raise InputError(f"no net {', '.join(missing)} in the netlist")
    return [wanted[net.lower()] for net in nets]


# ==============================================================================
# Check
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the extracted capacitance of two nets")
    parser.add_argument("netlist", type=Path, help="netlist from signoff extract")
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--limit", type=float, default=LIMIT_FF, help="largest difference in fF")
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        first, second = net_capacitance(text, [args.first, args.second])
    except (OSError, UnicodeDecodeError, InputError) as error:
        print(f"output_balance: {error}", file=sys.stderr)
        return 2
    difference = first - second
    verdict = "PASS" if abs(difference) <= args.limit else "FAIL"
    print(f"output_balance: {verdict}, {args.first} {first:.3f} fF, {args.second} {second:.3f} fF, "
          f"difference {difference:+.3f} fF against {args.limit:g} fF")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
