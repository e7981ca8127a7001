#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_load_bench.py  comparator load bench against a constant load
# ----------------------------------------------------------------------

import math
import os
import re
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runner  # noqa: E402

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(TOP, "tests"))
sys.path.insert(0, os.path.join(TOP, "study", "resistor"))
from hand_cases import figure_value  # noqa: E402
from runs import MODELS, folder_for, ngspice  # noqa: E402

DECK = os.path.join(TOP, "build", "xschem", "comparator_load_tb.spice")
SIZES = os.path.join(TOP, "build", "sizing", "sizes.tcl")
RUN = os.path.join(TOP, "build", "run", "test_load_bench")
CASES = os.path.join(TOP, "tests", "cases", "load_bench")

SUPPLIES = ("108", "120", "132")
TOLERANCE = 0.001
LOAD_FF = 25.0
# The closed-form period at 26 fF is 0.106 % above the one at 25 fF.
PLANTED_FF = 26.0

HEADER = [
    ".lib {models}/cornerMOSlv.lib mos_tt",
    ".lib {models}/cornerMOShv.lib mos_tt",
    ".lib {models}/cornerRES.lib res_typ",
    ".lib {models}/cornerCAP.lib cap_typ",
    ".lib {models}/cornerHBT.lib hbt_typ",
    ".lib {models}/cornerDIO.lib dio_tt",
    ".option seed=1",
    ".temp 27",
    ".param vdd=1.2",
]

# A listed miss is printed on every run but does not fail the test.
MISSES = {}


# ---- closed form -----------------------------------------------------

# Period at which a constant load on each filter node puts the outputs in
# quadrature, from the smaller root of x^2 - 2 (1 + k) x + 1 = 0.
def closed_period(r_ohm, c_farad, load_farad):
    k = c_farad / (c_farad + load_farad)
    x = (1.0 + k) - math.sqrt((1.0 + k) ** 2 - 1.0)
    return -4.0 * r_ohm * (c_farad + load_farad) * math.log(x)


def unloaded_period(r_ohm, c_farad):
    return 4.0 * math.log(2.0 + math.sqrt(3.0)) * r_ohm * c_farad


# ---- deck ------------------------------------------------------------

def read(path):
    with open(path) as handle:
        return handle.read()


def filter_values(deck):
    found = {}
    for name in ("rppf", "cppf"):
        values = re.findall(rf"^\.param\b.*\b{name}=(\S+)", deck, re.M | re.I)
        if len(values) != 1:
            raise ValueError(f"the deck sets {name} {len(values)} times")
        found[name] = figure_value(name, values[0], False)
    return found["rppf"], found["cppf"]


def sized_filter():
    text = read(SIZES)
    r_ohm = re.search(r"\bppf_resistors\s+\{[^}]*\br (\S+)", text)
    c_ff = re.search(r"\bppf_capacitors\s+\{[^}]*\bc (\S+)", text)
    if not (r_ohm and c_ff):
        raise ValueError(f"{SIZES}: no ppf_resistors r or ppf_capacitors c")
    return float(r_ohm.group(1)), float(c_ff.group(1)) * 1e-15


