#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# read_path.py    read energy from VDDCS over the hand value
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kimlo.analysis import energy_ratio  # noqa: E402

GROUPS  = 8
FIGURES = ("e_vddcs1_fj", "c_share_ff", "vcs_share_v")
FEMTO   = 1e-15


class PostError(Exception):
    """A log or a setting that leaves the ratio without a value."""


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise PostError(f"{name} = {text} is not finite")
    return value


def figures(log):
    """The deck's figures needed for the ratio, each printed exactly once."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
        if len(values) != 1:
            raise PostError(f"{name} printed {len(values)} times in the deck's log")
        found[name] = number(name, values[0])
    return found


def ratio(found, vdd):
    """e_vddcs1_fj over M*C*V_CS*VDD, with C = c_share_ff and V_CS = vcs_share_v."""
    try:
        return energy_ratio(found["e_vddcs1_fj"] * FEMTO, GROUPS, found["c_share_ff"] * FEMTO,
                            found["vcs_share_v"], vdd)
    except (TypeError, ValueError) as error:
        raise PostError(str(error)) from None


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        vdd = number("SIGNOFF_VDD", os.environ.get("SIGNOFF_VDD", ""))
        try:
            log = (Path(folder) / "run.log").read_text()
        except OSError as error:
            raise PostError(f"no deck log: {error}") from None
        value = ratio(figures(log), vdd)
    except PostError as error:
        print(f"read_path.py: {error}", file=sys.stderr)
        return 1
    print(f"vddcs_hand_ratio = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
