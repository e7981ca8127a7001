#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_decision_bench.py  decision bench against ideal stand-ins
# ----------------------------------------------------------------------

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runner  # noqa: E402

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(TOP, "study", "resistor"))
from arith import StudyError  # noqa: E402
from hand_cases import figure_value  # noqa: E402
from runs import folder_for, ngspice  # noqa: E402

DECK = os.path.join(TOP, "build", "xschem", "decision_tb.spice")
RUN = os.path.join(TOP, "build", "run", "test_decision_bench")

# ---- stand-ins -------------------------------------------------------

R_OHM = 60000.0
C_FARAD = 500e-15
NODE_FARAD = 800e-15
BIAS_OHM = 5e6
VMID = 0.5
SUPPLY = 1.2

# Each stand-in P period k (0 from the first P edge) holds one COMP pulse
# at 0.9 tck, an UP pulse of width_up tck and a DN pulse of width_dn tck.
# extra puts a second COMP pulse at 2.2 tck of the periods it names, and
# missing takes the COMP pulse out of the periods it names.
FIGURES = ["decision_r_kohm", "decision_c_ff", "decision_f_below_mhz", "decision_f_above_mhz",
           "decision_push_below", "decision_common_below_mv", "decision_push_below_held",
           "decision_common_below_held_mv", "decision_push_above", "decision_common_above_mv",
           "decision_push_above_held", "decision_common_above_held_mv", "decision_edges_most",
           "decision_edges_least", "decision_wake_edges_most", "decision_wake_push"]


# A pulse as the pulse source draws it, 10 ps edges and width tck between
# them, in one period only.
def pulse_in(name, node, period, start, width):
    begin = f"td+{4 * period}*tck+{start}*tck"
    return (f"{name} {node} VSS pwl(0 0 {{{begin}}} 0 {{{begin}+10p}} {{vs}} "
            f"{{{begin}+10p+{width}*tck}} {{vs}} {{{begin}+20p+{width}*tck}} 0)")


def stand_ins(extra=(), missing=(), width_up=0.2, width_dn=0.1, comp="COMP", p_runs=True):
    sources = ["VCOMPA COMPA VSS pulse(0 {vs} {td+0.9*tck} 10p 10p {0.5*tck} {4*tck})"]
    terms = ["v(compa)"]
    for index, period in enumerate(extra):
        sources.append(pulse_in(f"VEXTRA{index}", f"EXTRA{index}", period, 2.2, 0.2))
        terms.append(f"v(extra{index})")
    for index, period in enumerate(missing):
        sources.append(pulse_in(f"VMISS{index}", f"MISS{index}", period, 0.9, 0.5))
        terms.append(f"-v(miss{index})")
    p_source = ("VP P VSS pulse(0 {vs} {td} 10p 10p {2*tck-10p} {4*tck})" if p_runs
                else "VP P VSS 0")
    return [
        ".param td={2e-9+2*tck}",
        ".subckt respair_rsil_60k_w0p5_n48_cc_r8 A1 A2 B1 B2 SUB",
        f"RA A1 A2 {R_OHM:g}",
        f"RB B1 B2 {R_OHM:g}",
        ".ends",
        ".subckt cappair_500f_a2 A1 A2 B1 B2 SUB",
        f"CA A1 A2 {C_FARAD:g}",
        f"CB B1 B2 {C_FARAD:g}",
        ".ends",
        ".subckt stand_in_comparator VSS",
        f"CN1 C1 VSS {NODE_FARAD:g}",
        f"CN2 C2 VSS {NODE_FARAD:g}",
        f"RB1 C1 VMID {BIAS_OHM:g}",
        f"RB2 C2 VMID {BIAS_OHM:g}",
        f"VVMID VMID VSS {VMID:g}",
        ".ends",
        ".subckt tsense_front CK4 EN UP UPB DN DNB P VDD VSS",
        "XCOMPARATOR VSS stand_in_comparator",
        p_source,
        *sources,
        f"BCOMP {comp} VSS V='{' + '.join(terms)}'",
        f"VUP UP VSS pulse(0 {{vs}} {{td+tck}} 10p 10p {{{width_up}*tck}} {{4*tck}})",
        f"VDN DN VSS pulse(0 {{vs}} {{td+tck}} 10p 10p {{{width_dn}*tck}} {{4*tck}})",
        "RUPB UPB VSS 1k",
        "RDNB DNB VSS 1k",
        "RCK4 CK4 VSS 1k",
        "REN EN VSS 1k",
        ".ends",
    ]


# The bench's top level, up to the end of its own code, with the stand-ins
# in place of the cells.
def stand_in_deck(cells):
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    ends = [index for index, line in enumerate(lines) if "end user architecture code" in line]
    if len(ends) != 1:
        raise ValueError(f"{DECK}: {len(ends)} ends of the bench's own code, not one")
    body = lines[1:ends[0]]
    header = ["* decision bench with ideal stand-ins", ".temp 27", f".param vdd={SUPPLY:g}"]
    return "\n".join(header + body + cells + [".end"]) + "\n"


