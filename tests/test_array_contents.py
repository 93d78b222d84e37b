# ------------------------------------------------------------------------------
# test_array_contents.py    the array contents check on netlists made here
# ------------------------------------------------------------------------------
#
# The netlists below are written by the tests in the form that signoff
# extract gives (flat, Magic's X device lines, C lines for wiring); the check
# on the real extracted array runs in make contents.

import importlib.util

import pytest

from kimlo.contents import BITS, WORDS, array_rows, bit, read_hex

from conftest import ROOT

spec = importlib.util.spec_from_file_location("array_contents", ROOT / "rules" / "array_contents.py")
check_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_module)

CONTENTS = ROOT / "rom" / "csrom_32x32.hex"
MODEL = "sky130_fd_pr__nfet_01v8"
SIZE = "ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15"


def words():
    return read_hex(CONTENTS, WORDS, BITS)


def device_lines(rows, swap_pairs=False):
    """One device per cell; drain and source alternate in order as Magic writes them."""
    lines = []
    for r in range(32):
        data_row = r ^ 1 if swap_pairs else r
        for j in range(32):
            source = "VSS" if bit(rows[data_row], j) == 0 else f"x{r}_{j}_s"
            ends = (f"BL{j}", source) if (r + j) % 2 else (source, f"BL{j}")
            lines.append(f"{ends[0]} WL{r} {ends[1]} VSS {MODEL} {SIZE}")
    for r in range(32):
        lines.append(f"BLD VSS VSS VSS {MODEL} {SIZE}")
    return lines


def netlist(lines, ports=None):
    ports = ports or [f"WL{r}" for r in range(32)] + [f"BL{j}" for j in range(32)] + ["BLD", "VSS"]
    body = [f"X{n} {line}" for n, line in enumerate(lines)]
    body += ["Cw0 BL0 BL1 1.5e-15", "Cw1 BL0 VSS 2.2e-15"]
    return "* rom_array_32x32, extracted by Magic\n" + \
        f".subckt rom_array_32x32 {' '.join(ports)}\n" + "\n".join(body) + "\n.ends\n"


def run(tmp_path, text, contents=CONTENTS):
    path = tmp_path / "rom_array_32x32.spice"
    path.write_text(text)
    return check_module.check(path, contents)


def good_lines():
    return device_lines(array_rows(words()))


def replace(lines, old, new):
    """The lines with the first one that starts with old replaced by new."""
    index = next(i for i, line in enumerate(lines) if line.startswith(old))
    return lines[:index] + [new] + lines[index + 1:]


# ==============================================================================
# Bits
# ==============================================================================

def test_array_passes(tmp_path):
    assert run(tmp_path, netlist(good_lines())) == []


def test_continuation_lines_read(tmp_path):
    text = netlist(good_lines()).replace(f" {MODEL} ", f"\n+ {MODEL} ", 5)
    assert run(tmp_path, text) == []


@pytest.mark.parametrize("address, index", [(0, 0), (127, 7)])
def test_one_bit_flipped_fails(tmp_path, address, index):
    changed = list(words())
    changed[address] ^= 1 << index
    problems = run(tmp_path, netlist(device_lines(array_rows(changed))))
    assert len(problems) == 1
    assert f"address {address} bit {index}:" in problems[0]


def test_pair_rows_swapped_fail(tmp_path):
    problems = run(tmp_path, netlist(device_lines(array_rows(words()), swap_pairs=True)))
    assert len(problems) > 100


def test_missing_device_fails(tmp_path):
    lines = [line for line in good_lines() if not (" WL5 " in line and "BL9" in line.split())]
    assert len(lines) == len(good_lines()) - 1
    problems = run(tmp_path, netlist(lines))
    assert problems == [f"address {20 + 1} bit 2: no device at WL5 BL9"]


