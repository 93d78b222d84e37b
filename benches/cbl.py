#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cbl.py    bitline capacitance of tiles and arrays by current ramp
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kimlo import bitline  # noqa: E402
from kimlo.contents import bit, read_hex  # noqa: E402

# ==============================================================================
# Ramp
# ==============================================================================

# At 5 uA and a 10 ps step the tile's lines read within 0.05 % of a 2 uA
# ramp, in half the CPU time.
CURRENT     = 5e-6      # A
HOLD_OHM    = 1e-3      # a line held at VSS
FLOAT_OHM   = 1e15      # the line under test, 2 fA at 1.98 V
STEP_PS     = 10
LINE_MAX_FF = 22.0      # half again the largest line measured
SHARE       = (0.05, 0.15)
DUMMY_LOW   = 0.20

# ==============================================================================
# Tile and corners
# ==============================================================================

LINES  = ("BL0", "BL1", "BL2", "BL3", "BLD")
BANDS  = ("share", "dummy")
TILES  = ("", "_inv")
WORDS  = 32
WIDTH  = 4

LIMITS          = ROOT / "signoff" / "csrom.limits.toml"
CONTENTS        = ROOT / "rom" / "tile_32x4.hex"
DEFAULT_CORNERS = ("tt", "ss_cold", "ff_hot")

# ==============================================================================
# Limits
# ==============================================================================

SPREAD_MAX_PCT = 2.0
RATIO_MIN      = 0.7
RATIO_MAX      = 1.3


class BenchError(Exception):
    """An input or a run that leaves the bench without a result."""


class Corner(NamedTuple):
    name: str
    process: str
    vdd: float
    temp: float


def bands(vdd):
    return {"share": SHARE, "dummy": (DUMMY_LOW, vdd)}


# ==============================================================================
# Inputs
# ==============================================================================