# The bench deck with a capacitor from each filter node to VSS in place of
# the comparator, the sense taken across the nodes themselves and the
# comparator's subcircuits left out.
def loaded_deck(deck, load_ff):
    lines = deck.splitlines()
    comparators = [index for index, line in enumerate(lines) if re.match(r"XCMP\s", line, re.I)]
    senses = [index for index, line in enumerate(lines) if re.match(r"ESENSE\s", line, re.I)]
    if len(comparators) != 1 or len(senses) != 1:
        raise ValueError(f"the deck holds {len(comparators)} XCMP and {len(senses)} ESENSE lines, "
                         f"not one of each")
    words = lines[comparators[0]].split()
    if len(words) < 3 or [word.upper() for word in words[1:3]] != ["O1", "O2"]:
        raise ValueError(f"XCMP is not on O1 and O2: '{lines[comparators[0]]}'")
    body = []
    inside = False
    measuring = False
    for index, line in enumerate(lines):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            inside = True
        if inside:
            inside = keyword != ".ends"
            continue
        # the comparator's own figures go with the comparator
        if line.strip().startswith("* ---- comparator delay and current"):
            measuring = True
        if measuring:
            measuring = not line.strip().startswith("* ---- end of comparator delay and current")
            continue
        if index == comparators[0]:
            body += [f"CLOAD1 O1 VSS {load_ff:g}f", f"CLOAD2 O2 VSS {load_ff:g}f"]
        elif index == senses[0]:
            body.append("ESENSE CX 0 VOL='v(o1) - v(o2)'")
        else:
            body.append(line)
    header = [line.format(models=MODELS) for line in HEADER]
    title = f"* comparator load bench with {load_ff:g} fF on each filter node"
    return "\n".join([title] + header + body) + "\n"


def run_bench(load_ff, name):
    folder = folder_for(RUN, name)
    for old in ("bench.out", "bench.sp"):
        if os.path.exists(os.path.join(folder, old)):
            os.remove(os.path.join(folder, old))
    with open(os.path.join(folder, "bench.sp"), "w") as handle:
        handle.write(loaded_deck(read(DECK), load_ff))
    return read(ngspice(folder, "bench.sp"))


# ---- log -------------------------------------------------------------

def figures(log):
    wanted = [f"load_{kind}_{supply}" for supply in SUPPLIES
              for kind in ("period_ns", "shift_pct")]
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(load_(?:period_ns|shift_pct)_\d+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        value = figure_value(name, text, name in found)
        if not math.isfinite(value):
            raise ValueError(f"figure {name} = {value}")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"the log has no figure {', '.join(missing)}")
    return found


# ---- judgement -------------------------------------------------------

# Rows of (supply, period ns, closed-form ns, shift %, closed-form %) and
# whether all of them are within the tolerance.
def judge(found, r_ohm, c_farad, load_ff):
    closed = closed_period(r_ohm, c_farad, load_ff * 1e-15)
    shift = 100.0 * (closed / unloaded_period(r_ohm, c_farad) - 1.0)
    rows = []
    good = True
    for supply in SUPPLIES:
        period = found[f"load_period_ns_{supply}"] * 1e-9
        bench_shift = found[f"load_shift_pct_{supply}"]
        good &= abs(period / closed - 1.0) <= TOLERANCE
        good &= abs(bench_shift - shift) <= 100.0 * TOLERANCE
        rows.append((supply, period * 1e9, closed * 1e9, bench_shift, shift))
    return rows, good


def show(rows, label):
    for supply, period, closed, bench_shift, shift in rows:
        print(f"  {label} {supply[0]}.{supply[1:]} V: {period:.4f} ns against {closed:.4f} ns "
              f"({100 * (period / closed - 1):+.4f} %), shift {bench_shift:.4f} % against "
              f"{shift:.4f} %")


# ---- tests -----------------------------------------------------------

LOGS = {}


def test_closed_form_hand_figure():
    r_ohm, c_farad = filter_values(read(DECK))
    assert (r_ohm, c_farad) == (60000.0, 500e-15), (r_ohm, c_farad)
    sized = sized_filter()
    assert abs(sized[0] / r_ohm - 1) < 1e-9 and abs(sized[1] / c_farad - 1) < 1e-9, sized
    # 4 ln(3.732) x 60 kOhm x 500 fF = 158.03 ns, and 25 fF makes it 162.42 ns
    assert abs(unloaded_period(r_ohm, c_farad) * 1e9 - 158.035) < 0.001
    assert abs(closed_period(r_ohm, c_farad, 0.0) / unloaded_period(r_ohm, c_farad) - 1) < 1e-12
    assert abs(closed_period(r_ohm, c_farad, 25e-15) * 1e9 - 162.416) < 0.001
    planted = closed_period(r_ohm, c_farad, PLANTED_FF * 1e-15) \
        / closed_period(r_ohm, c_farad, LOAD_FF * 1e-15) - 1.0
    assert TOLERANCE < planted < 1.1 * TOLERANCE, planted


