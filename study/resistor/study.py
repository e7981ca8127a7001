#!/usr/bin/env python3
# ----------------------------------------------------------------------
# study.py  rsil, rppd and rhigh compared from ngspice sweeps
# ----------------------------------------------------------------------

import argparse
import datetime
import json
import os
import platform
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import arith  # noqa: E402
import coupling  # noqa: E402
import report  # noqa: E402
from arith import StudyError  # noqa: E402
from runs import MODELS, folder_for, ngspice, write  # noqa: E402

TOP = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

TYPES = ("rsil", "rppd", "rhigh")
CORNERS = ("res_typ", "res_bcs", "res_wcs")
TEMPS = [float(t) for t in range(-40, 90, 5)]
SHORT_TEMPS = [-40.0, 25.0, 85.0]
VOLTS_STEP = 0.1
VOLTS_MAX = 1.3
VOLTS_COUNT = 27
SAMPLES = 200
SEED = 9
SENSE_VOLTS = 0.01
MISMATCH_VOLTS = 0.1


# ---- pairs from the generator ------------------------------------------

def pair(work, label):
    folder = os.path.join(work, "pairs")
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, f"{label}.spice")
    result = subprocess.run(["tclsh", os.path.join(TOP, "study", "resistor", "pair.tcl"),
                             label, netlist], capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"pair.tcl {label}: {result.stderr.strip() or 'failed'}")
    figures = {"netlist": netlist, "ends": []}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" ")
        value = value.strip()
        if key == "ends":
            index, bottom, top = value.split()
            figures["ends"].append((int(index), bottom, top))
        elif key == "columns":
            figures["columns"] = value.split()
        elif key in ("cell", "type", "cap_cell", "cap_netlist"):
            figures[key] = value
        else:
            figures[key] = arith.number(value, f"pair.tcl {label} {key}")
    for key in ("cell", "type", "w", "nseg", "l", "space", "area_um2", "columns"):
        if key not in figures:
            raise StudyError(f"pair.tcl {label}: no {key} printed")
    return figures


# A figure of the sign-off report of primitives.
def signed_off(key):
    path = os.path.join(TOP, "build", "signoff", "primitives", "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: cannot be read ({error}); run make test first") from None
    if key not in report.get("figures", {}):
        raise StudyError(f"{path}: no figure {key}")
    return arith.number(str(report["figures"][key]), f"{path} {key}")


def signed_off_area(cell):
    return signed_off(f"{cell}.area_um2")


# ---- benches ------------------------------------------------------------

# Resistor A of a pair from VA at node a, B and the substrate at 0 V,
# with the control lines given; returns the log.
def resistor_run(work, folder_name, deck_name, title, corner, figures, control):
    folder = folder_for(work, folder_name)
    lines = [f"* {title}",
             f".lib cornerRES.lib {corner}",
             f".include {figures['netlist']}",
             f"XP a 0 0 0 0 {figures['cell']}",
             "VA a 0 dc 0",
             ".control", "set numdgt=12", "set height=100000"]
    lines += control + [".endc", ".end"]
    write(folder, deck_name, lines)
    return ngspice(folder, deck_name)


def temperature_run(work, label, figures, corner, temps):
    control = [f"alter VA dc = {SENSE_VOLTS}",
               f"let temps = vector({len(temps)})", f"let ohms = vector({len(temps)})",
               "let k = 0",
               "foreach t " + " ".join(f"{t:g}" for t in temps),
               "  set temp = $t", "  op",
               "  let temps[k] = $t",
               f"  let ohms[k] = {SENSE_VOLTS}/(-i(VA))",
               "  let k = k + 1",
               "end", "print temps ohms"]
    log = resistor_run(work, f"temperature_{label}_{corner}", "temperature.sp",
                       f"resistance of {figures['cell']} resistor A against temperature",
                       corner, figures, control)
    read_temps, ohms = arith.printed_table(log, ("temps", "ohms"), len(temps))
    if read_temps != temps:
        raise StudyError(f"{log}: the temperatures differ from the deck's")
    return ohms


