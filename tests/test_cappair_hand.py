#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_cappair_hand.py  PPF capacitor pair against a hand calculation
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

TOP = Path(__file__).resolve().parent.parent
CELL = "cappair_500f_a2"
LOG = TOP / "build/signoff/primitives/spec/cappair/tt/run.log"
SCHEMATIC = TOP / f"build/spice/{CELL}.spice"
TOLERANCE = 0.002

# cmim at the typical corner: 1.5 fF/um2 of area and 0.04 fF/um along each
# edge, both counted twice in the model's perimeter term. The extraction
# adds 0.021 fF/um along the TopMetal1 patch, 0.2 um inside the MIM.
AREA = 1.5
EDGE = 0.04
FRINGE = 0.021
INSET = 0.2


def units(path):
    sizes = []
    for line in path.read_text().splitlines():
        if re.match(r"XA\d+ A1 A2 cap_cmim ", line):
            width = re.search(r"\bw=([\d.]+)u", line)
            length = re.search(r"\bl=([\d.]+)u", line)
            if not width or not length:
                raise ValueError(f"{path}: no w or l in '{line}'")
            sizes.append((float(width.group(1)), float(length.group(1))))
    if not sizes:
        raise ValueError(f"{path} holds no unit of capacitor A")
    return sizes


def measured(path):
    found = re.findall(r"^ca_ppf_ff = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path} holds {len(found)} lines 'ca_ppf_ff = ...'")
    return float(found[0])


def hand(sizes):
    return sum(AREA * w * l + 2 * EDGE * (w + l) + FRINGE * 2 * (w + l - 4 * INSET)
               for w, l in sizes)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--log", type=Path, default=LOG)
    parser.add_argument("--hand", action="store_true", help="print the hand figure only")
    arguments = parser.parse_args()
    try:
        sizes = units(arguments.schematic)
        figure = hand(sizes)
        if arguments.hand:
            print(f"{figure:.6f}")
            return 0
        bench = measured(arguments.log)
    except (OSError, ValueError) as error:
        print(f"FAIL cappair hand calculation: {error}")
        return 1

    error = bench / figure - 1
    verdict = "PASS" if abs(error) <= TOLERANCE else "FAIL"
    print(f"{verdict} cappair hand calculation: {len(sizes)} units of {sizes[0][0]} x {sizes[0][1]} um "
          f"give {figure:.2f} fF from area, edge and patch fringe, the bench measured {bench:.2f} fF "
          f"on the extracted netlist ({100 * error:+.3f} %, limit {100 * TOLERANCE:.1f} %)")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
