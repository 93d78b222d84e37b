# ------------------------------------------------------------------------------
# test_offset_bench.py    trip search of the offset bench, ideal amplifier
# ------------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import ROOT, figure, kit_library, reported

BENCH   = ROOT / "benches" / "offset.sp"
LIMIT   = 0.40

# The search halves 16 uA seven times and draws for 1.0 ns from V_IN, which carries
# at least the 14.2 fF of its bitline, so the last bracket spans at most 8.8 mV.
# The stand-in's own edge adds up to 1 mV.
STEPS     = 7
SPAN      = 16e-6
DRAW_TIME = 1.0e-9
C_BL      = 14.2e-15
BRACKET   = SPAN / 2 ** STEPS * DRAW_TIME / C_BL
EDGE      = 1e-3

# The stand-in decides while SAEB is high and holds once it falls, because its
# outputs then couple onto V_REF through the lumped P4 gates. Node share keeps
# V_IN from before the draw, which is V_CS.
STAND_IN = """\
.subckt sense_amp VIN VREF SAEB DOUT DONE VDD VSS
BSHARE VSS   share I = 1m * (time < 0.98e-9 ? 1 : 0) * (V(VIN, VSS) - V(share, VSS))
CSHARE share VSS   1f
RSHARE share VSS   1T
BHOLD  VSS   hold  I = 1m * max(0, min(1, 2 * V(SAEB, VSS) / V(VDD, VSS) - 1))
+ * (V(VDD, VSS) * 0.5 * (1 + tanh((V(VIN, VSS) - ({threshold})) / {edge})) - V(hold, VSS))
CHOLD  hold  VSS   1f
RHOLD  hold  VSS   1T
{one}BONE   one   VSS   V = V(hold, VSS) * max(0, min(1, 1 - 2 * V(SAEB, VSS) / V(VDD, VSS)))
BZERO  zero  VSS   V = (V(VDD, VSS) - V(hold, VSS)) * max(0, min(1, 1 - 2 * V(SAEB, VSS) / V(VDD, VSS)))
RT     t     VDD   1k
RXA    xa    VDD   1k
RXB    xb    VDD   1k
RDOUT  DOUT  hold  1k
RDONE  DONE  VSS   1k
.ends sense_amp
"""

CENTRED = "0.5 * V(VREF, VSS)"


def run(folder, threshold, one=True):
    """Return code and output of the bench around a stand-in tripping at threshold."""
    library = kit_library()

    stand_in = STAND_IN.format(threshold=threshold, edge=EDGE, one="" if one else "*")
    body = BENCH.read_text().split("\n", 1)[1]
    deck = folder / "offset.sp"
    deck.write_text(f'* offset bench, ideal amplifier\n.lib "{library}" tt\n.param vdd=1.8\n.temp 27\n'
                    f"{stand_in}{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def offset(folder, threshold):
    """V_CS, V_REF and offset_frac of a run that reported no error."""
    returncode, text = run(folder, threshold)
    assert not reported(returncode, text), text[-2000:]
    vcs = figure(text, "vcs_v")
    return vcs, vcs + figure(text, "vref_vin_mv") / 1000, figure(text, "offset_frac")


def tolerance(vcs):
    return (BRACKET / 2 + EDGE) / vcs


# ==============================================================================
# Search constants
# ==============================================================================

def test_resolution_matches_bench():
    text = BENCH.read_text()
    assert re.search(rf"^repeat {STEPS}$", text, re.M)
    assert re.search(r"^set high = 16e-6$", text, re.M)
    assert re.search(r"^CBL\s+VIN VSS 14\.2f$", text, re.M)
    assert re.search(r"^IDRAW VIN 0 PWL\(0 0 1\.0n 0 1\.01n \{idraw\} 2\.0n \{idraw\} 2\.01n 0\)$", text, re.M)
    assert BRACKET == pytest.approx(8.8e-3, abs=0.05e-3)


def test_stand_ins_follow_the_cell():
    # the seven lumped amplifiers carry the cell's balance loads and input quad
    from kimlo.cells import sense_amp as sa
    text = BENCH.read_text()
    loads = re.search(r"^XBLX VDD VINX VDD VDD \S+ w=(\S+) l=0\.25$", text, re.M)
    assert loads and float(loads.group(1)) == pytest.approx(7 * sa.BALANCE_COUNT * 1.0)
    assert len(re.findall(r"^XP4[A-G] XBC VREF TC VDD \S+ w=1 l=0\.25$", text, re.M)) == 7
    assert re.search(r"^XINX XAC VINX TC VDD \S+ w=14 l=0\.25$", text, re.M)


@pytest.mark.parametrize("text", ["", "offset_frac = nan\n", "offset_frac = failed\n",
                                  "offset_frac = 0.1\noffset_frac = 0.2\n", "offset_frac_low = 0.1\n"])
def test_figure_rejects(text):
    with pytest.raises(pytest.fail.Exception):
        figure(text, "offset_frac")


# ==============================================================================
# Trip search
# ==============================================================================

def test_centred(tmp_path):
    vcs, vref, value = offset(tmp_path, CENTRED)
    expected = (vref - vcs) / (2 * vcs)
    assert abs(expected) < 0.1
    assert value == pytest.approx(expected, abs=tolerance(vcs))


@pytest.mark.parametrize("shift", [0.45, -0.45])
def test_shift_past_limit(tmp_path, shift):
    vcs, _, value = offset(tmp_path, f"{0.5 + shift:g} * V(share, VSS)")
    assert value == pytest.approx(shift, abs=tolerance(vcs))
    assert abs(value) > LIMIT and value * shift > 0


@pytest.mark.parametrize("threshold", ["-V(VDD, VSS)", "2 * V(VDD, VSS)"],
                         ids=["always_one", "always_zero"])
def test_unclosed_bracket(tmp_path, threshold):
    returncode, text = run(tmp_path, threshold)
    printed = re.search(r"^offset_frac\s*=\s*\S", text, re.M) is not None
    assert reported(returncode, text)
    assert not printed


def test_missing_probe(tmp_path):
    returncode, text = run(tmp_path, CENTRED, one=False)
    printed = re.search(r"^offset_frac\s*=", text, re.M) is not None
    assert not printed or reported(returncode, text)


# ==============================================================================
# Tools, for every bench deck that the tests run
# ==============================================================================

@pytest.mark.parametrize("kit", [None, "/nokit"])
def test_needs_kit(tmp_path, monkeypatch, kit):
    if kit is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", kit)
    with pytest.raises(pytest.fail.Exception):
        kit_library()


def test_needs_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception):
        kit_library()
