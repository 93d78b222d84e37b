# ------------------------------------------------------------------------------
# budget.py    sharing voltage and bitline energy per corner
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

from kimlo.analysis import balanced_v_cs, bitline_energy

# ==============================================================================
# Read path
# ==============================================================================

GROUPS   = 8
DUMMIES  = 1
LOADS_FF = (22, 27)     # C_I = C_R

FF = 1e-15

DATA_LINES = [f"c_bl{index}{tile}_share_ff" for tile in ("", "_inv") for index in range(4)]
DUMMY_LINE = "c_bld_dummy_ff"

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")

# ==============================================================================
# Bench output
# ==============================================================================


def read_figures(path):
    """The `name = value` figures of one bench file, '#' lines skipped.

    A line of another form, a value that is not a number or a name given twice
    raises ValueError.
    """
    path = Path(path)
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = LINE.match(text)
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = value' line: {text!r}")
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number: {value!r}") from None
    return figures


def _figure(figures, name, path):
    if name not in figures:
        raise ValueError(f"{path}: no figure {name}")
    value = figures[name]
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{path}: {name} = {value!r} is not greater than zero")
    return value

# ==============================================================================
# Budget
# ==============================================================================


def corner_budget(path):
    """The budget figures of one bench file as (name, value, format) rows."""
    path = Path(path)
    figures = read_figures(path)
    vdd = _figure(figures, "vdd", path)
    data = [_figure(figures, name, path) for name in DATA_LINES]
    c_dummy = _figure(figures, DUMMY_LINE, path)
    ends = {"cbl_min": min(data), "cbl_max": max(data)}

    rows = [
        ("vdd_v",       vdd,             ".3f"),
        ("c_bl_min_ff", ends["cbl_min"], ".3f"),
        ("c_bl_max_ff", ends["cbl_max"], ".3f"),
        ("c_dummy_ff",  c_dummy,         ".3f"),
    ]
    for load in LOADS_FF:
        v_cs = {}
        energy = {}
        for end, c_bl in ends.items():
            v_cs[end] = balanced_v_cs(GROUPS, DUMMIES, vdd, c_bl * FF, load * FF, load * FF,
                                      c_dummy=c_dummy * FF)
            energy[end] = bitline_energy((c_bl + load) * FF, v_cs[end], vdd, groups=GROUPS)
        rows += [
            (f"v_cs_{load}ff_cbl_min_v",  v_cs["cbl_min"],                            ".4f"),
            (f"v_cs_{load}ff_cbl_max_v",  v_cs["cbl_max"],                            ".4f"),
            (f"v_cs_{load}ff_diff_mv",    (v_cs["cbl_min"] - v_cs["cbl_max"]) * 1e3,  ".2f"),
            (f"e_bl_{load}ff_cbl_min_fj", energy["cbl_min"] / FF,                     ".2f"),
            (f"e_bl_{load}ff_cbl_max_fj", energy["cbl_max"] / FF,                     ".2f"),
        ]
    return rows


def budget_lines(paths):
    """Every file's figures as `corner_name = value` lines, the corner its stem."""
    corners = set()
    lines = []
    for path in map(Path, paths):
        if path.stem in corners:
            raise ValueError(f"{path}: corner {path.stem} is given twice")
        corners.add(path.stem)
        for name, value, form in corner_budget(path):
            lines.append(f"{path.stem}_{name} = {value:{form}}")
    return lines

# ==============================================================================
# Command line
# ==============================================================================


def main(argv=None):
    parser = argparse.ArgumentParser(description="V_CS and bitline energy from the C_BL bench")
    parser.add_argument("files", nargs="+", help="bench output, one file per corner")
    args = parser.parse_args(argv)
    try:
        lines = budget_lines(args.files)
    except (OSError, ValueError, TypeError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