def run(name, cells):
    folder = folder_for(RUN, name)
    for old in ("bench.out", "bench.sp"):
        if os.path.exists(os.path.join(folder, old)):
            os.remove(os.path.join(folder, old))
    with open(os.path.join(folder, "bench.sp"), "w") as handle:
        handle.write(stand_in_deck(cells))
    with open(ngspice(folder, "bench.sp")) as handle:
        return handle.read()


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(decision_\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            name, text = match.groups()
            found[name] = figure_value(name, text, name in found)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the log has no figure {', '.join(missing)}")
    return found


# ---- hand figures ----------------------------------------------------

RC_K = 0.115
BELOW = 0.8
ABOVE = 1.25
HOLD_MV = 8.0
STRONG = 5e-5
WEAK = 2e-6


def frequencies():
    f_lock = RC_K / (R_OHM * C_FARAD)
    return BELOW * f_lock, ABOVE * f_lock


# Mean of the common mode over P edges 2 to 4, eight tck, after the strong
# pull held it at -hold and the weak pull with the bias then lets it relax.
def held_common_mv(frequency):
    tck = 1 / (4 * frequency)
    conductance = WEAK + 1 / BIAS_OHM
    tau = NODE_FARAD / conductance
    final = -HOLD_MV * WEAK / conductance
    window = 8 * tck
    return final + (-HOLD_MV - final) * tau / window * (1 - math.exp(-window / tau))


def close(found, name, value, tolerance):
    assert abs(found[name] - value) <= tolerance, f"{name} = {found[name]:.6g}, not {value:.6g}"


# ---- tests -----------------------------------------------------------

LOGS = {}


def log_of(name, **options):
    if name not in LOGS:
        LOGS[name] = run(name, stand_ins(**options))
    return LOGS[name]


def test_hand_figures():
    found = figures(log_of("good"))
    below, above = frequencies()
    # 0.115 / (60 kOhm x 500 fF) = 3.8333 MHz, a fifth below and a quarter above
    assert abs(below - 3.06667e6) < 10 and abs(above - 4.79167e6) < 10, (below, above)
    close(found, "decision_r_kohm", 60.0, 1e-6)
    close(found, "decision_c_ff", 500.0, 1e-4)
    close(found, "decision_f_below_mhz", below / 1e6, 1e-5)
    close(found, "decision_f_above_mhz", above / 1e6, 1e-5)
    # UP 0.2 tck and DN 0.1 tck in each 4 tck period
    for name in ("decision_push_below", "decision_push_below_held", "decision_push_above",
                 "decision_push_above_held", "decision_wake_push"):
        close(found, name, 0.025, 2e-5)
    for name in ("decision_edges_most", "decision_edges_least", "decision_wake_edges_most"):
        close(found, name, 1.0, 0.0)
    close(found, "decision_common_below_mv", 0.0, 0.02)
    close(found, "decision_common_above_mv", 0.0, 0.02)
    # -7.611 mV a fifth below and -7.662 mV a quarter above
    close(found, "decision_common_below_held_mv", held_common_mv(below), 0.03)
    close(found, "decision_common_above_held_mv", held_common_mv(above), 0.03)
    assert abs(held_common_mv(below) + 7.611) < 0.001, held_common_mv(below)


def test_push_just_past_limit():
    # UP less DN of 0.0396 tck in 4 tck is 0.0099, just short of 0.01
    found = figures(log_of("push_short", width_up=0.1396, width_dn=0.1))
    for name in ("decision_push_below", "decision_push_above_held", "decision_wake_push"):
        close(found, name, 0.0099, 2e-5)
        assert found[name] < 0.01, f"{name} = {found[name]} is not below 0.01"


def test_second_edge_in_either_period():
    for name, period in (("extra_first", 1), ("extra_second", 2)):
        found = figures(log_of(name, extra=(period,)))
        assert found["decision_edges_most"] == 2, (name, found["decision_edges_most"])
        assert found["decision_edges_least"] == 1, (name, found["decision_edges_least"])
        assert found["decision_wake_edges_most"] == 2, (name, found["decision_wake_edges_most"])


def test_missing_edge_in_either_period():
    for name, period in (("missing_first", 1), ("missing_second", 2)):
        found = figures(log_of(name, missing=(period,)))
        assert found["decision_edges_least"] == 0, (name, found["decision_edges_least"])
        assert found["decision_edges_most"] == 1, (name, found["decision_edges_most"])


# Periods 0 and 3 lie outside the settled runs' window and inside the
# wake-up run's four periods.
def test_wake_edge_first_or_last():
    for name, period in (("wake_first", 0), ("wake_last", 3)):
        found = figures(log_of(name, extra=(period,)))
        assert found["decision_wake_edges_most"] == 2, (name, found["decision_wake_edges_most"])
        assert found["decision_edges_most"] == 1, (name, found["decision_edges_most"])


def refused(name, **options):
    try:
        log = run(name, stand_ins(**options))
    except StudyError:
        return
    found = re.findall(r"^\s*(decision_edges_most|decision_wake_edges_most)\s*=", log, re.M)
    raise AssertionError(f"{name}: the bench ran clean and printed {found}")


def test_missing_comparator_output_fails():
    refused("no_comp", comp="COMP_ELSEWHERE")


def test_still_p_fails():
    refused("still_p", p_runs=False)


# ---- runner ----------------------------------------------------------

# A listed miss is printed on every run but does not fail the test.
MISSES = {}

TESTS = [
    test_hand_figures,
    test_push_just_past_limit,
    test_second_edge_in_either_period,
    test_missing_edge_in_either_period,
    test_wake_edge_first_or_last,
    test_missing_comparator_output_fails,
    test_still_p_fails,
]


def main():
    os.environ.update(PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2",
                      OMP_NUM_THREADS="1")
    passed, misses, failures = runner.run(TESTS, MISSES)
    print(f"{passed} passed, {misses} listed misses, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
