# ------------------------------------------------------------------------------
# test_read_path_bench.py    figures and failures of the read path bench
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, figure, reported
from kimlo.cells import share_row as sh

BENCH = ROOT / "benches" / "read_path.sp"
POST  = ROOT / "benches" / "read_path.py"
VDD   = 1.8
RUNS  = 3

C_IN        = 25.0                    # fF
C_BL        = 15.0                    # fF
C_REF       = 8.0                     # fF
RAMP        = 2e-6 * 0.5e-9 / 1e-15   # fC
RAMP_WINDOW = 0.6e-9                  # s
EVALUATE    = 1.5e-9                  # s, word line high between its edges' half points

# control line, load on it (fF)
CONTROL = {
    "y":    1.0,
    "pd":   1.5,
    "pch":  2.0,
    "pchb": 2.5,
    "cs":   3.0,
    "csb":  3.5,
    "wl":   4.0,
    "saeb": 4.5,
}

# row and bitline of each read, in order
READS = ((1, 2), (5, 0), (2, 3))

# The kit's two devices become ideal switches, so that the lumped groups carry
# only the bench's capacitors and no run loads the kit.
KIT_STUBS = """\
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
BCH    d     s     I = 1m * w * max(0, min(1, V(g, b) - 0.5)) * V(d, s)
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
.ends sky130_fd_pr__pfet_01v8
"""

# The amplifier decides at V_IN = V_REF/2 while SAEB is low and holds its bit
# on q, which DOUT follows between low and high fractions of the supply.
AMPLIFIER = """\
.subckt amplifier VIN VREF SAEB DOUT DONE VDD VSS
BEN    en      VSS   V = max(0, min(1, 1 - V(SAEB, VSS) / V(VDD, VSS)))
BBIT   bit     VSS   V = 0.5 * (1 + tanh((V(VIN, VSS) - 0.5 * V(VREF, VSS)) / 5m))
BTAIL  {tail:6}  VSS   V = V(VDD, VSS) * V(en, VSS)
BXA    xa      VSS   V = V({tail}, VSS) * V(bit, VSS)
BXB    xb      VSS   V = V({tail}, VSS) * (1 - V(bit, VSS))
BQ     VSS     q     I = 1m * V(en, VSS) * (V(bit, VSS) - V(q, VSS))
CQ     q       VSS   10f
RQ     q       VSS   1T
BOUT   DOUT    VSS   V = {dout}
BDONE  DONE    VSS   V = V({tail}, VSS)
.ends amplifier
"""

LATCHED = "V(VDD, VSS) * ({low} + ({high} - {low}) * V(q, VSS))"


def on(net):
    """A control as a fraction of the supply, clipped to 0..1."""
    return f"max(0, min(1, V({net}, VSS) / V(VDD, VSS)))"


def ports():
    rows = " ".join(f"WL{row}" for row in range(32))
    return (f"{rows} PD0 PD1 PD2 PD3 Y0 Y1 Y2 Y3 PCH PCHB CS CSB SAEB VIN VREF TR XR "
            "DOUT DONE VDD VDDCS VSS")


