#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_ringstage_hand.py  ring frequency against a stage-delay estimate
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from hand_cases import figure_value, run_cases as run_cases_of

TOP = Path(__file__).resolve().parent.parent
CORNER = "ss_hot"
RING = "medium"
RUN_TAG = "max"
DECK = TOP / "build/xschem/ringstage_tb.spice"
LOG = TOP / f"build/signoff/primitives/spec/ringstage/{CORNER}/run.log"
EXTRACTED = TOP / f"build/signoff/primitives/spec/ringstage/{CORNER}/cells.spice"
LIMITS = TOP / "signoff/primitives.limits.toml"
SPICE = TOP / "build/spice"
RUN = TOP / "build/run/ringstage_hand"
CASES = TOP / "tests/cases/ringstage_hand"
FIXTURES = TOP / "tests/fixtures/ringstage_hand"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"

# The estimate counts only the charge that takes each node through its
# swing. It leaves out the inverters' crowbar current and the current
# through the coupling gates, which are least at ss_hot (weakest gate
# drive) and at the largest current (the swing reaches V(VS)). There the
# medium ring's bench figure lay 14.0 % below the estimate, and a figure
# off by a factor of 2 would lie at +72 % or -57 %.
TOLERANCE = 0.35

# Terminals of one stage on node OUTP(k) = INP(k+1), as (device, charge).
# The inverters' gate-drain terms count again, because the other end of
# each moves the opposite way.
INPUT_TERMS = (("xmnp", "cgg"), ("xmpp", "cgg"), ("xtnp", "css"), ("xtnp", "cjs"),
               ("xtpp", "css"), ("xtpp", "cjs"))
OUTPUT_TERMS = (("xmnp", "cdd"), ("xmnp", "cjd"), ("xmpp", "cdd"), ("xmpp", "cjd"),
                ("xtnn", "cdd"), ("xtnn", "cjd"), ("xtpn", "cdd"), ("xtpn", "cjd"))
MILLER_TERMS = (("xmnp", "cgd"), ("xmpp", "cgd"), ("xmnp", "cdg"), ("xmpp", "cdg"))
DEVICES = {"xmnp": "nmos", "xmpp": "pmos", "xtnp": "nmos", "xtnn": "nmos",
           "xtpp": "pmos", "xtpn": "pmos"}
PARAMETERS = ("cgg", "cdd", "css", "cjd", "cjs", "cgd", "cdg")
STATES = ("low", "high")

# Weight of a wiring capacitor from OUTP or INP to each other port: 2 to
# a node that moves the opposite way, 1 to a rail, and 0 to the node that
# a coupling gate ties it to, which lags by one stage delay only.
WIRING = {
    "OUTP": {"OUTN": 2, "INP": 2, "INN": 0, "VS": 1, "VDD": 1, "VSS": 1},
    "INP": {"INN": 2, "OUTP": 2, "OUTN": 0, "VS": 1, "VDD": 1, "VSS": 1},
}

# Each case folder of tests/cases/ringstage_hand and what its verdict must
# say: None for a pass, else a part of the failure's message.
CASES_EXPECTED = {
    "good": None,
    "inside_high": None,
    "inside_low": None,
    "past_high": "limit 35 %",
    "past_low": "limit 35 %",
    "factor_two": "limit 35 %",
    "stopped": "f_max_medium_mhz = -1",
    "missing_figure": "no figure swing_max_medium_v",
    "garbled_figure": "is no number",
    "nan_figure": "f_max_medium_mhz = nan",
    "figure_twice": "printed twice",
    "missing_current": "no figure i_max_medium_ua",
    "empty_log": "no figure f_max_medium_mhz",
    "missing_probe": "the probe gives no state low",
    "garbled_probe": "is no number",
    "probe_short": "no cdg of xtpn in state high",
    "no_ring": "instantiates no stage of the medium ring",
    "missing_extracted": "holds no subcircuit ringstage_wn0p3_wp0p6_l1_f4_c2",
    "garbled_extracted": "is no capacitor",
    "unknown_port": "joins OUTP to OUTX",
}


# ---- readers ---------------------------------------------------------

def ring(deck):
    """Cell and stage count of the ring tagged RING."""
    cells = set()
    stages = 0
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 7 and re.fullmatch(rf"X{RING}\d+", words[0], re.I):
            cells.add(words[-1])
            stages += 1
    if not stages:
        raise ValueError(f"the bench deck instantiates no stage of the {RING} ring")
    if len(cells) != 1:
        raise ValueError(f"the {RING} ring mixes cells: {sorted(cells)}")
    return cells.pop(), stages


def measured(log):
    """The figures of the ring's run at its largest current."""
    names = {f"f_{RUN_TAG}_{RING}_mhz": "f", f"swing_{RUN_TAG}_{RING}_v": "swing",
             f"vs_{RUN_TAG}_{RING}_v": "vs", f"i_{RUN_TAG}_{RING}_ua": "current"}
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        key = names[name]
        value = figure_value(name, text, key in figures)
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"figure {name} = {value:g}, not a positive number")
        figures[key] = value
    for name, key in names.items():
        if key not in figures:
            raise ValueError(f"the log has no figure {name}")
    return figures


def wiring(text, cell):
    """Weighted wiring capacitance on one node from the extracted cell (F)."""
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
    if not match:
        raise ValueError(f"the extracted netlist holds no subcircuit {cell}")
    total = 0.0
    for line in match.group(0).splitlines():
        if not line.startswith("C"):
            continue
        words = line.split()
        try:
            plus, minus, value = words[1], words[2], float(words[3])
        except (IndexError, ValueError):
            raise ValueError(f"{cell}: '{line}' is no capacitor")
        for node, other in ((plus, minus), (minus, plus)):
            if node not in WIRING:
                continue
            if other not in WIRING[node]:
                raise ValueError(f"{cell}: '{line}' joins {node} to {other}")
            total += WIRING[node][other] * value
    return total