def read_subcircuit(path, lines=LINES):
    """Name and ports of the only subcircuit in a netlist file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    headers = re.findall(r"^\s*\.subckt\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(headers) != 1:
        raise BenchError(f"{path}: {len(headers)} subcircuits, expected exactly 1")
    name, *ports = headers[0].split()
    missing = [line for line in lines if line not in (port.upper() for port in ports)]
    if missing:
        raise BenchError(f"{path}: subcircuit {name} has no port {', '.join(missing)}")
    return name, ports


def read_corners(path, names):
    """The named corners of the limits file, in the order asked."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    known = {entry.get("name"): entry for entry in table.get("corner", [])}
    corners = []
    for name in dict.fromkeys(names):
        if name not in known:
            raise BenchError(f"{path}: no corner {name}")
        entry = known[name]
        try:
            corners.append(Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{path}: corner {name} lacks a valid {error}") from None
    return corners


def line_bits(line, words, inverted):
    """Cells on a tile line from row 0 up; the dummy line stores all 0."""
    if line == "BLD":
        return [0] * len(words)
    index = int(line.removeprefix("BL"))
    mask = (1 << WIDTH) - 1 if inverted else 0
    return [bit(word ^ mask, index) for word in words]


def hand_counts(words, corner):
    """Hand count in fF of every tile, line and band at one corner."""
    counts = {}
    for tile in TILES:
        for line in LINES:
            bits = line_bits(line, words, inverted=bool(tile))
            for band, span in bands(corner.vdd).items():
                try:
                    total = bitline.hand_count(bits, band=span)["total"]
                except ValueError as error:
                    raise BenchError(f"hand count of {line}{tile} {band}: {error}") from None
                counts[tile, line, band] = total * 1e15
    return counts


# ==============================================================================
# Deck
# ==============================================================================

def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"


def stop_ns(corner):
    return LINE_MAX_FF * 1e-15 * corner.vdd / CURRENT * 1e9


def deck(netlist, subcircuit, ports, corner, lines=LINES):
    """An ngspice deck that ramps each named line of one cell in turn.

    Every named line is held at VSS through a small resistor, and the line
    under test floats while a current source charges it from 0 V. One
    instance of the cell serves all ramps, because setting up an instance
    costs more than its transient.
    """
    wanted = {line.upper() for line in lines}
    nodes = [port.lower() if port.upper() in wanted else "0" for port in ports]
    text = [
        f"* cbl {subcircuit} {corner.name}",
        f'.lib "{library()}" {corner.process}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        ".option method=gear reltol=1e-4",
        "",
        f"X1 {' '.join(nodes)} {subcircuit}",
    ]
    for line in lines:
        node = line.lower()
        text += [f"R{node} {node} 0 {HOLD_OHM:g}", f"I{node} 0 {node} DC 0"]

    # C = I dt / dV, one ramp per line
    text += ["", ".control", "set num_threads=1"]
    for line in lines:
        node = line.lower()
        text += [
            "",
            f"alter R{node} r={FLOAT_OHM:g}",
            f"alter I{node} dc={CURRENT:g}",
            f"tran {STEP_PS}p {stop_ns(corner):.2f}n uic",
        ]
        for band, (low, high) in bands(corner.vdd).items():
            name = f"{node}_{band}"
            text += [
                f"meas tran t_{name}_low when v({node})={low:g} rise=1",
                f"meas tran t_{name}_high when v({node})={high:g} rise=1",
                f"let c_{name} = {CURRENT:g}*(t_{name}_high-t_{name}_low)/{high - low:g}*1e15",
                f"print c_{name}",
            ]
        text += [f"alter R{node} r={HOLD_OHM:g}", f"alter I{node} dc=0", "destroy all"]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


# ==============================================================================
# Run
# ==============================================================================

def parse(log, name):
    """The positive value ngspice printed for a measure."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"measure {name} not found in the ngspice output")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f"measure {name} is {match.group(1)}") from None
    if not value > 0:
        raise BenchError(f"measure {name} is {value}, not a capacitance")
    return value


def simulate(netlist, corner, folder, lines=LINES):
    """Measured capacitance in fF of every named line and band of one cell."""
    subcircuit, ports = read_subcircuit(netlist, lines)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cbl.sp"
    path.write_text(deck(netlist, subcircuit, ports, corner, lines))
    where = f"ngspice on {path}"
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, check=False)
    except OSError as error:
        raise BenchError(f"{where}: {error.strerror}") from None
    log = run.stdout + run.stderr
    (folder / "cbl.log").write_text(log)

    # exit, errors, measures
    printed = [text.strip() for text in log.splitlines() if text.strip()]
    if run.returncode != 0:
        raise BenchError(f"{where} exited with {run.returncode}, last printing {printed[-1] if printed else ''!r}")
    errors = [text for text in printed if re.search(r"\berror\b", text, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{where}: {errors[0]}")
    try:
        return {(line, band): parse(run.stdout, f"c_{line.lower()}_{band}") for line in lines for band in BANDS}
    except BenchError as error:
        raise BenchError(f"{where}: {error}") from None


# ==============================================================================
# Figures
# ==============================================================================

def spread(first, second):
    return abs(second - first) / min(first, second) * 100


def corner_figures(measured, hand):
    """Figures of one corner from values in fF keyed by tile, line and band."""
    figures = {}
    for kind, source in (("c", measured), ("hand", hand)):
        for tile in TILES:
            for line in LINES:
                for band in BANDS:
                    figures[f"{kind}_{line.lower()}{tile}_{band}_ff"] = source[tile, line, band]

    ratios = []
    for tile in TILES:
        for line in LINES:
            for band in BANDS:
                ratio = measured[tile, line, band] / hand[tile, line, band]
                figures[f"ratio_{line.lower()}{tile}_{band}"] = ratio
                ratios.append(ratio)

    spreads = []
    for line in LINES:
        for band in BANDS:
            value = spread(measured["", line, band], measured["_inv", line, band])
            figures[f"spread_{line.lower()}_{band}_pct"] = value
            spreads.append(value)

    figures["spread_max_pct"] = max(spreads)
    figures["ratio_min"] = min(ratios)
    figures["ratio_max"] = max(ratios)
    return figures


def judge(figures):
    """Breaches of the spread and ratio limits in one corner's figures."""
    breaches = []
    for line in LINES:
        for band in BANDS:
            name = f"spread_{line.lower()}_{band}_pct"
            value = figures.get(name)
            if value is None:
                breaches.append(f"{name} missing")
            elif not value <= SPREAD_MAX_PCT:
                breaches.append(f"{name} = {value:.3f} above {SPREAD_MAX_PCT}")
            for tile in TILES:
                name = f"ratio_{line.lower()}{tile}_{band}"
                value = figures.get(name)
                if value is None:
                    breaches.append(f"{name} missing")
                elif not RATIO_MIN <= value <= RATIO_MAX:
                    breaches.append(f"{name} = {value:.3f} outside {RATIO_MIN} to {RATIO_MAX}")
    return breaches


def write_figures(folder, corner, figures, suffix=""):
    name = f"{corner.name}{suffix}.txt"
    lines = [f"# {name}    written by benches/cbl.py", f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}"]
    lines += [f"{figure} = {value:.3f}" for figure, value in figures.items()]
    (folder / name).write_text("\n".join(lines) + "\n")


# ==============================================================================
# Main
# ==============================================================================

def run(args, work):
    corners = read_corners(args.limits, args.corner or DEFAULT_CORNERS)
    netlists = {"": Path(args.netlist), "_inv": Path(args.inverted)}
    for netlist in netlists.values():
        read_subcircuit(netlist)
    library()
    try:
        words = read_hex(args.contents, WORDS, WIDTH)
    except (OSError, ValueError) as error:
        raise BenchError(f"{args.contents}: {error}") from None
    hand = {corner.name: hand_counts(words, corner) for corner in corners}

    # A failed run must leave no figures of an earlier one to be read.
    if args.out:
        args.out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            (args.out / f"{corner.name}.txt").unlink(missing_ok=True)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {(corner.name, tile): pool.submit(simulate, netlist, corner, work / f"{corner.name}{tile}")
                for corner in corners for tile, netlist in netlists.items()}
        try:
            results = {key: job.result() for key, job in jobs.items()}
        except BenchError:
            pool.shutdown(cancel_futures=True)
            raise

    breaches = []
    for corner in corners:
        measured = {(tile, line, band): results[corner.name, tile][line, band]
                    for tile in TILES for line in LINES for band in BANDS}
        figures = corner_figures(measured, hand[corner.name])
        for name, value in figures.items():
            print(f"{corner.name}_{name} = {value:.3f}")
        if args.out:
            write_figures(args.out, corner, figures)
        breaches += [f"{corner.name}: {breach}" for breach in judge(figures)]
    return breaches


def run_array(args, work):
    """Figures of the named lines of one cell, with no limit to judge."""
    corners = read_corners(args.limits, args.corner or DEFAULT_CORNERS)
    lines = tuple(dict.fromkeys(line.upper() for line in args.line))
    read_subcircuit(args.array, lines)
    library()

    # A failed run must leave no figures of an earlier one to be read.
    if args.out:
        args.out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            (args.out / f"{corner.name}_array.txt").unlink(missing_ok=True)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {corner.name: pool.submit(simulate, args.array, corner, work / f"{corner.name}_array", lines)
                for corner in corners}
        try:
            results = {key: job.result() for key, job in jobs.items()}
        except BenchError:
            pool.shutdown(cancel_futures=True)
            raise

    for corner in corners:
        figures = {f"c_{line.lower()}_{band}_ff": results[corner.name][line, band]
                   for line in lines for band in BANDS}
        for name, value in figures.items():
            print(f"{corner.name}_{name} = {value:.3f}")
        if args.out:
            write_figures(args.out, corner, figures, suffix="_array")
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="bitline capacitance of a tile and its inverse, or of named lines of one cell, by current ramp")
    parser.add_argument("netlist", nargs="?", help="extracted tile")
    parser.add_argument("inverted", nargs="?", help="extracted tile with every bit inverted")
    parser.add_argument("--array", type=Path, help="extracted cell whose named lines are measured alone")
    parser.add_argument("--line", action="append", help="port of the --array cell to ramp, repeatable")
    parser.add_argument("--corner", action="append", help="corner of the limits file, repeatable")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, help="folder for one figures file per corner")
    parser.add_argument("--work", type=Path, help="folder kept for the run folders")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--contents", type=Path, default=CONTENTS)
    args = parser.parse_intermixed_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    # either both tiles or one cell with its lines
    if args.array is not None:
        if args.netlist is not None:
            parser.error("--array takes no tile netlist")
        if not args.line:
            parser.error("--array needs at least one --line")
        bench = run_array
    else:
        if args.line:
            parser.error("--line needs --array")
        missing = [name for name in ("netlist", "inverted") if getattr(args, name) is None]
        if missing:
            parser.error(f"the following arguments are required: {', '.join(missing)}")
        bench = run

    try:
        if args.work:
            breaches = bench(args, args.work)
        else:
            with tempfile.TemporaryDirectory(prefix="cbl") as folder:
                breaches = bench(args, Path(folder))
    except BenchError as error:
        print(f"cbl: {error}", file=sys.stderr)
        return 2

    for breach in breaches:
        print(f"BREACH {breach}")
    return 1 if breaches else 0


if __name__ == "__main__":
    sys.exit(main())
