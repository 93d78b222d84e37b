# ------------------------------------------------------------------------------
# test_sense_bench.py    energy, timing and failures of the sense bench
# ------------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import ROOT, figure, kit_library, reported

BENCH   = ROOT / "benches" / "sense.sp"
VDD     = 1.8
C_SAEB  = 2.0
C_DOUT  = 10.0
C_LATCH = 0.1

# Each read draws from VDD the charge of one capacitor for its data (c_one or
# c_zero) and one for its history: after_read when SAEB was low a few ns ago,
# after_standby when it has been high for 1 us. The history is a node that
# SAEB charges and that decays over 100 ns. The latch draws c_latch at every
# set or reset, beside the charge of DOUT's load.
STAND_IN = """\
.subckt sense_amp VIN VREF SAEB DOUT DONE VDD VSS
BEN    en    VSS   V = max(0, min(1, 1 - 2 * V(SAEB, VSS) / V(VDD, VSS)))
BON    on    VSS   V = max(0, 2 * V(en, VSS) - 1)
BOFF   off   VSS   V = max(0, 1 - 2 * V(en, VSS))
BBIT   bit   VSS   V = 0.5 * (1 + tanh((V(VIN, VSS) - 0.5 * V(VREF, VSS)) / 5m))
BONE   VSS   one   I = 50u * (V(VDD, VSS) * V(en, VSS) * V(bit, VSS) - V(one, VSS))
BZERO  VSS   zero  I = 50u * (V(VDD, VSS) * V(en, VSS) * (1 - V(bit, VSS)) - V(zero, VSS))
CONE   one   VSS   10f
CZERO  zero  VSS   10f
BONEB  oneb  VSS   V = V(VDD, VSS) - V(one, VSS)
BZEROB zerob VSS   V = V(VDD, VSS) - V(zero, VSS)
BDONE  DONE  VSS   V = {done}
XL     oneb  zerob {dout} VDD VSS latch
{held}RHELD  DOUT  VSS   1k
CSAEB  SAEB  VSS   {c_saeb}f
BM     VSS   m     I = 1m * V(on, VSS) * (1 - V(m, VSS))
CM     m     VSS   1p
RM     m     VSS   100k
BMS    VSS   ms    I = 10m * V(off, VSS) * (V(m, VSS) - V(ms, VSS))
CMS    ms    VSS   1p
RMS    ms    VSS   1T
BRUN   run   VSS   V = 0.5 * (1 + tanh((V(ms, VSS) - 0.5) / 50m))
BA1    VDD   a1    I = 1m * V(on, VSS) * V(bit, VSS) * max(0, V(VDD, VSS) - V(a1, VSS))
BA1D   a1    VSS   I = 1m * V(off, VSS) * V(a1, VSS)
CA1    a1    VSS   {c_one}f
RA1    a1    VSS   1T
BA0    VDD   a0    I = 1m * V(on, VSS) * (1 - V(bit, VSS)) * max(0, V(VDD, VSS) - V(a0, VSS))
BA0D   a0    VSS   I = 1m * V(off, VSS) * V(a0, VSS)
CA0    a0    VSS   {c_zero}f
RA0    a0    VSS   1T
BAR    VDD   ar    I = 1m * V(on, VSS) * max(0, V(VDD, VSS) * V(run, VSS) - V(ar, VSS))
BARD   ar    VSS   I = 1m * V(off, VSS) * V(ar, VSS)
CAR    ar    VSS   {after_read}f
RAR    ar    VSS   1T
BAS    VDD   ast   I = 1m * V(on, VSS) * max(0, V(VDD, VSS) * (1 - V(run, VSS)) - V(ast, VSS))
BASD   ast   VSS   I = 1m * V(off, VSS) * V(ast, VSS)
CAS    ast   VSS   {after_standby}f
RAS    ast   VSS   1T
.ends sense_amp
.subckt latch SN RN DOUT VDD VSS
BSET   set   VSS   V = max(0, min(1, 1 - 2 * V(SN, VSS) / V(VDD, VSS)))
BRST   rst   VSS   V = max(0, min(1, 1 - 2 * V(RN, VSS) / V(VDD, VSS)))
BACT   act   VSS   V = max(0, 2 * max(V(set, VSS), V(rst, VSS)) - 1)
BIDLE  idle  VSS   V = max(0, 1 - 2 * max(V(set, VSS), V(rst, VSS)))
BQ     VSS   q     I = 1m * (V(set, VSS) * (1 - V(q, VSS)) - V(rst, VSS) * V(q, VSS))
CQ     q     VSS   10f
RQ     q     VSS   1T
BUP    VDD   DOUT  I = 1m * max(0, V(VDD, VSS) * V(q, VSS) - V(DOUT, VSS))
BDN    DOUT  VSS   I = 1m * max(0, V(DOUT, VSS) - V(VDD, VSS) * V(q, VSS))
RDOUT  DOUT  VSS   1T
BX     VDD   x     I = 1m * V(act, VSS) * max(0, V(VDD, VSS) - V(x, VSS))
BXD    x     VSS   I = 1m * V(idle, VSS) * V(x, VSS)
CX     x     VSS   {c_latch}f
RX     x     VSS   1T
.ends latch
"""

