#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cbl.py    bitline capacitance of the array tile by current ramp
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kimlo.bitline import hand_count  # noqa: E402
from kimlo.contents import bit, read_hex  # noqa: E402

# ==============================================================================
# Ramp
# ==============================================================================

CURRENT = 2e-6
BANDS = {
    "share": (0.05, 0.15),
    "dummy": (0.20, 1.80),
}
SETTLE_NS = 0.2
STOP_NS = 20.0
CORNERS = {"tt": ("tt", 27, 1.8)}


def read_ports(netlist, cell):
    """Port list of the cell's subcircuit in a netlist file."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{netlist}: no subcircuit {cell}")
    return match.group(1).split()


def deck(netlist, cell, ports, target, band, corner):
    """An ngspice deck that ramps one floating bitline and holds the rest at VSS."""
    process, temp, _ = CORNERS[corner]
    low, high = band
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [
        f"* cbl {cell} {target}",
        f'.lib "{library}" {process}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {temp}",
        f"X1 {' '.join(port.lower() for port in ports)} {cell}",
        "Vvss vss 0 0",
    ]
    for port in ports:
        name = port.lower()
        if name == "vss" or name == target:
            continue
        lines.append(f"V{name} {name} 0 0")
    lines += [
        f"Iramp 0 {target} PWL(0 0 {SETTLE_NS}n 0 {SETTLE_NS + 0.01}n {CURRENT})",
        ".option method=gear reltol=1e-4",
        f".tran 2p {STOP_NS}n",
        f".meas tran t_low WHEN v({target})={low} RISE=1",
        f".meas tran t_high WHEN v({target})={high} RISE=1",
        f".meas tran cap_ff PARAM='{CURRENT}*(t_high-t_low)/{high - low}*1e15'",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(log, name):
    """The value ngspice printed for a measure, or ValueError if it is absent."""
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise ValueError(f"measure {name} not found in the ngspice output")
    value = float(match.group(1))
    if not value > 0:
        raise ValueError(f"measure {name} is {value}, not a capacitance")
    return value


def measure(netlist, cell, target, band, corner, folder):
    ports = read_ports(netlist, cell)
    if target.upper() not in (port.upper() for port in ports):
        raise ValueError(f"{cell} has no port {target}")
    path = Path(folder) / f"{target}_{band[0]}_{band[1]}.sp"
    path.write_text(deck(netlist, cell, ports, target.lower(), band, corner))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, check=False)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}:\n{run.stderr[-2000:]}")
    return parse(run.stdout, "cap_ff")


def hand_bits(line, words):
    """Cells on a tile line, row 0 first; the dummy line stores all 0."""
    if line.upper() == "BLD":
        return [0] * len(words)
    index = int(line.upper().removeprefix("BL"))
    return [bit(word, index) for word in words]


def main(argv=None):
    parser = argparse.ArgumentParser(description="bitline capacitance by current ramp")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="rom_tile_32x4")
    parser.add_argument("--lines", default="BL0 BL1 BL2 BL3 BLD")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--contents", default=str(ROOT / "rom" / "tile_32x4.hex"))
    args = parser.parse_args(argv)
    words = read_hex(args.contents, 32, 4)
    with tempfile.TemporaryDirectory(prefix="cbl") as folder:
        for line in args.lines.split():
            for band_name, band in BANDS.items():
                if band_name == "dummy" and line != "BLD":
                    continue
                value = measure(args.netlist, args.cell, line, band, args.corner, folder)
                print(f"c_{line.lower()}_{band_name}_ff = {value:.3f}")
                if band_name == "share":
                    hand = hand_count(hand_bits(line, words), bias=sum(band) / 2)["total"] * 1e15
                    print(f"hand_{line.lower()}_ff = {hand:.3f}")
                    print(f"ratio_{line.lower()} = {value / hand:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
