#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_mirror_hand.py  mirror current ratios against a hand calculation
# ----------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from hand_cases import judge_files, run_folder_cases

TOP = Path(__file__).resolve().parent.parent
DECK = TOP / "build/xschem/mirror_tb.spice"
LOG = TOP / "build/signoff/primitives/spec/mirror/tt/run.log"
SPICE = TOP / "build/spice"
CASES = TOP / "tests/cases/mirror_hand"

# One finger of the largest device that the generator accepts (126) is
# 0.79 % of its current, and the extracted wiring moves a ratio by 0.03 %.
TOLERANCE = 0.005

# Each case folder of tests/cases/mirror_hand and what its verdict must
# say: None for a pass, else a part of the failure's message.
CASES_EXPECTED = {
    "good": None,
    "inside": None,
    "past_first": "worst split D1",
    "past_last": "worst split D2",
    "factor_two": "worst pair D1",
    "finger_short": "worst split D1",
    "missing_figure": "no figure ratio_split_d2",
    "garbled_figure": "is no number",
    "nan_figure": "ratio_pair_d1 = nan",
    "figure_twice": "printed twice",
    "unknown_output": "figures of no mirror output: ratio_pair_d2",
    "empty_log": "no figure ratio_pair_d1",
    "missing_cell": "No such file",
    "no_mirror": "instantiates no mirror",
}


# ---- readers ---------------------------------------------------------

def instances(deck):
    """Bench instance tag (xpair gives pair) and cell of every mirror."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "xX" and words[-1].startswith("mirror_"):
            found[words[0][1:].lower()] = words[-1]
    if not found:
        raise ValueError("the bench deck instantiates no mirror cell")
    return found


def strengths(cell, text):
    """Summed W/L of each output device XMk of one subcircuit."""
    result = {}
    for line in text.splitlines():
        match = re.match(r"XM(\d+) ", line)
        if not match:
            continue
        sizes = dict(re.findall(r"\b(w|l|m)=([^\s]+)", line))
        try:
            w = float(sizes["w"].removesuffix("u"))
            l = float(sizes["l"].removesuffix("u"))
            m = int(sizes["m"])
        except (KeyError, ValueError) as error:
            raise ValueError(f"{cell}: unreadable device line '{line}' ({error})")
        result[int(match.group(1))] = m * w / l
    if 0 not in result or len(result) < 2:
        raise ValueError(f"{cell}: no reference XM0 and output XM1 in the subcircuit")
    return result


def measured(log):
    """Every ratio_TAG_dK figure of the bench log."""
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^ratio_([a-z0-9]+)_d(\d+) = (\S+)$", line)
        if not match:
            continue
        key = (match.group(1), int(match.group(2)))
        if key in figures:
            raise ValueError(f"figure ratio_{key[0]}_d{key[1]} is printed twice")
        try:
            value = float(match.group(3))
        except ValueError:
            raise ValueError(f"figure ratio_{key[0]}_d{key[1]} = '{match.group(3)}' is no number")
        if not math.isfinite(value):
            raise ValueError(f"figure ratio_{key[0]}_d{key[1]} = {value}")
        figures[key] = value
    return figures


# ---- judgement -------------------------------------------------------

def judge(deck, log, read_cell):
    """Rows of (tag, output, hand, bench, error) for every output."""
    cells = instances(deck)
    figures = measured(log)
    rows = []
    for tag, cell in sorted(cells.items()):
        strength = strengths(cell, read_cell(cell))
        for output in sorted(k for k in strength if k > 0):
            if (tag, output) not in figures:
                raise ValueError(f"the log has no figure ratio_{tag}_d{output}")
            hand = strength[output] / strength[0]
            bench = figures.pop((tag, output))
            rows.append((tag, output, hand, bench, bench / hand - 1))
    if figures:
        extra = ", ".join(f"ratio_{tag}_d{output}" for tag, output in sorted(figures))
        raise ValueError(f"the log has figures of no mirror output: {extra}")
    return rows


def verdict(rows):
    worst = max(rows, key=lambda row: abs(row[4]))
    tag, output, hand, bench, error = worst
    summary = (f"{len(rows)} outputs, worst {tag} D{output} at {100 * error:+.4f} % "
               f"of its W/L ratio {hand:.4f} (limit {100 * TOLERANCE:.1f} %)")
    return all(abs(row[4]) <= TOLERANCE for row in rows), summary


def run(deck_path, log_path, spice_folder):
    return judge_files(judge, deck_path, log_path, spice_folder)


# ---- cases -----------------------------------------------------------

def run_cases():
    return run_folder_cases("mirror hand", CASES, CASES_EXPECTED,
                            lambda deck, log, cells: verdict(run(deck, log, cells)))


# ---- main ------------------------------------------------------------

def main(arguments):
    if arguments == ["--cases"]:
        return run_cases()
    try:
        rows = run(DECK, LOG, SPICE)
    except (OSError, ValueError) as error:
        print(f"FAIL mirror hand calculation: {error}")
        return 1
    passed, summary = verdict(rows)
    for tag, output, hand, bench, error in rows:
        print(f"  {tag} D{output}/D0: W/L ratio {hand:.4f}, bench {bench:.6f} ({100 * error:+.4f} %)")
    print(f"{'PASS' if passed else 'FAIL'} mirror hand calculation: {summary}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