def voltage_run(work, label, figures, corner):
    control = [f"dc VA {-VOLTS_MAX} {VOLTS_MAX} {VOLTS_STEP}",
               "let volts = v(a)", "let amps = -i(VA)",
               "print volts amps"]
    log = resistor_run(work, f"voltage_{label}_{corner}", "voltage.sp",
                       f"resistance of {figures['cell']} resistor A against its voltage",
                       corner, figures, control)
    volts, amps = arith.printed_table(log, ("volts", "amps"), VOLTS_COUNT)
    volts = [round(v, 9) for v in volts]
    ohms = [v / a if v != 0.0 else 0.0 for v, a in zip(volts, amps)]
    if any(v != 0.0 and r <= 0.0 for v, r in zip(volts, ohms)):
        raise StudyError(f"{log}: a chord resistance is not positive")
    return volts, ohms


# R at the two ends of the voltage sweep from two operating points, to
# hold the fitted coefficients against a second simulation.
def voltage_ends_run(work, label, figures, corner):
    control = ["let volts = vector(2)", "let ohms = vector(2)",
               f"alter VA dc = {VOLTS_MAX}", "op",
               f"let volts[0] = {VOLTS_MAX}", f"let ohms[0] = {VOLTS_MAX}/(-i(VA))",
               f"alter VA dc = {-VOLTS_MAX}", "op",
               f"let volts[1] = {-VOLTS_MAX}", f"let ohms[1] = {-VOLTS_MAX}/(-i(VA))",
               "print volts ohms"]
    log = resistor_run(work, f"voltage_ends_{label}_{corner}", "ends.sp",
                       f"resistance of {figures['cell']} resistor A at two voltages",
                       corner, figures, control)
    _, ohms = arith.printed_table(log, ("volts", "ohms"), 2)
    return ohms


def mismatch_run(work, label, figures, corner):
    folder = folder_for(work, f"mismatch_{label}_{corner}")
    lines = [f"* mismatch of {SAMPLES} {figures['cell']} pairs",
             f".option seed={SEED}",
             f".lib cornerRES.lib {corner}_mismatch",
             f".include {figures['netlist']}"]
    for k in range(SAMPLES):
        lines += [f"X{k} a{k} 0 b{k} 0 0 {figures['cell']}",
                  f"VA{k} a{k} 0 dc {MISMATCH_VOLTS}",
                  f"VB{k} b{k} 0 dc {MISMATCH_VOLTS}"]
    lines += [".control", "set numdgt=12", "set height=100000", "op",
              f"let ra = vector({SAMPLES})", f"let rb = vector({SAMPLES})"]
    for k in range(SAMPLES):
        lines += [f"let ra[{k}] = {MISMATCH_VOLTS}/(-i(VA{k}))",
                  f"let rb[{k}] = {MISMATCH_VOLTS}/(-i(VB{k}))"]
    lines += ["print ra rb", ".endc", ".end"]
    write(folder, "mismatch.sp", lines)
    log = ngspice(folder, "mismatch.sp")
    ra, rb = arith.printed_table(log, ("ra", "rb"), SAMPLES)
    return arith.ratio_sigma_pct(list(zip(ra, rb)))



# ---- the kit's model card -----------------------------------------------

def model_card(model, key):
    return arith.model_card_value(os.path.join(MODELS, "resistors_mod.lib"), model, key)


# ---- short run ----------------------------------------------------------

def short(work):
    figures = pair(work, "ppf")
    ohms = temperature_run(work, "ppf", figures, "res_typ", SHORT_TEMPS)
    r0, tc1, tc2 = arith.temperature_coefficients(SHORT_TEMPS, ohms)
    card = model_card("rmod_rsil", "tc1")
    period, at = arith.period_residual(SHORT_TEMPS, ohms)
    print(f"short: {figures['cell']} res_typ R27 {r0:.2f} ohm, TC1 {tc1 * 1e6:.1f} ppm/K "
          f"(model card {card * 1e6:.1f}), TC2 {tc2 * 1e6:.3f} ppm/K2, "
          f"period residual {period:+.3f} C at {at:g} C")
    arith.check_tc1(tc1, card)
    signed = signed_off_area(figures["cell"])
    arith.check_outline(figures["cell"], figures["area_um2"], signed)
    print(f"short: outline {figures['area_um2']:.2f} um2, signed off {signed:.2f} um2")


# ---- full run -----------------------------------------------------------

