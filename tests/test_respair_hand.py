#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_respair_hand.py  PPF pair resistance against a hand calculation
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

TOP = Path(__file__).resolve().parent.parent
CELL = "respair_rsil_60k_w0p5_n50_cc"
LOG = TOP / "build/signoff/primitives/spec/respair/tt/run.log"
SCHEMATIC = TOP / f"build/spice/{CELL}.spice"
TOLERANCE = 0.005

# rsil at the typical corner: 7 ohm/sq on a body 0.02 um wider than drawn.
# Each head as extracted is one contact cut (15 ohm) and one via (9 ohm);
# the model keeps none of its own head once postsim is set.
SHEET = 7.0
WIDTH_BIAS = 0.02
HEAD = 15.0 + 9.0


def segments(path):
    lengths, widths = [], []
    for line in path.read_text().splitlines():
        if re.match(r"XA\d+ ", line):
            widths.append(float(re.search(r"\bw=([\d.]+)u", line).group(1)))
            lengths.append(float(re.search(r"\bl=([\d.]+)u", line).group(1)))
    if not lengths:
        raise ValueError(f"{path} holds no segment of resistor A")
    return widths, lengths


def measured(path):
    found = re.findall(r"^ra_ppf_ohm = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path} holds {len(found)} lines 'ra_ppf_ohm = ...'")
    return float(found[0])


def main():
    try:
        widths, lengths = segments(SCHEMATIC)
        bench = measured(LOG)
    except (OSError, ValueError, AttributeError) as error:
        print(f"FAIL respair hand calculation: {error}")
        return 1

    hand = sum(SHEET * length / (width + WIDTH_BIAS) + 2 * HEAD
               for width, length in zip(widths, lengths))
    error = bench / hand - 1
    verdict = "PASS" if abs(error) <= TOLERANCE else "FAIL"
    print(f"{verdict} respair hand calculation: {len(lengths)} segments of "
          f"{lengths[0]} um give {hand:.0f} ohm from sheet resistance, squares and heads, the bench measured "
          f"{bench:.0f} ohm on the extracted netlist ({100 * error:+.3f} %, "
          f"limit {100 * TOLERANCE:.1f} %)")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
