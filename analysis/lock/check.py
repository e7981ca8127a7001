#!/usr/bin/env python3
# ----------------------------------------------------------------------
# check.py  derived lock frequency against ngspice .ac and transient
# ----------------------------------------------------------------------

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import attach  # noqa: E402
import derive  # noqa: E402
from kit import LockError, StudyError, number  # noqa: E402
from runs import folder_for, ngspice  # noqa: E402

TOP = derive.TOP
BENCH = os.path.join(TOP, "build", "xschem", "ppf_lock_tb.spice")
BOUND = 0.005
EDGE_SECONDS = 10e-12


# ---- decks -----------------------------------------------------------------

def bench_body(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise LockError(f"{path}: missing; run make first") from None
    lines = [line for line in text.splitlines() if line.strip().lower() != ".end"]
    return lines


# The cells' netlists, with each extracted resistor pair's body coupling
# moved onto its heads in a copy in the run folder.
def includes(design, view, folder, pairs):
    paths = derive.netlist_paths(design["cells"], view)
    for path in paths.values():
        if not os.path.exists(path):
            raise LockError(f"{path}: missing; run make test first")
    if view == "extracted":
        for role in derive.PAIRS:
            pair = pairs[role]
            text = attach.attach(paths[role], design["cells"][role], pair["ends"], pair["columns"])
            paths[role] = os.path.join(folder, f"{role}_attached.spice")
            with open(paths[role], "w") as handle:
                handle.write(text)
    return [f".include {path}" for path in paths.values()]


def lock_deck(design, view, condition, folder, pairs, frequency, phase):
    return ([f"* ppf_lock_tb, {view} view, {condition.name}",
             f".lib cornerRES.lib res_{condition.res}",
             f".lib cornerCAP.lib cap_{condition.cap}",
             f".temp {condition.temp:g}",
             f".param vdd={design['supply']['vdd']:.6g} period={1.0 / frequency:.12e} "
             f"ro={design['driver']['ohms']:.6g} edge={EDGE_SECONDS:g}",
             f".csparam flock={frequency:.12e}",
             f".csparam target_phase={phase:.12e}"]
            + includes(design, view, folder, pairs) + bench_body(BENCH) + [".end"])


# ---- figures ---------------------------------------------------------------

def printed(path, names):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LockError(f"{path}: cannot be read ({error.strerror})") from None
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise LockError(f"{path}: {len(found)} lines print {name}, one expected")
        figures[name] = number(found[0], f"{path} {name}")
    return figures


# The move of a measured lock frequency from the derived one, which fails
# beyond the bound.
def agreement(name, measured, derived, bound=BOUND):
    if not (measured > 0 and derived > 0):
        raise LockError(f"{name}: frequencies must be above 0 ({measured!r}, {derived!r})")
    move = measured / derived - 1.0
    if abs(move) > bound:
        raise LockError(f"{name}: {measured / 1e6:.6f} MHz against {derived / 1e6:.6f} MHz "
                        f"derived, {move * 100:+.3f} % beyond {bound * 100:g} %")
    return move


# The .ac and the transient figure of one run against the derived frequency,
# each as its move; any past the bound fails, naming all of them.
def compare(name, figures, derived_hz, bound=BOUND):
    moves, failures = {}, []
    for source in ("ac", "tran"):
        try:
            moves[source] = agreement(f"{source} {name}", figures[f"f_{source}_hz"], derived_hz,
                                      bound)
        except LockError as error:
            failures.append(str(error))
    if failures:
        raise LockError("; ".join(failures))
    return moves


# ---- runs ------------------------------------------------------------------

def derived(design, view, condition, pairs):
    library = derive.library(design, view, pairs)
    lock = derive.Lock(library, design["cells"], condition, design["driver"]["ohms"],
                       design["comparator"]["load_ff"] * 1e-15, True, design["supply"]["vdd"])
    period = lock.period()
    return 1.0 / period, lock.phase(1.0 / period)


def run(work, design, view, condition, pairs):
    folder = folder_for(work, f"lock_{view}_{condition.name}")
    frequency, phase = derived(design, view, condition, pairs)
    with open(os.path.join(folder, "lock.sp"), "w") as handle:
        handle.write("\n".join(lock_deck(design, view, condition, folder, pairs, frequency,
                                         phase)) + "\n")
    log = ngspice(folder, "lock.sp")
    figures = printed(log, ("f_ac_hz", "f_tran_hz", "crossing_fraction"))
    figures.update(f_derived_hz=frequency, phase_deg=phase, log=log)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(TOP, "build", "run", "lock"))
    parser.add_argument("--views", default="extracted,schematic")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args()
    try:
        design = derive.load_design()
        pairs = derive.resistor_pairs(arguments.work)
        tasks = [(view, condition) for view in arguments.views.split(",")
                 for condition in design["conditions"]]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda task: run(arguments.work, design, *task, pairs), tasks))
        failures = []
        for (view, condition), figures in zip(tasks, results):
            key = f"{view}_{condition.name}"
            print(f"f_derived_{key}_mhz = {figures['f_derived_hz'] / 1e6:.6f}")
            for source in ("ac", "tran"):
                print(f"f_{source}_{key}_mhz = {figures[f'f_{source}_hz'] / 1e6:.6f}")
            try:
                moves = compare(key, figures, figures["f_derived_hz"])
                for source, move in moves.items():
                    print(f"move_{source}_{key}_pct = {move * 100:+.4f}")
            except LockError as error:
                failures.append(str(error))
        for failure in failures:
            print(f"check.py: {failure}", file=sys.stderr)
        return 1 if failures else 0
    except StudyError as error:
        print(f"check.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