def full(work, jobs):
    labels = {"rsil": "ppf", "rppd": "rppd", "rhigh": "rhigh"}
    pairs = {name: pair(work, labels[name]) for name in TYPES}
    ppf_cell = pairs["rsil"]["cell"]

    tasks = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name in TYPES:
            for corner in CORNERS:
                figures = pairs[name]
                tasks[("temperature", name, corner)] = pool.submit(
                    temperature_run, work, name, figures, corner, TEMPS)
                tasks[("voltage", name, corner)] = pool.submit(
                    voltage_run, work, name, figures, corner)
                tasks[("mismatch", name, corner)] = pool.submit(
                    mismatch_run, work, name, figures, corner)
        tasks[("ends",)] = pool.submit(voltage_ends_run, work, "rsil", pairs["rsil"], "res_typ")
        ppf = coupling.Study(work, pairs["rsil"], TOP)
        for task in ppf.tasks():
            tasks[("coupling",) + task[0]] = pool.submit(*task[1:])
        results = {key: future.result() for key, future in tasks.items()}

    rows = {}
    for name in TYPES:
        for corner in CORNERS:
            ohms = results[("temperature", name, corner)]
            r0, tc1, tc2 = arith.temperature_coefficients(TEMPS, ohms)
            period = arith.period_residual(TEMPS, ohms)
            frequency = arith.frequency_residual(TEMPS, ohms)
            volts, chord = results[("voltage", name, corner)]
            _, vc1, vc2 = arith.voltage_coefficients(volts, chord)
            rows[(name, corner)] = dict(r0=r0, tc1=tc1, tc2=tc2, period=period,
                                        frequency=frequency, vc1=vc1, vc2=vc2,
                                        sigma=results[("mismatch", name, corner)])
    worst = {}
    for name in TYPES:
        residuals = {corner: rows[(name, corner)]["period"][0] for corner in CORNERS}
        corner = arith.worst(residuals)
        worst[name] = (corner, residuals[corner])
    choice, better = arith.choose("rsil", {name: worst[name][1] for name in TYPES},
                                  {name: pairs[name]["area_um2"] for name in TYPES})

    signed = signed_off_area(ppf_cell)
    arith.check_outline(ppf_cell, pairs["rsil"]["area_um2"], signed)
    ppf_figures = ppf.figures(results)

    # asymmetry of R between +1.3 V and -1.3 V, fitted against simulated
    plus, minus = results[("ends",)]
    vc1, vc2 = rows[("rsil", "res_typ")]["vc1"], rows[("rsil", "res_typ")]["vc2"]
    fitted = (1.0 + vc1 * VOLTS_MAX + vc2 * VOLTS_MAX ** 2) \
        / (1.0 - vc1 * VOLTS_MAX + vc2 * VOLTS_MAX ** 2) - 1.0
    arith.check_close("rsil asymmetry between +1.3 V and -1.3 V", fitted, plus / minus - 1.0, 0.25)
    ends = dict(fitted=fitted, simulated=plus / minus - 1.0)

    # the sign-off row's 30 samples of the extracted PPF pair
    row_sigma = signed_off("spec.respair_ppf_mismatch")
    arith.check_agreement("mismatch sigma of the PPF pair", rows[("rsil", "res_typ")]["sigma"],
                          row_sigma, 1.5)
    card = model_card("rmod_rsil", "tc1")
    return dict(types=TYPES, corners=CORNERS, pairs=pairs, rows=rows, worst=worst,
                choice=choice, better=better, signed=signed, coupling=ppf_figures,
                card_tc1=card, row_sigma=row_sigma, ends=ends)


# ---- main ---------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="resistor study")
    parser.add_argument("--short", action="store_true")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default=os.path.join(TOP, "build", "study", "resistor"))
    arguments = parser.parse_args()
    for tool in ("ngspice", "tclsh"):
        if shutil.which(tool) is None:
            raise StudyError(f"{tool} is not on PATH")
    if not os.path.isdir(MODELS):
        raise StudyError(f"{MODELS}: the kit's ngspice models are missing")
    work = arguments.work + ("_short" if arguments.short else "")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    if arguments.short:
        short(work)
        return
    results = full(work, max(1, arguments.jobs))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    minutes = (usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60.0
    commit = subprocess.run(["git", "-C", TOP, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "-C", TOP, "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    run = dict(commit=commit + (" with uncommitted changes" if dirty else ""),
               date=datetime.date.today().isoformat(),
               machine=f"{platform.machine()}, {os.cpu_count()} cores",
               minutes=minutes, jobs=arguments.jobs)
    path = os.path.join(TOP, "doc", "resistor_study.rst")
    with open(path, "w") as handle:
        handle.write(report.render(results, run))
    print(f"study: wrote {path} ({minutes:.1f} CPU minutes)")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        sys.exit(1)
