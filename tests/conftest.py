# ------------------------------------------------------------------------------
# conftest.py    shared test set-up
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


# ==============================================================================
# ngspice runs of the benches
# ==============================================================================

def kit_library():
    """The kit's combined library, failing the test when the kit or ngspice is missing."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set")
    library = Path(kit) / LIBRARY
    if not library.is_file():
        pytest.fail(f"no {library}")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return library


def reported(returncode, text):
    """Whether an ngspice run failed or printed an error.

    A figure such as errors = 0 is no error message.
    """
    return returncode != 0 or re.search(r"^\s*error\b", text, re.M | re.I) is not None


def figure(text, name):
    """The one finite value printed as name = value, failing the test otherwise."""
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        pytest.fail(f"{name} printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        pytest.fail(f"{name} = {values[0]}")
    if not math.isfinite(value):
        pytest.fail(f"{name} = {values[0]}")
    return value
