# ------------------------------------------------------------------------------
# test_cbl.py    bitline capacitance bench of tiles and arrays
# ------------------------------------------------------------------------------

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("cbl", ROOT / "benches" / "cbl.py")
cbl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cbl)

PORTS   = [f"WL{row}" for row in range(32)] + ["BL0", "BL1", "BL2", "BL3", "BLD", "VSS"]
NETLIST = f"* tile\n.subckt rom_tile_32x4 {' '.join(PORTS)}\n.ends rom_tile_32x4\n"
TT      = cbl.Corner("tt", "tt", 1.8, 27.0)
SS_COLD = cbl.Corner("ss_cold", "ss", 1.62, -40.0)


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "tile.spice"
    path.write_text(NETLIST)
    return path


def values(value):
    return {(tile, line, band): value for tile in cbl.TILES for line in cbl.LINES for band in cbl.BANDS}


# ==============================================================================
# Measure
# ==============================================================================

def test_parse_value():
    assert cbl.parse("c_bl0_share         =  1.38700e+01\n", "c_bl0_share") == pytest.approx(13.87)


@pytest.mark.parametrize("log", ["", "c_bl0_share = failed\n", "c_bl0_share = -1.0\n", "c_bl0_share = 0\n",
                                 "c_bl0_share_low = 1.0\n"])
def test_parse_rejects(log):
    with pytest.raises(cbl.BenchError):
        cbl.parse(log, "c_bl0_share")


# ==============================================================================
# Subcircuit
# ==============================================================================

def test_subcircuit(netlist):
    assert cbl.read_subcircuit(netlist) == ("rom_tile_32x4", PORTS)


def test_subcircuit_continued(tmp_path):
    path = tmp_path / "tile.spice"
    path.write_text(f".subckt rom_tile_32x4_inverted {' '.join(PORTS[:20])}\n+ {' '.join(PORTS[20:])}\n.ends\n")
    assert cbl.read_subcircuit(path) == ("rom_tile_32x4_inverted", PORTS)


@pytest.mark.parametrize("text", ["* empty\n", NETLIST + NETLIST.replace("32x4", "16x4"),
                                  NETLIST.replace(" BLD", "")])
def test_subcircuit_rejects(tmp_path, text):
    path = tmp_path / "tile.spice"
    path.write_text(text)
    with pytest.raises(cbl.BenchError):
        cbl.read_subcircuit(path)


def test_missing_netlist(tmp_path):
    with pytest.raises(cbl.BenchError):
        cbl.read_subcircuit(tmp_path / "none.spice")


# ==============================================================================
# Deck
# ==============================================================================

