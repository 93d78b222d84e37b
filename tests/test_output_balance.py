# ------------------------------------------------------------------------------
# test_output_balance.py    extracted capacitance of the two outputs
# ------------------------------------------------------------------------------

import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("output_balance", ROOT / "rules" / "output_balance.py")
balance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(balance)


def netlist(zero_ff, one_ff, extra=""):
    """A flat extracted netlist with one device on each output and wiring
    split over two capacitors each."""
    return (
        "* sense_amp, extracted by Magic\n"
        ".subckt sense_amp VIN VDD VSS\n"
        "X0 zero one VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3\n"
        "X1 one zero VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3\n"
        f"C0 zero VSS {zero_ff / 2}f\n"
        f"C1 VDD zero {zero_ff / 2 * 1e-15:.6e}\n"
        f"C2 one VSS {one_ff / 2 * 1000}a\n"
        f"C3 one VDD {one_ff / 2}fF\n"
        "C4 zero one 0.6f\n"
        f"{extra}"
        ".ends sense_amp\n")


def run(tmp_path, text, *args):
    path = tmp_path / "sense_amp.spice"
    path.write_text(text)
    return balance.main([str(path), "ZERO", "ONE", *args])


# ==============================================================================
# Limit
# ==============================================================================

def test_sums_every_capacitor_and_unit(tmp_path):
    assert balance.net_capacitance(netlist(2.0, 1.5), ["ZERO", "ONE"]) == pytest.approx([2.6, 2.1])


@pytest.mark.parametrize("zero, one", [(2.099, 2.0), (2.0, 2.099)])
def test_within_limit(tmp_path, zero, one):
    assert run(tmp_path, netlist(zero, one)) == 0


@pytest.mark.parametrize("zero, one", [(2.102, 2.0), (2.0, 2.102)])
def test_just_past_limit_either_way(tmp_path, zero, one, capsys):
    assert run(tmp_path, netlist(zero, one)) == 1
    assert "FAIL" in capsys.readouterr().out


def test_own_limit(tmp_path):
    assert run(tmp_path, netlist(2.3, 2.0), "--limit", "0.5") == 0
    assert run(tmp_path, netlist(2.3, 2.0), "--limit", "0.2") == 1


# ==============================================================================
# Inputs that cannot be read
# ==============================================================================

def test_missing_file(tmp_path):
    assert balance.main([str(tmp_path / "none.spice"), "ZERO", "ONE"]) == 2


def test_missing_net(tmp_path, capsys):
    path = tmp_path / "sense_amp.spice"
    path.write_text(netlist(2.0, 2.0))
    assert balance.main([str(path), "ZERO", "ONEB"]) == 2
    assert "no net ONEB" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["C9 zero VSS 1.5x\n", "C9 zero VSS fast\n", "C9 zero VSS\n",
                                  "C9 zero VSS -0.1f\n", "C9 zero VSS 2meg\n"])
def test_garbled_capacitor(tmp_path, line):
    assert run(tmp_path, netlist(2.0, 2.0, line)) == 2


def test_no_capacitor(tmp_path):
    text = "\n".join(line for line in netlist(2.0, 2.0).splitlines() if not line.startswith("C"))
    assert run(tmp_path, text + "\n") == 2
