#!/usr/bin/env python3
# ----------------------------------------------------------------------
# swing.py  terminal voltages of the PPF's devices against the kit
# ----------------------------------------------------------------------

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import check  # noqa: E402
import derive  # noqa: E402
import network  # noqa: E402
from kit import LockError, StudyError, number, read  # noqa: E402
from netlist import flatten  # noqa: E402
from runs import MODELS, folder_for, ngspice  # noqa: E402

TOP = derive.TOP
BENCH = os.path.join(TOP, "build", "xschem", "ppf_swing_tb.spice")
LIMITS = os.path.join(TOP, "signoff", "tsense.limits.toml")
CI_CORNERS = ("tt", "ss_hot", "ff_cold")
PHASES = {"acquisition": 0.5, "lock": 1.0}
MODES = {"on": (1, 1), "off": (0, 0), "window": (0, 1)}
WINDOW_EDGE_SECONDS = 100e-12
PERIODS = 4
SETTLE_PERIODS = 2
STEPS = 400
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# The step-3 preamplifier's enable edges kick its source nodes past the
# rating; that is the comparator block's to mend, and stays listed.
LISTED_MISS = "lazuli:case:comparator_enable_kick"
RATING_KEYS = ("VGS_MAX", "VGD_MAX", "VGB_MAX", "VDS_MAX", "VDB_MAX", "VSB_MAX")
TERMINALS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
             "rsil": ("1", "2", "bn"), "rhigh": ("1", "2", "bn"), "rppd": ("1", "2", "bn"),
             "cmim": ("plus", "minus")}


# ---- the kit's rating -------------------------------------------------------

# The safe-operating-area limits that the kit's model parameters give its
# 1.2 V MOS devices; every one must be present and the least is the rating.
def rating(models=MODELS):
    return rating_file(os.path.join(models, "sg13g2_moslv_parm.lib"))


def rating_file(path):
    text = read(path)
    values = []
    for key in RATING_KEYS:
        found = re.findall(rf"\b{key}\s*=\s*(\S+)", text)
        if not found:
            raise LockError(f"{path}: no {key}")
        values += [number(value, f"{path} {key}") for value in found]
    if min(values) <= 0:
        raise LockError(f"{path}: a rating is not above 0")
    return min(values)


# ---- corners --------------------------------------------------------------------

def corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LockError(f"{path}: {error}") from None
    found = {entry.get("name"): entry for entry in limits.get("corner", [])}
    chosen = []
    for name in CI_CORNERS:
        if name not in found:
            raise LockError(f"{path}: no corner {name}")
        entry = found[name]
        for key in ("process", "res", "cap", "temp"):
            if key not in entry:
                raise LockError(f"{path}: corner {name} gives no {key}")
        chosen.append(entry)
    return chosen


# ---- devices ------------------------------------------------------------------

def instances(path):
    found = []
    for line in read(path).splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            found.append((words[0].lower(), [word.lower() for word in words[1:-1]], words[-1]))
    if not found:
        raise LockError(f"{path}: no subcircuit instance")
    return found


# Every device of every instance in the bench, with its terminals named as
# ngspice names the nodes.
def devices(library, bench_instances):
    found = []
    for name, nodes, cell in bench_instances:
        for element in flatten(library, cell, nodes, name + "."):
            kind = element[0]
            if kind in "RC":
                continue
            terminals = [node.lower() for node in element[1:-1]]
            if len(terminals) != len(TERMINALS[kind]):
                raise LockError(f"{cell}: a {kind} with {len(terminals)} terminals")
            found.append((kind, cell, terminals))
    return found


def probe(node):
    return "0" if node == "0" else f"v({node})"




# A control block run after the bench's transient: ngspice allows at most
# 99 par() calls among .meas lines, so each pair is a vector measured here.
def measures(found, period):
    start, stop = SETTLE_PERIODS * period, PERIODS * period
    window = f"from={start:.6e} to={stop:.6e}"
    lines = [".control"]
    for index, (_, _, terminals) in enumerate(found):
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                a, b = terminals[first], terminals[second]
                if a == b:
                    continue
                lines += [f"let across = abs({probe(a)}-{probe(b)})",
                          f"meas tran d{index}_{first}{second} max across {window}"]
    for node in ("o1", "o2", "c1", "c2"):
        for kind in ("max", "min"):
            lines.append(f"meas tran {node}_{kind} {kind} v({node}) {window}")
    return lines + [".endc"]


# Largest terminal voltage of each device from the measured pairs; a pair
# that ngspice did not print fails.
def largest(found, log_text, where):
    values = {}
    for match in re.finditer(r"^(d\d+_\d\d|[oc][12]_m(?:ax|in))\s*=\s*(\S+)", log_text, re.M):
        value = number(match.group(2), f"{where} {match.group(1)}")
        if match.group(1) in values and values[match.group(1)] != value:
            raise LockError(f"{where}: {match.group(1)} printed twice with two values")
        values[match.group(1)] = value
    result = []
    for index, (kind, cell, terminals) in enumerate(found):
        worst = None
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                if terminals[first] == terminals[second]:
                    continue
                key = f"d{index}_{first}{second}"
                if key not in values:
                    raise LockError(f"{where}: no figure {key}")
                if worst is None or values[key] > worst[0]:
                    worst = (values[key], TERMINALS[kind][first], TERMINALS[kind][second])
        result.append((kind, cell, terminals, worst))
    nodes = {}
    for node in ("o1", "o2", "c1", "c2"):
        for kind in ("max", "min"):
            key = f"{node}_{kind}"
            if key not in values:
                raise LockError(f"{where}: no figure {key}")
            nodes[key] = values[key]
    return result, nodes


