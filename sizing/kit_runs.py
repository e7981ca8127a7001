#!/usr/bin/env python3
# ----------------------------------------------------------------------
# kit_runs.py  kit figures for the sizing code, from ngspice
# ----------------------------------------------------------------------

import argparse
import os
import re
import sys

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(TOP, "study", "resistor"))
from arith import StudyError  # noqa: E402
from runs import folder_for, ngspice, write  # noqa: E402

CORNERS = (("tt", "tt", 27.0), ("ss_hot", "ss", 85.0), ("ff_cold", "ff", -40.0))
SUPPLIES = (1.08, 1.20, 1.32)
DRAIN_VOLTS = 0.01

# one gate finger of the library's gates
FINGERS = {"nmos": (0.5, 0.13), "pmos": (1.0, 0.13)}


# ---- on-resistance -----------------------------------------------------

def deck(process, temp):
    wn, ln = FINGERS["nmos"]
    wp, lp = FINGERS["pmos"]
    lines = [f"* on-resistance of one gate finger, mos_{process}",
             f".lib cornerMOSlv.lib mos_{process}",
             f".temp {temp:g}",
             ".param vg=1.2",
             "VG G 0 {vg}",
             f"VDN DN 0 {DRAIN_VOLTS:g}",
             f"XN DN G 0 0 sg13_lv_nmos w={wn}u l={ln}u ng=1 m=1",
             "VS S 0 {vg}",
             f"VDP DP 0 {{vg-{DRAIN_VOLTS:g}}}",
             f"XP DP 0 S S sg13_lv_pmos w={wp}u l={lp}u ng=1 m=1",
             ".control",
             "set numdgt=10"]
    for vdd in SUPPLIES:
        tag = f"{vdd:.2f}".replace(".", "p")
        lines += [f"alterparam vg={vdd}", "reset", "op",
                  f"let ron_nmos_{tag} = -{DRAIN_VOLTS:g}/i(vdn)",
                  f"let ron_pmos_{tag} = {DRAIN_VOLTS:g}/i(vdp)",
                  f"print ron_nmos_{tag} ron_pmos_{tag}"]
    lines += [".endc", ".end"]
    return lines


def figures(log):
    with open(log) as handle:
        text = handle.read()
    table = {}
    for device in FINGERS:
        row = []
        for vdd in SUPPLIES:
            tag = f"{vdd:.2f}".replace(".", "p")
            found = re.findall(rf"^ron_{device}_{tag}\s*=\s*(\S+)\s*$", text, re.M)
            if len(found) != 1:
                raise StudyError(f"{log}: {len(found)} lines print ron_{device}_{tag}")
            value = float(found[0])
            if not value > 0:
                raise StudyError(f"{log}: ron_{device}_{tag} = {found[0]} is not above 0")
            row.append(value)
        table[device] = row
    return table


def main():
    parser = argparse.ArgumentParser(description="kit figures for the sizing code")
    parser.add_argument("--work", default=os.path.join(TOP, "build", "run", "sizing_kit"))
    parser.add_argument("--out", default=os.path.join(TOP, "sizing", "kit.toml"))
    arguments = parser.parse_args()
    out = ["# " + "-" * 70,
           "# kit.toml  kit figures that the sizing code reads",
           "# " + "-" * 70,
           "",
           "# Written by sizing/kit_runs.py from ngspice runs of the kit's models.",
           "",
           "# ---- on-resistance of one gate finger -----------------------------",
           f"# nmos w {FINGERS['nmos'][0]} um and pmos w {FINGERS['pmos'][0]} um, l 0.13 um,",
           f"# {DRAIN_VOLTS * 1000:g} mV across the channel, gate at the supply; ohms at",
           "# " + ", ".join(f"{vdd:.2f}" for vdd in SUPPLIES) + " V",
           "",
           "[on_resistance]",
           "supplies = [" + ", ".join(f"{vdd:.2f}" for vdd in SUPPLIES) + "]"]
    try:
        for name, process, temp in CORNERS:
            folder = folder_for(arguments.work, name)
            write(folder, "ron.sp", deck(process, temp))
            table = figures(ngspice(folder, "ron.sp"))
            out += ["", f"[on_resistance.{name}]", f"process = \"{process}\"",
                    f"temp    = {temp:g}"]
            for device, row in table.items():
                out.append(f"{device}    = [" + ", ".join(f"{value:.2f}" for value in row) + "]")
    except StudyError as error:
        print(f"kit_runs: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"kit_runs: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
