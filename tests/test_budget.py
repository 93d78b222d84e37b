# ------------------------------------------------------------------------------
# test_budget.py    V_CS and bitline energy from the C_BL bench
# ------------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT
from kimlo import budget

DATA = ["bl0", "bl1", "bl2", "bl3", "bl0_inv", "bl1_inv", "bl2_inv", "bl3_inv"]


def bench_text(data, dummy=15.0, vdd=1.8, order=None):
    """A bench file with the data lines' share-band values in fF."""
    lines = [f"c_{line}_share_ff = {value}" for line, value in zip(DATA, data)]
    if order:
        lines = [lines[index] for index in order]
    return "\n".join([
        "# cbl bench",
        f"vdd = {vdd}",
        "temp = 27",
        *lines,
        "c_bld_share_ff = 16.0",
        f"c_bld_dummy_ff = {dummy}",
        "c_bld_inv_dummy_ff = 99.0",
        "hand_bl0_ff = 13.7",
        "ratio_bl0 = 1.01",
        "spread_share_pct = 50",
    ]) + "\n"


def write(tmp_path, text, corner="tt"):
    path = tmp_path / f"{corner}.txt"
    path.write_text(text)
    return path


def figures(path):
    return {name: value for name, value, _ in budget.corner_budget(path)}

# ==============================================================================
# Least and greatest
# ==============================================================================


@pytest.mark.parametrize("data, order", [
    ([10, 12, 12, 12, 12, 12, 12, 20], None),
    ([20, 12, 12, 12, 12, 12, 12, 10], None),
    ([12, 12, 12, 20, 10, 12, 12, 12], None),
    ([12, 12, 12, 10, 20, 12, 12, 12], [7, 6, 5, 4, 3, 2, 1, 0]),
    ([12, 10, 12, 12, 12, 12, 20, 12], [4, 0, 6, 2, 7, 1, 5, 3]),
])
def test_least_and_greatest(tmp_path, data, order):
    result = figures(write(tmp_path, bench_text(data, order=order)))
    assert result["c_bl_min_ff"] == 10
    assert result["c_bl_max_ff"] == 20
    assert result["c_dummy_ff"] == 15
    assert result["v_cs_22ff_cbl_min_v"] > result["v_cs_22ff_cbl_max_v"]

# ==============================================================================
# Hand case
# ==============================================================================


def test_hand_case(tmp_path):
    result = figures(write(tmp_path, bench_text([10, 11, 12, 13, 14, 15, 16, 20])))
    # 8 lines of 10 fF, dummy 15 fF, C_I = C_R = 22 fF
    v_cs = (15 + 22) * 1.8 / (8 * (10 + 22) + 15 + 22)
    assert result["v_cs_22ff_cbl_min_v"] == pytest.approx(v_cs)
    assert result["v_cs_22ff_cbl_min_v"] == pytest.approx(0.227304, abs=1e-6)
    assert result["e_bl_22ff_cbl_min_fj"] == pytest.approx(8 * 32 * v_cs * 1.8)

    v_high = (15 + 27) * 1.8 / (8 * (20 + 27) + 15 + 27)
    v_low = (15 + 27) * 1.8 / (8 * (10 + 27) + 15 + 27)
    assert result["v_cs_27ff_cbl_max_v"] == pytest.approx(v_high)
    assert result["v_cs_27ff_diff_mv"] == pytest.approx((v_low - v_high) * 1e3)
    assert result["e_bl_27ff_cbl_max_fj"] == pytest.approx(8 * 47 * v_high * 1.8)


def test_printed_lines(tmp_path, capsys):
    tt = write(tmp_path, bench_text([10] * 8))
    ss = write(tmp_path, bench_text([20] * 8, vdd=1.62), corner="ss_hot")
    assert budget.main([str(tt), str(ss)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["tt_vdd_v"] == "1.800"
    assert printed["ss_hot_vdd_v"] == "1.620"
    assert printed["tt_c_bl_min_ff"] == "10.000"
    assert printed["ss_hot_c_bl_max_ff"] == "20.000"
    assert float(printed["tt_v_cs_22ff_cbl_min_v"]) == pytest.approx(0.2273, abs=1e-4)
    assert printed["tt_v_cs_22ff_diff_mv"] == "0.00"
    assert len(printed) == 2 * 14


def test_module_runs(tmp_path):
    path = write(tmp_path, bench_text([10] * 8))
    run = subprocess.run([sys.executable, "-m", "kimlo.budget", str(path)], cwd=ROOT,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert "tt_e_bl_27ff_cbl_max_fj = " in run.stdout

# ==============================================================================
# Bad input
# ==============================================================================


def fails(capsys, *paths):
    assert budget.main([str(path) for path in paths]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


def test_missing_file(tmp_path, capsys):
    assert "nokit.txt" in fails(capsys, tmp_path / "nokit.txt")


def test_missing_file_after_good_one(tmp_path, capsys):
    good = write(tmp_path, bench_text([10] * 8))
    fails(capsys, good, tmp_path / "ss.txt")


def test_no_file_given():
    with pytest.raises(SystemExit) as stop:
        budget.main([])
    assert stop.value.code != 0


@pytest.mark.parametrize("name", ["vdd", "c_bl0_share_ff", "c_bl3_inv_share_ff", "c_bld_dummy_ff"])
def test_missing_figure(tmp_path, capsys, name):
    text = "".join(line + "\n" for line in bench_text([10] * 8).splitlines()
                   if not line.startswith(f"{name} "))
    assert f"no figure {name}" in fails(capsys, write(tmp_path, text))


@pytest.mark.parametrize("line", [
    "c_bl0_share_ff 13.8",
    "c_bl0_share_ff = abc",
    "c_bl0_share_ff = 13.8 fF",
    "c_bl0_share_ff =",
    "= 13.8",
    "c_bl0 share_ff = 13.8",
    "spread_share_pct = 50 %",
])
def test_garbled_line(tmp_path, capsys, line):
    fails(capsys, write(tmp_path, bench_text([10] * 8) + line + "\n"))


def test_figure_twice(tmp_path, capsys):
    assert "twice" in fails(capsys, write(tmp_path, bench_text([10] * 8) + "hand_bl0_ff = 13.7\n"))


@pytest.mark.parametrize("name", ["vdd", "c_bl2_share_ff", "c_bl1_inv_share_ff", "c_bld_dummy_ff"])
@pytest.mark.parametrize("value", ["0", "0.0", "-1e-9", "-13.8", "nan", "inf"])
def test_not_positive(tmp_path, capsys, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} ") else line
             for line in bench_text([10] * 8).splitlines()]
    assert name in fails(capsys, write(tmp_path, "\n".join(lines)))


def test_just_above_zero(tmp_path):
    result = figures(write(tmp_path, bench_text([1e-9] + [10] * 7, dummy=1e-9)))
    assert result["c_bl_min_ff"] == 1e-9
    assert result["c_dummy_ff"] == 1e-9


def test_corner_twice(tmp_path, capsys):
    tt = write(tmp_path, bench_text([10] * 8))
    (tmp_path / "other").mkdir()
    again = write(tmp_path / "other", bench_text([12] * 8))
    assert "twice" in fails(capsys, tt, again)
