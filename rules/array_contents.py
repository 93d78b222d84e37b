#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# array_contents.py    the array's bits rebuilt from its extracted netlist
# ------------------------------------------------------------------------------
#
# Layout and own netlist come from one description, so LVS cannot see a
# generator that places a pair on the wrong row or a bit in the wrong column.
# This check reads the netlist that `signoff extract` makes of
# rom_array_32x32, rebuilds every bit from its transistor, and compares all
# 1,024 bits with the contents file through kimlo.contents.place.
#
# A stored 0 is an nfet with its gate on WLi, one terminal on BLj and the other
# on VSS. A stored 1 has that other terminal on a net that no other device
# and no port touches. The dummy column's devices have their gate on VSS, one
# terminal on BLD and the other on VSS. Any other device fails the check.
#
# Exit 0 when every bit matches, 1 when a bit differs or a device cannot be
# classified, 2 when the inputs cannot be read.

import argparse
import re
import sys
from collections import Counter
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kimlo.contents import BITS, COLUMNS, ROWS, WORDS, bit, place, read_hex  # noqa: E402

MODEL = "sky130_fd_pr__nfet_01v8"
VSS = "VSS"
DUMMY = "BLD"
SHOWN = 8


class InputError(Exception):
    """A netlist or contents file that the check cannot read."""


class Device(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str


# ==============================================================================
# Netlist
# ==============================================================================

def read_netlist(text):
    """Ports and MOS devices of the one subcircuit in an extracted netlist.

    Comments, parameters and capacitors are passed over; any other line, a
    second subcircuit or a missing .ends raises InputError.
    """
    text = re.sub(r"\n\+", " ", text)
    ports, devices, ended = None, [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise InputError(f"line {number}: a second subcircuit")
            if len(words) < 2:
                raise InputError(f"line {number}: subcircuit without a name")
            ports = [word.upper() for word in words[2:]]
        elif head == ".ends":
            if ports is None:
                raise InputError(f"line {number}: .ends before .subckt")
            ended = True
        elif head in (".end", ".param", ".option", ".options"):
            continue
        elif ports is None or ended:
            raise InputError(f"line {number}: {words[0]} outside the subcircuit")
        elif head.startswith("c"):
            if len(words) < 4:
                raise InputError(f"line {number}: capacitor with {len(words) - 1} fields")
        elif head.startswith(("x", "m")):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5:
                raise InputError(f"line {number}: device {words[0]} with {len(nodes) - 1} nodes, expected 4")
            drain, gate, source, body, model = nodes
            devices.append(Device(words[0], drain.upper(), gate.upper(), source.upper(), body.upper(), model))
        else:
            raise InputError(f"line {number}: unparsed: {line.strip()!r}")
    if ports is None:
        raise InputError("no subcircuit")
    if not ended:
        raise InputError("no .ends")
    return ports, devices


def check_ports(ports):
    wanted = [f"WL{r}" for r in range(ROWS)] + [f"BL{j}" for j in range(COLUMNS)] + [DUMMY, VSS]
    missing = [port for port in wanted if port not in ports]
    if missing:
        raise InputError(f"subcircuit lacks port {', '.join(missing[:SHOWN])}")


# ==============================================================================
# Bits
# ==============================================================================

def index_of(net, prefix, count):
    """The number of a net such as WL7, or None; BL07 is not BL7."""
    match = re.fullmatch(rf"{prefix}(0|[1-9]\d*)", net)
    if match and int(match.group(1)) < count:
        return int(match.group(1))
    return None


def rebuild(ports, devices):
    """Bits keyed by (row, column), the dummy devices counted, and faults.

    faults lists each device that fits no bit, and each place held twice.
    """
    uses = Counter()
    for device in devices:
        uses.update((device.drain, device.gate, device.source, device.body))
    portset = set(ports)

    bits, dummies, faults = {}, 0, []
    for device in devices:
        row = index_of(device.gate, "WL", ROWS)
        ends = (device.drain, device.source)
        columns = [index_of(net, "BL", COLUMNS) for net in ends]
        reason = None
        if device.model.lower() != MODEL:
            reason = f"model {device.model}"
        elif device.body != VSS:
            reason = f"body on {device.body}"
        elif device.gate == VSS and sorted(ends) == sorted((DUMMY, VSS)):
            dummies += 1
            continue
        elif row is None:
            reason = f"gate on {device.gate}"
        elif sum(column is not None for column in columns) != 1:
            reason = f"drain and source on {ends[0]} and {ends[1]}"
        else:
            line = 0 if columns[0] is not None else 1
            column, other = columns[line], ends[1 - line]
            if other == VSS:
                value = 0
            elif other not in portset and uses[other] == 1:
                value = 1
            else:
                value = None
                reason = f"source on {other}, neither VSS nor a net of its own"
            if value is not None:
                if (row, column) in bits:
                    faults.append(f"WL{row} BL{column}: a second device {device.name}")
                else:
                    bits[row, column] = value
                continue
        faults.append(f"{device.name}: unclassified, {reason}")
    return bits, dummies, faults


def compare(bits, dummies, words):
    """Every difference between the rebuilt array and the contents."""
    differences = []
    for address, word in enumerate(words):
        for index in range(BITS):
            row, column = place(address, index)
            want = bit(word, index)
            got = bits.get((row, column))
            if got is None:
                differences.append(f"address {address} bit {index}: no device at WL{row} BL{column}")
            elif got != want:
                differences.append(f"address {address} bit {index}: WL{row} BL{column} stores {got}, contents {want}")
    if dummies != ROWS:
        differences.append(f"{dummies} dummy devices on {DUMMY}, expected {ROWS}")
    return differences


# ==============================================================================
# Main
# ==============================================================================

def check(netlist, contents):
    """Problems found, in the order met; an empty list is a pass."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise InputError(f"{netlist}: {error.strerror}") from None
    try:
        words = read_hex(contents, WORDS, BITS)
    except OSError as error:
        raise InputError(f"{contents}: {error.strerror}") from None
    except ValueError as error:
        raise InputError(str(error)) from None
    try:
        ports, devices = read_netlist(text)
        check_ports(ports)
    except InputError as error:
        raise InputError(f"{netlist}: {error}") from None
    bits, dummies, faults = rebuild(ports, devices)
    return faults + compare(bits, dummies, words)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rebuild the array's bits from its extracted netlist")
    parser.add_argument("netlist", type=Path, help="netlist of rom_array_32x32 from signoff extract")
    parser.add_argument("contents", type=Path, help="contents file, 128 words of 8 bits")
    args = parser.parse_args(argv)
    try:
        problems = check(args.netlist, args.contents)
    except InputError as error:
        print(f"array_contents: {error}", file=sys.stderr)
        return 2
    for problem in problems[:SHOWN]:
        print(f"array_contents: {problem}")
    if problems:
        print(f"array_contents: FAIL, {len(problems)} problems, bits differ from {args.contents}")
        return 1
    print(f"array_contents: PASS, {WORDS * BITS} bits of {args.netlist.name} match {args.contents}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