# The worst device of a kind, and whether any lies past the limit.
def judge(result, limit):
    mos = [entry for entry in result if entry[0] in MOS and entry[3] is not None]
    passive = [entry for entry in result if entry[0] not in MOS and entry[3] is not None]
    if not mos:
        raise LockError("no MOS device was measured")
    worst_mos = max(mos, key=lambda entry: entry[3][0])
    worst_passive = max(passive, key=lambda entry: entry[3][0]) if passive else None
    past = [entry for entry in mos if entry[3][0] > limit]
    return worst_mos, worst_passive, past


# ---- runs ----------------------------------------------------------------------

def run(work, design, pairs, corner, phase, mode, frequency, library):
    folder = folder_for(work, f"swing_{corner['name']}_{phase}_{mode}")
    period = 1.0 / (frequency * PHASES[phase])
    found = devices(library, instances(BENCH))
    meas_path = os.path.join(folder, "measures.spice")
    with open(meas_path, "w") as handle:
        handle.write("\n".join(measures(found, period)) + "\n")
    condition = network.Condition(corner["name"], corner["res"], corner["cap"], corner["temp"])
    vdd = design["supply"]["vdd_high"]
    lines = ([f"* ppf_swing_tb, {corner['name']}, {phase}, comparator {mode}",
              f".lib cornerMOSlv.lib mos_{corner['process']}",
              f".lib cornerRES.lib res_{condition.res}",
              f".lib cornerCAP.lib cap_{condition.cap}",
              f".temp {condition.temp:g}",
              f".param vdd={vdd:.6g} period={period:.12e} "
              f"ro={design['driver']['ohms']:.6g} edge={check.EDGE_SECONDS:g}",
              f".param window_edge={WINDOW_EDGE_SECONDS:g} "
              f"window_low={MODES[mode][0] * vdd:.6g} window_high={MODES[mode][1] * vdd:.6g}",
              f".csparam drive_hz={1.0 / period:.12e}",
              f".csparam steps={STEPS}", f".csparam periods={PERIODS}"]
             + check.includes(design, "extracted", folder, pairs)
             + check.bench_body(BENCH) + [f".include {meas_path}", ".end"])
    with open(os.path.join(folder, "swing.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log = ngspice(folder, "swing.sp")
    return largest(found, read(log), log)


def main():
    parser = argparse.ArgumentParser(description="terminal voltages of the PPF's devices")
    parser.add_argument("--work", default=os.path.join(TOP, "build", "run", "swing"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args()
    try:
        limit = rating()
        design = derive.load_design()
        pairs = derive.resistor_pairs(arguments.work)
        library = derive.library(design, "extracted", pairs)
        tasks = []
        for corner in corners():
            condition = network.Condition(corner["name"], corner["res"], corner["cap"],
                                          corner["temp"])
            frequency, _ = check.derived(design, "extracted", condition, pairs)
            tasks += [(corner, phase, mode, frequency) for phase in PHASES for mode in MODES]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda task: run(arguments.work, design, pairs, *task,
                                                     library), tasks))
        print(f"rating_v = {limit:.4g}")
        failures, misses = [], []
        for (corner, phase, mode, frequency), (result, nodes) in zip(tasks, results):
            key = f"{corner['name']}_{phase}_{mode}"
            worst_mos, worst_passive, past = judge(result, limit)
            print(f"drive_{key}_mhz = {frequency * PHASES[phase] / 1e6:.4f}")
            print(f"mos_{key}_v = {worst_mos[3][0]:.4f}")
            print(f"mos_{key}_device = {worst_mos[1]}:{'/'.join(worst_mos[2])} "
                  f"{worst_mos[3][1]}-{worst_mos[3][2]}")
            if worst_passive:
                print(f"passive_{key}_v = {worst_passive[3][0]:.4f}")
            for name, value in nodes.items():
                print(f"{name}_{key}_v = {value:.4f}")
            listed = [entry for entry in past
                      if mode == "window" and entry[1] == design["cells"]["comparator"]]
            for entry in past:
                if entry not in listed:
                    failures.append(f"{key}: {entry[1]} {'/'.join(entry[2])} reaches "
                                    f"{entry[3][0]:.4f} V between {entry[3][1]} and "
                                    f"{entry[3][2]}, past the rating of {limit:g} V")
            if listed:
                misses.append(f"{key}: {len(listed)} devices of {listed[0][1]} past the rating "
                              f"of {limit:g} V, up to {max(e[3][0] for e in listed):.4f} V")
        window_runs = [task for task in tasks if task[2] == "window"]
        if not misses and window_runs:
            failures.append(f"every windowed run now keeps within the rating; remove {LISTED_MISS} "
                            "from signoff/pending and this exception from swing.py")
        for miss in misses:
            print(f"swing.py: listed miss ({LISTED_MISS}): {miss}")
        for failure in failures:
            print(f"swing.py: {failure}", file=sys.stderr)
        return 1 if failures else 0
    except StudyError as error:
        print(f"swing.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