def test_bench_matches_closed_form():
    r_ohm, c_farad = filter_values(read(DECK))
    rows, good = judge(figures(LOGS["load"]), r_ohm, c_farad, LOAD_FF)
    show(rows, f"{LOAD_FF:g} fF")
    assert good, f"the bench is off the closed form by more than {100 * TOLERANCE:g} %"


def test_planted_capacitance_fails():
    r_ohm, c_farad = filter_values(read(DECK))
    found = figures(LOGS["planted"])
    rows, good = judge(found, r_ohm, c_farad, LOAD_FF)
    show(rows, f"{PLANTED_FF:g} fF")
    assert not good, f"{PLANTED_FF:g} fF passes against the {LOAD_FF:g} fF closed form"
    rows, good = judge(found, r_ohm, c_farad, PLANTED_FF)
    assert good, f"{PLANTED_FF:g} fF is off its own closed form"


def test_deck_without_comparator_fails():
    deck = read(DECK)
    for pattern in (r"^XCMP\s.*$", r"^ESENSE\s.*$"):
        damaged = re.sub(pattern, "", deck, flags=re.M | re.I)
        try:
            loaded_deck(damaged, LOAD_FF)
        except ValueError as error:
            assert "not one of each" in str(error), error
            continue
        raise AssertionError(f"a deck without {pattern} is taken")
    twice = re.sub(r"^(XCMP\s.*)$", r"\1\n\1", deck, flags=re.M | re.I)
    try:
        loaded_deck(twice, LOAD_FF)
    except ValueError:
        return
    raise AssertionError("a deck with two XCMP lines is taken")


def test_parser_cases():
    expected = {
        "good.out": None,
        "missing_figure.out": "no figure load_shift_pct_132",
        "garbled_figure.out": "figure load_period_ns_120 = '1.62x4e+02' is no number",
        "figure_twice.out": "figure load_period_ns_108 is printed twice",
        "nan_figure.out": "figure load_shift_pct_108 = nan",
        "empty.out": "no figure load_period_ns_108",
    }
    names = sorted(name for name in os.listdir(CASES) if name.endswith(".out"))
    assert names == sorted(expected), f"case logs {names} differ from the table"
    wrong = []
    for name, wanted in expected.items():
        try:
            figures(read(os.path.join(CASES, name)))
        except ValueError as error:
            if wanted is None or wanted not in str(error):
                wrong.append(f"{name}: {error}")
            continue
        if wanted is not None:
            wrong.append(f"{name}: taken")
    assert not wrong, "; ".join(wrong)


def test_missing_log_fails():
    try:
        figures(read(os.path.join(CASES, "nothing.out")))
    except OSError:
        return
    raise AssertionError("a missing log is read")


# ---- runner ----------------------------------------------------------

TESTS = [
    test_closed_form_hand_figure,
    test_bench_matches_closed_form,
    test_planted_capacitance_fails,
    test_deck_without_comparator_fails,
    test_parser_cases,
    test_missing_log_fails,
]


def main():
    os.environ.update(PDK_ROOT="/opt/pdk", PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if not os.path.exists(DECK):
        print(f"FAIL {DECK} is missing (make build/xschem/comparator_load_tb.spice)")
        return 1

    # two benches at once, the most that the machine's share allows
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {key: pool.submit(run_bench, load_ff, name) for key, load_ff, name in
                (("load", LOAD_FF, "load_25f"), ("planted", PLANTED_FF, "planted_26f"))}
    for key, job in jobs.items():
        try:
            LOGS[key] = job.result()
        except Exception as error:
            LOGS[key] = ""
            print(f"FAIL bench {key}: {type(error).__name__}: {error}")

    passed, misses, failures = runner.run(TESTS, MISSES)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{passed} passed, {misses} listed misses, {failures} failed "
          f"(ngspice {children.ru_utime + children.ru_stime:.1f} CPU s)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
