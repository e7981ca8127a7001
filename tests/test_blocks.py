#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_blocks.py  block netlists with their cells and multiplied copies
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runner  # noqa: E402

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCK = os.path.join(TOP, "tcl", "block.tcl")
SIZES = os.path.join(TOP, "build", "sizing", "sizes.tcl")
CASES = os.path.join(TOP, "tests", "cases", "blocks")
SCRATCH = tempfile.TemporaryDirectory(prefix="test_blocks_")

# A listed miss is printed on every run but does not fail the test.
MISSES = {}


# ---- runs ------------------------------------------------------------

def case(name):
    return os.path.join(CASES, name)


def block(netlist, sizes=SIZES):
    out = os.path.join(SCRATCH.name, os.path.basename(netlist))
    if os.path.exists(out):
        os.remove(out)
    environment = dict(os.environ, PDK_ROOT="/opt/pdk", PDK="ihp-sg13g2")
    result = subprocess.run(["tclsh", BLOCK, sizes, netlist, out], capture_output=True,
                            text=True, env=environment)
    text = None
    if os.path.exists(out):
        with open(out) as handle:
            text = handle.read()
    return result.returncode, text, result.stderr


def built(netlist, sizes=SIZES):
    code, text, errors = block(netlist, sizes)
    assert code == 0, f"exit {code}: {errors.strip()}"
    assert text is not None, "no output file"
    return text


def refused(netlist, *words, sizes=SIZES):
    code, text, errors = block(netlist, sizes)
    assert code == 1, f"exit {code}, wanted a refusal naming {words}"
    assert errors.startswith("block: "), errors
    for word in words:
        assert word in errors, f"'{word}' is not in '{errors.strip()}'"
    assert text is None, "an output file is written"
    assert not os.path.exists(os.path.join(SCRATCH.name, os.path.basename(netlist))
                              + ".partial"), "a partial file is left"


# Every subcircuit of a netlist as name and its lines.
def subcircuits(text):
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            assert words[1] not in found, f"{words[1]} is defined twice"
            name = words[1]
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None and not line.startswith("*"):
            found[name].append(line)
    return found


def multipliers(lines):
    return [re.search(r"\bm=(\S+)$", line).group(1) for line in lines]


# ---- multipliers -----------------------------------------------------

# gate_inv_x8 carries m=8 on its nmos and pmos, and 8 x 17 = 136.
def test_m17_copies_the_cell():
    cells = subcircuits(built(case("inv_m17.spice")))
    assert cells["inv_m17"] == ["XFINAL A Y VDD VSS gate_inv_x8__m17"], cells["inv_m17"]
    copy = cells["gate_inv_x8__m17"]
    assert len(copy) == 2, copy
    assert [line.split()[5] for line in copy] == ["sg13_lv_nmos", "sg13_lv_pmos"], copy
    assert multipliers(copy) == ["136", "136"], copy
    assert "gate_inv_x8" not in cells, "the unused base cell is written"
    script = ("lappend auto_path [lindex $argv 0]; package require lazuli; "
              "puts [lazuli::gate::spice [lazuli::gate::check {kind inv drive 8}]]")
    result = subprocess.run(["tclsh", "/dev/stdin", os.path.join(TOP, "tcl")], input=script,
                            capture_output=True, text=True, check=True)
    base = subcircuits(result.stdout)["gate_inv_x8"]
    assert multipliers(base) == ["8", "8"], base
    stripped = [re.sub(r"m=\S+$", "", line) for line in copy]
    assert stripped == [re.sub(r"m=\S+$", "", line) for line in base], copy


def test_m17_twice_makes_one_copy():
    cells = subcircuits(built(case("inv_m17_twice.spice")))
    assert cells["inv_m17_twice"] == ["XFINAL A Y VDD VSS gate_inv_x8__m17",
                                      "XSPARE A Y VDD VSS gate_inv_x8__m17"], cells
    assert multipliers(cells["gate_inv_x8__m17"]) == ["136", "136"], cells


def test_m1_keeps_the_cell():
    cells = subcircuits(built(case("inv_m1.spice")))
    assert cells["inv_m1"] == ["XFINAL A Y VDD VSS gate_inv_x8"], cells["inv_m1"]
    assert sorted(cells) == ["gate_inv_x8", "inv_m1"], sorted(cells)
    assert multipliers(cells["gate_inv_x8"]) == ["8", "8"], cells["gate_inv_x8"]


def test_bad_multiplier_fails():
    for name, value in (("inv_m0.spice", "0"), ("inv_m2p5.spice", "2.5"),
                        ("inv_mabc.spice", "abc")):
        refused(case(name), f"multiplier '{value}' is not a whole number above 0")


def test_non_decimal_multiplier_fails():
    for name, value in (("inv_mhex.spice", "0x11"), ("inv_mplus.spice", "+17")):
        refused(case(name), f"multiplier '{value}'")


def test_empty_multiplier_fails():
    refused(case("inv_mempty.spice"), "multiplier")


# The block's own half inverter has m=1 devices, so two of it carry m=2.
def test_own_subcircuit_multiplied():
    refused(case("own_subckt_m2.spice"), "own subcircuit half", "not a generator cell")


# ---- cells and inputs ------------------------------------------------

def test_unknown_cell_fails():
    refused(case("unknown_cell.spice"), "cell gate_inv_x2 is neither")
    refused(case("unknown_cell_m2.spice"), "cell gate_inv_x2 is neither")


def test_empty_netlist_fails():
    refused(case("empty.spice"), "empty.spice: empty")
    refused(case("blank.spice"), "blank.spice: empty")


def test_missing_netlist_fails():
    refused(case("nothing.spice"), "nothing.spice")


def test_missing_sizes_fails():
    refused(case("inv_m17.spice"), "cannot load the generators and sizes",
            sizes=os.path.join(SCRATCH.name, "nothing.tcl"))


def test_wrong_argument_count_fails():
    result = subprocess.run(["tclsh", BLOCK, SIZES, case("inv_m17.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "usage" in result.stderr, result.stderr


# ---- runner ----------------------------------------------------------

TESTS = [
    test_m17_copies_the_cell,
    test_m17_twice_makes_one_copy,
    test_m1_keeps_the_cell,
    test_bad_multiplier_fails,
    test_non_decimal_multiplier_fails,
    test_empty_multiplier_fails,
    test_own_subcircuit_multiplied,
    test_unknown_cell_fails,
    test_empty_netlist_fails,
    test_missing_netlist_fails,
    test_missing_sizes_fails,
    test_wrong_argument_count_fails,
]


def main():
    if not os.path.exists(SIZES):
        result = subprocess.run([sys.executable, os.path.join(TOP, "sizing", "size.py")])
        if result.returncode != 0:
            print(f"FAIL {SIZES} cannot be written")
            return 1
    passed, misses, failures = runner.run(TESTS, MISSES)
    print(f"{passed} passed, {misses} listed misses, {failures} failed")
    SCRATCH.cleanup()
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