def stand_in(ones=(True, False, True), vref_vin=(0.0, 0.0), vddcs=(0.0, 0.0), vdd=(0.0, 0.0),
             floor=0.0, leak=0.0, held=False, tail="t", dout=None, low=0.0, high=1.0):
    """A read_slice of ideal switches and capacitors with known answers.

    ones holds the bit of each read, vref_vin the V_REF less V_IN (V) that the
    share switch leaves in the reads of 0 and 1, and vddcs and vdd the extra
    capacitance (fF) that each of those reads charges from its supply when its
    word line rises. A stored 0 pulls its bitline to floor, and a stored 1
    draws leak (A) from it while its word line is high.
    """
    lines = [".subckt read_slice " + ports(),
             "X1     VIN   VREF  SAEB DOUT DONE VDD VSS amplifier"]

    # normalised controls
    for net in [f"Y{j}" for j in range(4)] + [f"PD{j}" for j in range(4)] + ["PCH", "PCHB", "CS"]:
        lines.append(f"BON{net} on{net} VSS V = {on(net)}")
    for row, _ in READS:
        lines.append(f"BONWL{row} onWL{row} VSS V = {on(f'WL{row}')}")

    # bitlines, pulldowns and mux
    for j in range(4):
        lines += [f"CBL{j}   BL{j}  VSS   {C_BL}f",
                  f"BPD{j}   BL{j}  VSS   I = 1m * V(onPD{j}, VSS) * V(BL{j}, VSS)",
                  f"BY{j}    BL{j}  VIN   I = 1m * V(onY{j}, VSS) * V(BL{j}, VIN)"]

    # cells of the three reads
    for (row, line), one in zip(READS, ones):
        if one:
            lines.append(f"BCELL{row} BL{line} VSS I = {leak} * V(onWL{row}, VSS)")
        else:
            lines.append(f"BCELL{row} BL{line} VSS I = 1m * V(onWL{row}, VSS) * (V(BL{line}, VSS) - {floor})")

    # share, reset and precharge
    offset = f"({vref_vin[0]} * (1 - u(time - 12n)) + {vref_vin[1]} * u(time - 12n))"
    lines += [f"CIN    VIN   VSS   {C_IN}f",
              "BRS    VIN   VSS   I = 1m * V(onPCH, VSS) * V(VIN, VSS)",
              f"BSW    VREF  VIN   I = 1m * V(onCS, VSS) * (V(VREF, VIN) - {offset})",
              f"CREF   VREF  VSS   {C_REF}f",
              "BPC    VDDCS VREF  I = 1m * (1 - V(onPCHB, VSS)) * V(VDDCS, VREF)"]
    if held:
        lines.append("VHOLD  VIN   VSS   0")

    # supply charge of each measured read
    for read, row in ((0, 5), (1, 2)):
        for supply, extra in (("VDDCS", vddcs), ("VDD", vdd)):
            node = f"{supply.lower()}{read}"
            if extra[read]:
                lines += [f"BX{node} {supply} {node} I = 1m * V(onWL{row}, VSS) * V({supply}, {node})",
                          f"CX{node} {node} VSS {extra[read]}f",
                          f"RX{node} {node} VSS 1T"]

    # control loads
    loads = [("Y", CONTROL["y"], 4), ("PD", CONTROL["pd"], 4), ("WL", CONTROL["wl"], 32)]
    for prefix, value, count in loads:
        lines += [f"C{prefix}{i} {prefix}{i} VSS {value}f" for i in range(count)]
    lines += [f"C{net} {net} VSS {CONTROL[net.lower()]}f" for net in ("PCH", "PCHB", "CS", "CSB", "SAEB")]

    lines.append(".ends read_slice")
    amplifier = AMPLIFIER.format(tail=tail, dout=dout or LATCHED.format(low=low, high=high))
    return amplifier + "\n".join(lines) + "\n"


DEAREST = {
    "vddcs0": dict(vddcs=(30.0, 0.0), vdd=(0.0, 20.0)),
    "vddcs1": dict(vddcs=(0.0, 30.0), vdd=(20.0, 0.0)),
}

SKEWED = {
    "vref0": dict(vref_vin=(0.012, -0.005)),
    "vref1": dict(vref_vin=(0.005, -0.012)),
}

CASES = {
    "right":       dict(),
    "leaky":       dict(leak=0.4e-6, floor=0.01),
    **DEAREST,
    **SKEWED,
    "stuck_low":   dict(dout="0"),
    "stuck_high":  dict(dout="V(VDD, VSS)"),
    "wrong_read":  dict(ones=(True, True, True)),
    "near_half":   dict(low=0.49, high=0.51),
    "past_half":   dict(low=0.51, high=0.49),
    "held":        dict(held=True),
    "slow_rise":   dict(leak=1.5e-6),
    "falling":     dict(leak=1.75e-6),
    "no_tail":     dict(tail="tail"),
}


