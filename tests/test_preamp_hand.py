#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_preamp_hand.py  preamp gain against its devices' gm and gds
# ----------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from hand_cases import figure_value, judge_files, run_folder_cases

TOP = Path(__file__).resolve().parent.parent
DECK = TOP / "build/xschem/preamp_op_tb.spice"
LOG = TOP / "build/signoff/primitives.sim.preamp_op/spec/preamp_op/tt/run.log"
SPICE = TOP / "build/spice"
CASES = TOP / "tests/cases/preamp_hand"

# Inputs in antiphase keep SN and SP still, so the bench's gain is the
# small-signal gain of the formula. Only the sweep's 10 uV step and the
# printed digits are left, well under 0.1 %.
TOLERANCE = 0.02

QUANTITIES = ("gain", "gm_n", "gds_n", "gm_p", "gds_p")

# Each case folder of tests/cases/preamp_hand and what its verdict must
# say: None for a pass, else a part of the failure's message.
CASES_EXPECTED = {
    "good": None,
    "inside": None,
    "past_first": "worst comp",
    "past_last": "worst small",
    "factor_two": "worst small",
    "missing_figure": "no figure gds_comp_p",
    "garbled_figure": "is no number",
    "nan_figure": "gm_small_n = nan",
    "figure_twice": "printed twice",
    "zero_conductance": "no output conductance",
    "unknown_instance": "figures of no preamp: gain_other_a",
    "empty_log": "no figure gain_comp_a",
    "missing_cell": "No such file",
    "no_preamp": "instantiates no preamp",
    "latch_only": "no preamp with INP and INN",
}


# ---- readers ---------------------------------------------------------

def instances(deck):
    """Bench instance tag (xcomp gives comp) and cell of every preamp."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "xX" and words[-1].startswith("preamp_"):
            found[words[0][1:].lower()] = words[-1]
    if not found:
        raise ValueError("the bench deck instantiates no preamp cell")
    return found


def crossed(cell, text):
    """Whether the subcircuit is a latch, from its ports."""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return "INP" not in words[2:]
    raise ValueError(f"{cell}: no .subckt line of that name")


def measured(log):
    """Every gain_TAG_a, gm_TAG_n, gds_TAG_n, gm_TAG_p and gds_TAG_p figure."""
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(gain|gm|gds)_([a-z0-9]+)_([anp]) = (\S+)$", line)
        if not match:
            continue
        kind, tag, side, text = match.groups()
        if (kind == "gain") != (side == "a"):
            continue
        name = f"{kind}_{tag}_{side}"
        key = (tag, "gain" if kind == "gain" else f"{kind}_{side}")
        value = figure_value(name, text, key in figures)
        if not math.isfinite(value):
            raise ValueError(f"figure {name} = {value}")
        figures[key] = value
    return figures


def figure_name(tag, quantity):
    if quantity == "gain":
        return f"gain_{tag}_a"
    kind, side = quantity.split("_")
    return f"{kind}_{tag}_{side}"


# ---- judgement -------------------------------------------------------

def judge(deck, log, read_cell):
    """Rows of (tag, hand, bench, error, judged) for every preamp.

    A latch's gain is printed beside the formula but not judged, because
    with OUTP held the other inverter's current moves SN and SP, which the
    formula leaves out."""
    cells = instances(deck)
    figures = measured(log)
    rows = []
    for tag, cell in sorted(cells.items()):
        latch = crossed(cell, read_cell(cell))
        values = {}
        for quantity in QUANTITIES:
            if (tag, quantity) not in figures:
                raise ValueError(f"the log has no figure {figure_name(tag, quantity)}")
            values[quantity] = figures.pop((tag, quantity))
        conductance = values["gds_n"] + values["gds_p"]
        if conductance <= 0:
            raise ValueError(f"{tag}: gds_n + gds_p = {conductance:g} gives no output conductance")
        hand = (values["gm_n"] + values["gm_p"]) / conductance
        rows.append((tag, hand, values["gain"], values["gain"] / hand - 1, not latch))
    if figures:
        extra = ", ".join(sorted(figure_name(tag, quantity) for tag, quantity in figures))
        raise ValueError(f"the log has figures of no preamp: {extra}")
    if not any(row[4] for row in rows):
        raise ValueError("the bench holds no preamp with INP and INN, and a latch is not judged")
    return rows


def verdict(rows):
    judged = [row for row in rows if row[4]]
    tag, hand, bench, error, _ = max(judged, key=lambda row: abs(row[3]))
    summary = (f"{len(judged)} preamps, worst {tag} at {100 * error:+.3f} % "
               f"of (gm_n + gm_p)/(gds_n + gds_p) = {hand:.3f} (limit {100 * TOLERANCE:.0f} %)")
    return all(abs(row[3]) <= TOLERANCE for row in judged), summary


def run(deck_path, log_path, spice_folder):
    return judge_files(judge, deck_path, log_path, spice_folder)


# ---- cases -----------------------------------------------------------

def run_cases():
    return run_folder_cases("preamp hand", CASES, CASES_EXPECTED,
                            lambda deck, log, cells: verdict(run(deck, log, cells)))


# ---- main ------------------------------------------------------------

def main(arguments):
    if arguments == ["--cases"]:
        return run_cases()
    try:
        rows = run(DECK, LOG, SPICE)
    except (OSError, ValueError) as error:
        print(f"FAIL preamp hand calculation: {error}")
        return 1
    passed, summary = verdict(rows)
    for tag, hand, bench, error, judged in rows:
        note = "" if judged else ", not judged (latch)"
        print(f"  {tag}: formula {hand:.3f}, bench {bench:.3f} ({100 * error:+.3f} %){note}")
    print(f"{'PASS' if passed else 'FAIL'} preamp hand calculation: {summary}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