def test_second_device_fails(tmp_path):
    lines = good_lines()
    extra = next(line for line in lines if " WL3 " in line and " VSS VSS " in line)
    problems = run(tmp_path, netlist(lines + [extra]))
    assert len(problems) == 1 and "a second device" in problems[0]


@pytest.mark.parametrize("line, reason", [
    (f"BL4 BL5 VSS VSS {MODEL} {SIZE}", "gate on BL5"),
    (f"BL4 WL2 BL5 VSS {MODEL} {SIZE}", "drain and source on BL4 and BL5"),
    (f"VSS WL2 VSS VSS {MODEL} {SIZE}", "drain and source on VSS and VSS"),
    (f"BL4 WL2 VSS VSS sky130_fd_pr__pfet_01v8 {SIZE}", "model sky130_fd_pr__pfet_01v8"),
    (f"BL4 WL2 VSS WL3 {MODEL} {SIZE}", "body on WL3"),
    (f"BL4 WL2 BLD VSS {MODEL} {SIZE}", "source on BLD"),
    (f"BL4 WL2 WL7 VSS {MODEL} {SIZE}", "source on WL7"),
    (f"BL4 WL40 VSS VSS {MODEL} {SIZE}", "gate on WL40"),
    (f"BL4 WL02 VSS VSS {MODEL} {SIZE}", "gate on WL02"),
    (f"BL04 WL2 VSS VSS {MODEL} {SIZE}", "drain and source on BL04 and VSS"),
])
def test_unclassified_device_fails(tmp_path, line, reason):
    problems = run(tmp_path, netlist(good_lines() + [line]))
    assert any("unclassified" in problem and reason in problem for problem in problems)


def test_shared_floating_source_fails(tmp_path):
    lines = good_lines() + [f"BL4 WL2 shared VSS {MODEL} {SIZE}", f"BL5 WL2 shared VSS {MODEL} {SIZE}"]
    problems = run(tmp_path, netlist(lines))
    assert sum("neither VSS nor a net of its own" in problem for problem in problems) == 2


@pytest.mark.parametrize("count", [31, 33])
def test_dummy_count_checked(tmp_path, count):
    lines = [line for line in good_lines() if not line.startswith("BLD")]
    lines += [f"BLD VSS VSS VSS {MODEL} {SIZE}"] * count
    assert run(tmp_path, netlist(lines)) == [f"{count} dummy devices on BLD, expected 32"]


# ==============================================================================
# Inputs that cannot be read
# ==============================================================================

@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Cw0 BL0 BL1 1.5e-15", "R1 BL0 BL1 10"),
    lambda text: text.replace(".ends\n", ""),
    lambda text: text + ".subckt other A\n.ends\n",
    lambda text: text.replace("X0 ", "X0 extra ", 1),
    lambda text: text.replace(" BLD VSS\n", " VSS\n", 1),
    lambda text: "",
])
def test_garbled_netlist_fails(tmp_path, edit):
    with pytest.raises(check_module.InputError):
        run(tmp_path, edit(netlist(good_lines())))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(check_module.InputError):
        check_module.check(tmp_path / "none.spice", CONTENTS)


def test_refused_contents_fail(tmp_path):
    with pytest.raises(check_module.InputError):
        run(tmp_path, netlist(good_lines()), ROOT / "tests" / "cases" / "csrom_short.hex")


# ==============================================================================
# Command
# ==============================================================================

def test_exit_codes(tmp_path, capsys):
    path = tmp_path / "array.spice"
    path.write_text(netlist(good_lines()))
    assert check_module.main([str(path), str(CONTENTS)]) == 0
    assert "PASS, 1024 bits" in capsys.readouterr().out

    path.write_text(netlist(device_lines(array_rows(words()), swap_pairs=True)))
    assert check_module.main([str(path), str(CONTENTS)]) == 1
    assert "bits differ from" in capsys.readouterr().out

    assert check_module.main([str(tmp_path / "none.spice"), str(CONTENTS)]) == 2