def deck(folder, case):
    """Write the bench around a stand-in slice and return the deck's path."""
    body = BENCH.read_text().split("\n", 1)[1]
    path = folder / "read_path.sp"
    path.write_text(f"* read path bench, stand-in slice\n.param vdd={VDD}\n.temp 27\n"
                    f"{KIT_STUBS}{stand_in(**case)}{body}")
    return path


def simulate(path):
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    (path.parent / "run.log").write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Code, output and folder of every case, three runs at a time."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    paths = {name: deck(tmp_path_factory.mktemp(name), case) for name, case in CASES.items()}
    with ThreadPoolExecutor(RUNS) as pool:
        done = dict(zip(paths, pool.map(simulate, paths.values())))
    return {name: (*done[name], paths[name].parent) for name in CASES}


def clean(runs, name):
    returncode, text, _ = runs[name]
    assert not reported(returncode, text), text[-2000:]
    return text


def printed(text, name):
    return re.search(rf"^{name}\s*=\s*\S", text, re.M) is not None


# ==============================================================================
# Capacitance that shares
# ==============================================================================

def test_share_capacitance(runs):
    text = clean(runs, "right")
    assert figure(text, "c_share_ff") == pytest.approx(C_IN + C_BL, rel=0.02)


def test_slow_rise_gives_its_figure(runs):
    text = clean(runs, "slow_rise")
    rise = (RAMP - CASES["slow_rise"]["leak"] * RAMP_WINDOW / 1e-15) / (C_IN + C_BL)
    assert figure(text, "c_share_ff") == pytest.approx(RAMP / rise, rel=0.05)


# ==============================================================================
# Wrong reads
# ==============================================================================

@pytest.mark.parametrize("case, errors", [
    ("right", 0), ("stuck_low", 2), ("stuck_high", 1), ("wrong_read", 1),
    ("near_half", 0), ("past_half", 3),
])
def test_errors(runs, case, errors):
    assert figure(clean(runs, case), "errors") == errors


# ==============================================================================
# Sharing voltage and the read of 0
# ==============================================================================

def test_sharing_voltage(runs):
    text = clean(runs, "right")
    vcs = figure(text, "vcs_v")
    assert vcs > 0.05
    assert figure(text, "vcs_share_v") == pytest.approx(vcs, rel=1e-3)


def test_share_ends_before_evaluate(runs):
    text = clean(runs, "leaky")
    drop = CASES["leaky"]["leak"] * EVALUATE / 1e-15 / (C_IN + C_BL)
    assert figure(text, "vcs_share_v") - figure(text, "vcs_v") == pytest.approx(drop, rel=0.02)


def test_zero_level(runs):
    text = clean(runs, "leaky")
    assert figure(text, "vin0_frac") == pytest.approx(CASES["leaky"]["floor"] / figure(text, "vcs_v"), rel=0.01)


@pytest.mark.parametrize("case", SKEWED)
def test_largest_vref_vin(runs, case):
    text = clean(runs, case)
    expected = [1000 * value for value in CASES[case]["vref_vin"]]
    reads = [figure(text, "vref_vin0_mv"), figure(text, "vref_vin1_mv")]
    assert reads == pytest.approx(expected, abs=0.05)
    assert figure(text, "vref_vin_mv") == pytest.approx(max(expected, key=abs), abs=0.05)


# ==============================================================================
# Energy
# ==============================================================================

@pytest.mark.parametrize("case", DEAREST)
def test_largest_read(runs, case):
    text = clean(runs, case)
    for supply in ("vddcs", "vdd"):
        extra = CASES[case][supply]
        reads = [figure(text, f"e_{supply}{read}_fj") for read in (0, 1)]
        assert reads[1] - reads[0] == pytest.approx(VDD ** 2 * (extra[1] - extra[0]), rel=0.01)
        assert figure(text, f"e_{supply}_fj") == pytest.approx(max(reads), rel=1e-6)