NAND = "V(VDD, VSS) * (1 - V(zerob, VSS) * V(oneb, VSS) / V(VDD, VSS) ** 2)"

DEAREST = {
    "one":     dict(c_one=30, c_zero=10, after_read=10, after_standby=0.1),
    "zero":    dict(c_one=10, c_zero=40, after_read=10, after_standby=0.1),
    "standby": dict(c_one=20, c_zero=10, after_read=0.1, after_standby=30),
}

CASES = {
    **DEAREST,
    "latch":      dict(DEAREST["one"], c_latch=50),
    "dout_held":  dict(DEAREST["one"], dout="held", held=""),
    "no_done":    dict(DEAREST["one"], done="0"),
    "no_zerob":   dict(DEAREST["one"], probe=False),
}


def deck(folder, c_one, c_zero, after_read, after_standby, c_latch=C_LATCH, dout="DOUT", held="*",
         done=NAND, probe=True):
    """Write the bench around a stand-in amplifier and return the deck's path."""
    library = kit_library()

    stand_in = STAND_IN.format(c_one=c_one, c_zero=c_zero, after_read=after_read,
                               after_standby=after_standby, c_latch=c_latch, c_saeb=C_SAEB,
                               dout=dout, held=held, done=done)
    if not probe:
        stand_in = stand_in.replace("zerob", "zbar")
    body = BENCH.read_text().split("\n", 1)[1]
    path = folder / "sense.sp"
    path.write_text(f'* sense bench, stand-in amplifier\n.lib "{library}" tt\n.param vdd={VDD}\n.temp 27\n'
                    f"{stand_in}{body}")
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Code and output of every case, started together because loading the kit takes most of a run."""
    started = {}
    for name, case in CASES.items():
        path = deck(tmp_path_factory.mktemp(name), **case)
        with open(path.with_suffix(".log"), "w") as log:
            started[name] = path, subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent,
                                                   stdout=log, stderr=subprocess.STDOUT)
    finished = {}
    for name, (path, process) in started.items():
        finished[name] = process.wait(), path.with_suffix(".log").read_text()
    return finished


def printed(text, name):
    return re.search(rf"^{name}\s*=\s*\S", text, re.M) is not None


def figures(runs, name):
    returncode, text = runs[name]
    assert not reported(returncode, text), text[-2000:]
    assert figure(text, "read_ok") == 1
    return {read: figure(text, f"energy_{read}_fj") for read in ("one", "zero", "standby")}, text


# ==============================================================================
# Energy
# ==============================================================================

@pytest.mark.parametrize("dearest", DEAREST)
def test_largest_read(runs, dearest):
    energies, text = figures(runs, dearest)
    case = DEAREST[dearest]
    expected = {
        "one":     case["c_one"] + case["after_read"] + C_SAEB,
        "zero":    case["c_zero"] + case["after_read"] + C_SAEB,
        "standby": case["c_one"] + case["after_standby"] + C_SAEB,
    }
    for read, charge in expected.items():
        assert energies[read] == pytest.approx(VDD ** 2 * charge, rel=0.01)
    assert max(energies, key=energies.get) == dearest
    assert sorted(energies.values())[1] < 0.9 * energies[dearest]
    assert figure(text, "energy_fj") == pytest.approx(energies[dearest], rel=1e-6)


def test_latch_subtracted(runs):
    energies, text = figures(runs, "one")
    heavy, heavy_text = figures(runs, "latch")
    assert figure(heavy_text, "energy_fj") == pytest.approx(figure(text, "energy_fj"), abs=0.5)
    for read in energies:
        assert heavy[read] == pytest.approx(energies[read], abs=0.5)
    extra = VDD ** 2 * (CASES["latch"]["c_latch"] - C_LATCH)
    assert figure(heavy_text, "latch_one_fj") == pytest.approx(figure(text, "latch_one_fj") + extra, rel=0.01)
    assert figure(heavy_text, "latch_zero_fj") == pytest.approx(figure(text, "latch_zero_fj") + extra, rel=0.01)
    assert figure(text, "latch_one_fj") == pytest.approx(VDD ** 2 * (C_DOUT + C_LATCH), rel=0.01)


# ==============================================================================
# Missing edges and probes
# ==============================================================================

@pytest.mark.parametrize("case, name", [("dout_held", "dout_ns"), ("no_done", "done_ns")])
def test_missing_edge(runs, case, name):
    returncode, text = runs[case]
    assert reported(returncode, text)
    assert not printed(text, name)


def test_missing_probe(runs):
    returncode, text = runs["no_zerob"]
    assert reported(returncode, text)
    assert not printed(text, "energy_fj")