def corner():
    """Process, supply and temperature of CORNER from the limits file."""
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for entry in corners:
        if entry["name"] == CORNER:
            return entry["process"], entry["vdd"], entry["temp"]
    raise ValueError(f"{LIMITS} names no corner {CORNER}")


def probe_deck(cell, process, vdd, temperature, vs):
    """One stage with every port held, at both states of node OUTP."""
    lines = ["* ring-stage capacitance probe",
             f".lib {KIT}/models/cornerMOSlv.lib mos_{process}",
             f".include {SPICE / (cell + '.spice')}",
             f".temp {temperature}",
             f"VDD VDD 0 {vdd}",
             f"VS VS 0 {vs}",
             "VINP INP 0 0",
             f"VINN INN 0 {vs}",
             f"VOUTP OUTP 0 {vs}",
             "VOUTN OUTN 0 0",
             f"X1 INP INN OUTP OUTN VS VDD 0 {cell}",
             ".control"]
    for state in STATES:
        if state == "high":
            lines += [f"alter vinp dc = {vs}", "alter vinn dc = 0",
                      "alter voutp dc = 0", f"alter voutn dc = {vs}"]
        lines += ["op", f"echo \"state = {state}\""]
        for device, kind in DEVICES.items():
            for parameter in PARAMETERS:
                lines.append(f"print @n.x1.{device}.nsg13_lv_{kind}[{parameter}]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe(cell, vs):
    RUN.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", RUN / ".spiceinit")
    (RUN / "probe.sp").write_text(probe_deck(cell, *corner(), vs))
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=RUN, env=environment,
                            capture_output=True, text=True)
    (RUN / "probe.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"ngspice exited with {result.returncode} (see {RUN / 'probe.log'})")
    return result.stdout


def capacitances(text):
    """Device parameters of each state: {state: {(device, parameter): F}}."""
    states = {}
    state = None
    for line in text.splitlines():
        marker = re.match(r"^state = (\w+)$", line)
        if marker:
            state = marker.group(1)
            states[state] = {}
            continue
        match = re.match(r"^@n\.x1\.(\w+)\.nsg13_lv_[np]mos\[(\w+)\] = (\S+)$", line)
        if not match or state is None:
            continue
        device, parameter, value = match.groups()
        try:
            states[state][(device, parameter)] = float(value)
        except ValueError:
            raise ValueError(f"{device} {parameter} = '{value}' in state {state} is no number")
    for state in STATES:
        if state not in states:
            raise ValueError(f"the probe gives no state {state}")
        for device in DEVICES:
            for parameter in PARAMETERS:
                if (device, parameter) not in states[state]:
                    raise ValueError(f"the probe gives no {parameter} of {device} in state {state}")
    return states


# ---- judgement -------------------------------------------------------

def device_capacitance(states):
    """Mean over both states of the devices' charge per volt on one node (F)."""
    total = 0.0
    for values in states.values():
        total += sum(values[term] for term in INPUT_TERMS + OUTPUT_TERMS + MILLER_TERMS)
    return total / len(states)


def judge(deck, log, extracted, probe_text):
    cell, stages = ring(deck)
    figures = measured(log)
    current = figures["current"] * 1e-6
    devices = device_capacitance(capacitances(probe_text))
    wires = wiring(extracted, cell)
    delay = (devices + wires) * figures["swing"] / current
    hand = 1.0 / (2 * stages * delay) / 1e6
    return dict(cell=cell, stages=stages, current=current, devices=devices, wires=wires,
                delay=delay, hand=hand, bench=figures["f"], swing=figures["swing"],
                error=figures["f"] / hand - 1)


def verdict(row):
    summary = (f"{row['stages']} stages of {row['cell']} at {1e6 * row['current']:.1f} uA "
               f"and {CORNER}: C = {1e15 * row['devices']:.1f} fF of devices and "
               f"{1e15 * row['wires']:.1f} fF of wiring, swing {row['swing']:.3f} V, "
               f"t_d = {1e12 * row['delay']:.0f} ps, hand {row['hand']:.2f} MHz, "
               f"bench {row['bench']:.2f} MHz ({100 * row['error']:+.1f} %, "
               f"limit {100 * TOLERANCE:.0f} %)")
    return abs(row["error"]) <= TOLERANCE, summary


# ---- cases -----------------------------------------------------------

def case_file(folder, name):
    for path in (folder / name, CASES / name, FIXTURES / name):
        if path.exists():
            return path
    return folder / name


def run_cases():
    def attempt(folder):
        row = judge(case_file(folder, "deck.spice").read_text(),
                    (folder / "run.log").read_text(),
                    case_file(folder, "cells.spice").read_text(),
                    case_file(folder, "probe.log").read_text())
        return verdict(row)
    folders = [path for path in CASES.iterdir() if path.is_dir()]
    return run_cases_of("ringstage hand", folders, CASES_EXPECTED, attempt)


# ---- main ------------------------------------------------------------

def main(arguments):
    if arguments == ["--cases"]:
        return run_cases()
    try:
        deck = DECK.read_text()
        log = LOG.read_text()
        cell, _ = ring(deck)
        row = judge(deck, log, EXTRACTED.read_text(), probe(cell, measured(log)["vs"]))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"FAIL ringstage hand calculation: {error}")
        return 1
    passed, summary = verdict(row)
    print(f"{'PASS' if passed else 'FAIL'} ringstage hand calculation: {summary}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