@pytest.mark.parametrize("line", CONTROL)
def test_control_energy(runs, line):
    assert figure(clean(runs, "right"), f"e_{line}_fj") == pytest.approx(VDD ** 2 * CONTROL[line], rel=0.01)


# ==============================================================================
# Missing motion and probes
# ==============================================================================

@pytest.mark.parametrize("case, name", [
    ("held", "c_share_ff"), ("held", "vin0_frac"), ("falling", "c_share_ff"),
])
def test_void(runs, case, name):
    returncode, text, _ = runs[case]
    assert reported(returncode, text)
    assert not printed(text, name)


def test_missing_probe(runs):
    returncode, text, _ = runs["no_tail"]
    assert reported(returncode, text)
    assert not printed(text, "errors")


# ==============================================================================
# Post script
# ==============================================================================

def post(folder, log=None, vdd=str(VDD), directory=True):
    if log is not None:
        (folder / "run.log").write_text(log)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_VDD"] = vdd
    if directory:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


KNOWN = "e_vddcs1_fj = 100\nc_share_ff = 40\nvcs_share_v = 0.2\n"


def test_post_known_ratio(tmp_path):
    done = post(tmp_path, KNOWN)
    assert done.returncode == 0, done.stderr
    # 100 fJ over 8 x 40 fF x 0.2 V x 1.8 V = 115.2 fJ
    assert figure(done.stdout, "vddcs_hand_ratio") == pytest.approx(0.868056, rel=1e-5)


def test_post_on_bench_log(runs):
    text = clean(runs, "right")
    done = post(runs["right"][2])
    assert done.returncode == 0, done.stderr
    hand = figure(text, "e_vddcs1_fj") / (8 * figure(text, "c_share_ff") * figure(text, "vcs_share_v") * VDD)
    assert figure(done.stdout, "vddcs_hand_ratio") == pytest.approx(hand, rel=1e-5)


@pytest.mark.parametrize("log", [
    KNOWN.replace("c_share_ff = 40\n", ""),
    KNOWN.replace("= 40", "= abc"),
    KNOWN.replace("= 40", "= nan"),
    KNOWN.replace("= 40", "= 4 0"),
    KNOWN.replace("= 40", "= 0"),
    KNOWN.replace("= 40", "= -40"),
    KNOWN + "c_share_ff = 41\n",
    "",
])
def test_post_rejects_log(tmp_path, log):
    done = post(tmp_path, log)
    assert done.returncode != 0
    assert not printed(done.stdout, "vddcs_hand_ratio")


@pytest.mark.parametrize("vdd", ["", "abc", "0", "inf"])
def test_post_rejects_supply(tmp_path, vdd):
    done = post(tmp_path, KNOWN, vdd=vdd)
    assert done.returncode != 0
    assert not printed(done.stdout, "vddcs_hand_ratio")


def test_post_needs_log(tmp_path):
    assert post(tmp_path).returncode != 0
    assert post(tmp_path, KNOWN, directory=False).returncode != 0


# ==============================================================================
# Lumped groups against the drawn rows
# ==============================================================================

def lumped(name):
    """(w, l, m) of a lumped kit device of the bench."""
    text = BENCH.read_text()
    match = re.search(rf"^{name}\s.*\bw=(\S+) l=(\S+) m=(\d+)", text, re.M)
    if match is None:
        pytest.fail(f"no lumped {name} in {BENCH.name}")
    return float(match.group(1)), float(match.group(2)), int(match.group(3))


def test_lumped_share_devices_follow_the_row():
    assert lumped("XSWX") == (0.42, pytest.approx(sh.SWITCH_L), 14)
    assert lumped("XD1X") == (0.42, pytest.approx(sh.DUMMY_VIN_L), 7)
    assert lumped("XD2X") == (0.42, pytest.approx(sh.DUMMY_VREF_L), 7)


def test_error_figure_is_no_error_message():
    assert not reported(0, "errors = 0.0\n")
    assert reported(0, "Error: no such vector v(vin)\n")
    assert reported(1, "errors = 0.0\n")