def test_deck_instance(netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = cbl.deck(netlist, "rom_tile_32x4", PORTS, TT).splitlines()
    instances = [row.split() for row in text if row.startswith("X")]
    assert len(instances) == 1
    assert instances[0][-1] == "rom_tile_32x4"
    assert instances[0][1:-1] == [port.lower() if port in cbl.LINES else "0" for port in PORTS]
    for line in cbl.LINES:
        node = line.lower()
        assert f"R{node} {node} 0 0.001" in text and f"I{node} 0 {node} DC 0" in text


def test_deck_ramps_one_line_at_a_time(netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = cbl.deck(netlist, "rom_tile_32x4", PORTS, TT)
    ramps = text.split("\ntran ")
    assert len(ramps) == len(cbl.LINES) + 1
    for line, before, after in zip(cbl.LINES, ramps, ramps[1:]):
        node = line.lower()
        assert f"alter R{node} r=1e+15\nalter I{node} dc=5e-06" in before
        assert f"alter R{node} r=0.001\nalter I{node} dc=0" in after
        assert after.startswith(f"10p {cbl.stop_ns(TT):.2f}n uic")


def test_deck_bands(netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = cbl.deck(netlist, "rom_tile_32x4", PORTS, TT)
    for node in ("bl0", "bl3", "bld"):
        assert f"meas tran t_{node}_share_low when v({node})=0.05 rise=1" in text
        assert f"meas tran t_{node}_share_high when v({node})=0.15 rise=1" in text
        assert f"meas tran t_{node}_dummy_low when v({node})=0.2 rise=1" in text
        assert f"meas tran t_{node}_dummy_high when v({node})=1.8 rise=1" in text
        assert f"let c_{node}_share = 5e-06*(t_{node}_share_high-t_{node}_share_low)/0.1*1e15" in text
        assert f"print c_{node}_share" in text and f"print c_{node}_dummy" in text


def test_deck_corner(netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = cbl.deck(netlist, "rom_tile_32x4", PORTS, SS_COLD).splitlines()
    assert '.lib "/pdk/sky130A/libs.tech/combined/sky130.lib.spice" ss' in text
    assert ".temp -40" in text
    assert "set num_threads=1" in text
    assert "meas tran t_bl1_dummy_high when v(bl1)=1.62 rise=1" in text


def test_stop_passes_top_supply():
    ff_hot = cbl.Corner("ff_hot", "ff", 1.98, 85.0)
    assert cbl.stop_ns(ff_hot) > 1.3 * 14.5e-15 * 1.98 / cbl.CURRENT * 1e9


def test_deck_needs_kit(netlist, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(cbl.BenchError):
        cbl.deck(netlist, "rom_tile_32x4", PORTS, TT)


# ==============================================================================
# Corners and contents
# ==============================================================================

def test_default_corners():
    corners = cbl.read_corners(cbl.LIMITS, cbl.DEFAULT_CORNERS)
    assert [(c.name, c.process, c.vdd, c.temp) for c in corners] == [
        ("tt", "tt", 1.8, 27), ("ss_cold", "ss", 1.62, -40), ("ff_hot", "ff", 1.98, 85)]


def test_unknown_corner():
    with pytest.raises(cbl.BenchError):
        cbl.read_corners(cbl.LIMITS, ["tt", "nokit"])


def test_missing_limits(tmp_path):
    with pytest.raises(cbl.BenchError):
        cbl.read_corners(tmp_path / "none.toml", ["tt"])


def test_corner_without_supply(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(cbl.BenchError):
        cbl.read_corners(path, ["tt"])


def test_line_bits():
    words = [0b0010, 0b0110]
    assert cbl.line_bits("BL1", words, inverted=False) == [1, 1]
    assert cbl.line_bits("BL1", words, inverted=True) == [0, 0]
    assert cbl.line_bits("BL2", words, inverted=True) == [1, 0]
    assert cbl.line_bits("BLD", words, inverted=True) == [0, 0]


def test_hand_counts(monkeypatch):
    calls = []

    def hand_count(bits, band):
        calls.append((tuple(bits), band))
        return {"total": 10e-15 + sum(bits) * 1e-15}

    monkeypatch.setattr(cbl.bitline, "hand_count", hand_count)
    counts = cbl.hand_counts([0b0010, 0b0110], TT)
    assert counts["", "BL1", "share"] == pytest.approx(12)
    assert counts["_inv", "BL1", "dummy"] == pytest.approx(10)
    assert ((1, 1), (0.20, 1.8)) in calls and ((0, 0), (0.05, 0.15)) in calls


# ==============================================================================
# Figures and judge
# ==============================================================================

def test_equal_tiles_pass():
    figures = cbl.corner_figures(values(14.0), values(14.0))
    assert figures["spread_max_pct"] == 0 and figures["ratio_min"] == figures["ratio_max"] == 1
    assert cbl.judge(figures) == []


@pytest.mark.parametrize("inverted, breaches", [(101.99, 0), (102.01, 1)])
def test_spread_limit(inverted, breaches):
    measured = values(100.0)
    measured["_inv", "BL1", "share"] = inverted
    figures = cbl.corner_figures(measured, values(100.0))
    assert len(cbl.judge(figures)) == breaches


def test_spread_either_order():
    forward, backward = values(100.0), values(100.0)
    forward["", "BL2", "dummy"] = 103.0
    backward["_inv", "BL2", "dummy"] = 103.0
    first = cbl.corner_figures(forward, values(100.0))["spread_bl2_dummy_pct"]
    second = cbl.corner_figures(backward, values(100.0))["spread_bl2_dummy_pct"]
    assert first == pytest.approx(second) == pytest.approx(3.0)


@pytest.mark.parametrize("ratio, breaches", [(0.701, 0), (1.299, 0), (0.699, 1), (1.301, 1)])
def test_ratio_limit(ratio, breaches):
    measured = values(100.0)
    measured["", "BLD", "share"] = measured["_inv", "BLD", "share"] = 100.0 * ratio
    figures = cbl.corner_figures(measured, values(100.0))
    assert len([breach for breach in cbl.judge(figures) if breach.startswith("ratio_bld")]) == 2 * breaches


@pytest.mark.parametrize("first, last", [(105.0, 101.0), (101.0, 105.0)])
def test_worst_line_either_order(first, last):
    measured = values(100.0)
    measured["_inv", "BL0", "share"] = first
    measured["_inv", "BLD", "share"] = last
    figures = cbl.corner_figures(measured, values(100.0))
    worst = "bl0" if first > last else "bld"
    assert figures["spread_max_pct"] == pytest.approx(5.0)
    assert figures["ratio_max"] == pytest.approx(1.05)
    assert [breach.split(" ")[0] for breach in cbl.judge(figures)] == [f"spread_{worst}_share_pct"]


def test_least_ratio_either_order():
    for low, high in ((0.8, 0.9), (0.9, 0.8)):
        measured = values(100.0)
        measured["", "BL1", "dummy"] = 100.0 * low
        measured["", "BL3", "dummy"] = 100.0 * high
        measured["_inv", "BL1", "dummy"] = 100.0 * low
        measured["_inv", "BL3", "dummy"] = 100.0 * high
        assert cbl.corner_figures(measured, values(100.0))["ratio_min"] == pytest.approx(0.8)


@pytest.mark.parametrize("name", ["spread_bl2_dummy_pct", "ratio_bl3_inv_share"])
def test_missing_figure_fails(name):
    figures = cbl.corner_figures(values(14.0), values(14.0))
    del figures[name]
    assert cbl.judge(figures) == [f"{name} missing"]


# ==============================================================================
# Whole bench without ngspice
# ==============================================================================

@pytest.fixture
def bench(tmp_path, netlist, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(cbl.bitline, "hand_count", lambda bits, band: {"total": 14e-15})
    inverted = tmp_path / "inverted.spice"
    inverted.write_text(NETLIST.replace("rom_tile_32x4", "rom_tile_32x4_inverted"))
    return [str(netlist), str(inverted), "--corner", "tt", "--out", str(tmp_path / "out")]


def test_bench_writes_figures(bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cbl, "simulate", lambda netlist, corner, folder: {
        (line, band): 14.0 for line in cbl.LINES for band in cbl.BANDS})
    assert cbl.main(bench) == 0
    assert "tt_c_bl0_share_ff = 14.000" in capsys.readouterr().out
    lines = (tmp_path / "out" / "tt.txt").read_text().splitlines()
    assert lines[:3] == ["# tt.txt    written by benches/cbl.py", "vdd = 1.8", "temp = 27"]
    assert "spread_bld_dummy_pct = 0.000" in lines


def test_bench_breach(bench, monkeypatch, capsys):
    def simulate(netlist, corner, folder):
        value = 15.0 if "inverted" in str(netlist) else 14.0
        return {(line, band): value for line in cbl.LINES for band in cbl.BANDS}

    monkeypatch.setattr(cbl, "simulate", simulate)
    assert cbl.main(bench) == 1
    assert "BREACH tt: spread_bl0_share_pct = 7.143 above 2.0" in capsys.readouterr().out


def test_bench_run_fails(bench, tmp_path, monkeypatch):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "tt.txt").write_text("stale\n")

    def simulate(netlist, corner, folder):
        raise cbl.BenchError("measure c_bl0_share is failed")

    monkeypatch.setattr(cbl, "simulate", simulate)
    assert cbl.main(bench) == 2
    assert not (tmp_path / "out" / "tt.txt").exists()


def test_bench_unknown_corner(bench):
    assert cbl.main(bench[:2] + ["--corner", "nokit"]) == 2


# ==============================================================================
# ngspice output
# ==============================================================================

MEASURES = "".join(f"c_{line.lower()}_{band} = 1.4e+01\n" for line in cbl.LINES for band in cbl.BANDS)


@pytest.fixture
def ngspice(netlist, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")

    def run(stdout, returncode=0, stderr=""):
        result = cbl.subprocess.CompletedProcess([], returncode, stdout, stderr)
        monkeypatch.setattr(cbl.subprocess, "run", lambda *args, **kwargs: result)
        return cbl.simulate(netlist, TT, tmp_path / "tt")

    return run


def test_simulate_reads_measures(ngspice):
    assert ngspice(MEASURES) == {(line, band): 14.0 for line in cbl.LINES for band in cbl.BANDS}


@pytest.mark.parametrize("stdout, returncode, stderr", [
    (MEASURES, 1, ""),
    (MEASURES, -11, ""),
    (MEASURES, 0, "Error: measure  t_bl2_dummy_high  when(WHEN) : out of interval\n"),
    (MEASURES.replace("c_bl3_dummy = 1.4e+01", "c_bl3_dummy = failed"), 0, ""),
    (MEASURES.replace("c_bld_share = 1.4e+01\n", ""), 0, ""),
])
def test_simulate_failures(ngspice, stdout, returncode, stderr):
    with pytest.raises(cbl.BenchError):
        ngspice(stdout, returncode, stderr)


# ==============================================================================
# Array mode
# ==============================================================================

ARRAY_PORTS = [f"WL{row}" for row in range(32)] + [f"BL{column}" for column in range(32)] + ["BLD", "VSS"]
ARRAY       = f"* array\n.subckt rom_array_32x32 {' '.join(ARRAY_PORTS)}\n.ends rom_array_32x32\n"
NAMED       = ("BL13", "BLD")


@pytest.fixture
def array(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    path = tmp_path / "array.spice"
    path.write_text(ARRAY)
    return path


def array_bench(path, out, *lines):
    argv = ["--array", str(path), "--corner", "tt", "--out", str(out)]
    for line in lines:
        argv += ["--line", line]
    return argv


def test_array_deck_ramps_named_lines(array):
    text = cbl.deck(array, "rom_array_32x32", ARRAY_PORTS, TT, NAMED)
    instances = [row.split() for row in text.splitlines() if row.startswith("X")]
    assert len(instances) == 1
    assert instances[0][1:-1] == [port.lower() if port in NAMED else "0" for port in ARRAY_PORTS]
    ramps = text.split("\ntran ")
    assert len(ramps) == len(NAMED) + 1
    for line, before in zip(NAMED, ramps):
        node = line.lower()
        assert f"R{node} {node} 0 0.001" in text
        assert f"alter R{node} r=1e+15\nalter I{node} dc=5e-06" in before
    for line in ("BL0", "BL12", "BL14", "WL0", "VSS"):
        node = line.lower()
        assert f"R{node} " not in text and f"I{node} " not in text and f"v({node})" not in text


def test_array_writes_figures(array, tmp_path, monkeypatch, capsys):
    def simulate(netlist, corner, folder, lines):
        return {(line, band): 14.0 if line == "BL13" else 15.0 for line in lines for band in cbl.BANDS}

    monkeypatch.setattr(cbl, "simulate", simulate)
    assert cbl.main(array_bench(array, tmp_path / "out", "bl13", "BLD", "BL13")) == 0
    assert capsys.readouterr().out.splitlines() == [
        "tt_c_bl13_share_ff = 14.000", "tt_c_bl13_dummy_ff = 14.000",
        "tt_c_bld_share_ff = 15.000", "tt_c_bld_dummy_ff = 15.000"]
    lines = (tmp_path / "out" / "tt_array.txt").read_text().splitlines()
    assert lines[:3] == ["# tt_array.txt    written by benches/cbl.py", "vdd = 1.8", "temp = 27"]
    assert lines[3:] == ["c_bl13_share_ff = 14.000", "c_bl13_dummy_ff = 14.000",
                         "c_bld_share_ff = 15.000", "c_bld_dummy_ff = 15.000"]
    assert not (tmp_path / "out" / "tt.txt").exists()


@pytest.mark.parametrize("line", ["BL32", "BL13X", "0"])
def test_array_line_not_a_port(array, tmp_path, monkeypatch, line):
    monkeypatch.setattr(cbl, "simulate", lambda *args: pytest.fail("simulated an unknown line"))
    assert cbl.main(array_bench(array, tmp_path / "out", "BL13", line)) == 2


def test_array_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(cbl, "simulate", lambda *args: pytest.fail("simulated a missing netlist"))
    assert cbl.main(array_bench(tmp_path / "none.spice", tmp_path / "out", "BL13")) == 2


def test_array_run_fails(array, tmp_path, monkeypatch):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "tt_array.txt").write_text("stale\n")

    def simulate(netlist, corner, folder, lines):
        raise cbl.BenchError("measure c_bld_dummy is failed")

    monkeypatch.setattr(cbl, "simulate", simulate)
    assert cbl.main(array_bench(array, tmp_path / "out", "BLD")) == 2
    assert not (tmp_path / "out" / "tt_array.txt").exists()


@pytest.mark.parametrize("stdout", [
    "c_bl13_share = 1.4e+01\nc_bl13_dummy = 1.2e+01\nc_bld_share = 1.4e+01\n",
    "c_bl13_share = 1.4e+01\nc_bl13_dummy = 1.2e+01\nc_bld_share = 1.4e+01\nc_bld_dummy = failed\n",
])
def test_array_simulate_needs_every_measure(array, tmp_path, monkeypatch, stdout):
    result = cbl.subprocess.CompletedProcess([], 0, stdout, "")
    monkeypatch.setattr(cbl.subprocess, "run", lambda *args, **kwargs: result)
    with pytest.raises(cbl.BenchError):
        cbl.simulate(array, TT, tmp_path / "tt_array", NAMED)


def test_array_simulate_reads_named_lines(array, tmp_path, monkeypatch):
    stdout = "c_bl13_share = 1.4e+01\nc_bl13_dummy = 1.2e+01\nc_bld_share = 1.5e+01\nc_bld_dummy = 1.3e+01\n"
    result = cbl.subprocess.CompletedProcess([], 0, stdout, "")
    monkeypatch.setattr(cbl.subprocess, "run", lambda *args, **kwargs: result)
    assert cbl.simulate(array, TT, tmp_path / "tt_array", NAMED) == {
        ("BL13", "share"): 14.0, ("BL13", "dummy"): 12.0, ("BLD", "share"): 15.0, ("BLD", "dummy"): 13.0}


@pytest.mark.parametrize("argv", [
    ["--array", "array.spice"],
    ["--line", "BL13", "tile.spice", "inverted.spice"],
    ["--array", "array.spice", "--line", "BL13", "tile.spice"],
])
def test_array_arguments(argv):
    with pytest.raises(SystemExit) as raised:
        cbl.main(argv)
    assert raised.value.code == 2
