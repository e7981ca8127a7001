#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_respair_hand.py  resistor pairs against a hand calculation
# ----------------------------------------------------------------------
# Judges resistor A of two pairs: the PPF pair (60 kOhm) and a pair near
# 1 kOhm, where the wiring to each port is about 1.2 % of the whole. With
# no argument it judges both from the build; with --tag one pair, whose
# view and log may be given (--schematic, --log), and --hand prints the
# hand figure and its port straps only.

import argparse
import math
import re
import sys
from pathlib import Path

from hand_cases import figure_value

TOP = Path(__file__).resolve().parent.parent
LOG = TOP / "build/signoff/primitives/spec/respair/tt/run.log"
SPICE = TOP / "build/spice"
PAIRS = {
    "ppf": "respair_rsil_60k_w0p5_n48_cc_r8",
    "rsil_1k0": "respair_rsil_1k006_w2p11_n6_id",
}
# The pair that must show that a missing port strap fails the limit.
LOW = "rsil_1k0"
TOLERANCE = 0.003

# Sheet resistance (ohm/sq), width bias dw (um) and head resistance
# (ohm um) of the kit's model cards, and the space between columns (um).
# The body is 2 dw wider than drawn. An extracted netlist keeps
# (rz - 4.5)/w of each head, and the extraction adds each contact cut
# (15 ohm) and via (9 ohm), with Metal1 at 0.110 and Metal2 at 0.088
# ohm/sq (Magic's typical figures). The Metal1 strip over a head's
# contacts adds 0.0448 ohm for each um of head width beyond 0.38 um, as
# the extraction gives it.
KIT = {
    "rsil": {"rsh": 7.0, "dw": 0.010, "rz": 4.5, "space": 0.18},
    "rppd": {"rsh": 260.0, "dw": 0.006, "rz": 35.0, "space": 0.48},
    "rhigh": {"rsh": 1360.0, "dw": -0.040, "rz": 80.0, "space": 0.48},
}
RQRC = 4.5
CONTACT = 15.0
VIA = 9.0
METAL1 = 0.110
METAL2 = 0.088
STRIP = 0.0448
STRIP_FROM = 0.38

# Wiring as drawn: Metal1 stubs and Metal2 links 0.3 um wide; the links
# run 0.45 um (near row) or 1.05 um (far row) beyond the heads' contact
# row, and the pins 1.65 um beyond it. A's first link lies on the near
# row, and its links alternate.
WIDTH = 0.3
NEAR = 0.45
FAR = 1.05
PIN = 1.65


def cuts(w):
    """Contact cuts across a head: 0.16 um cuts 0.18 um apart, 0.07 um of
    poly at each side."""
    return max(1, math.floor((w - 0.14 + 0.18) / 0.34 + 1e-9))


def view(text, cell):
    """Type, width, segment lengths and pattern of resistor A."""
    lengths, widths, types = [], [], set()
    for line in text.splitlines():
        if not re.match(r"XA\d+ ", line):
            continue
        words = line.split()
        width = re.search(r"\bw=([\d.]+)u", line)
        length = re.search(r"\bl=([\d.]+)u", line)
        if len(words) < 5 or not width or not length:
            raise ValueError(f"{cell}: no type, w or l in '{line}'")
        types.add(words[4])
        widths.append(float(width.group(1)))
        lengths.append(float(length.group(1)))
    if not lengths:
        raise ValueError(f"{cell} holds no segment of resistor A")
    if len(types) != 1 or len(set(widths)) != 1:
        raise ValueError(f"{cell}: the segments of A differ in type or width")
    kind = types.pop()
    if kind not in KIT:
        raise ValueError(f"{cell}: segment type {kind} is none of {sorted(KIT)}")
    pattern = re.search(r"^\* written by lazuli respair .*\bpattern (\w+)", text, re.M)
    if not pattern or pattern.group(1) not in ("centroid", "interdigitated"):
        raise ValueError(f"{cell}: the view names no pattern")
    return kind, widths[0], lengths, pattern.group(1)


def measured(text, tag):
    name = f"ra_{tag}_ohm"
    value = None
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S*)$", line)
        if match and match.group(1) == name:
            value = figure_value(name, match.group(2), value is not None)
    if value is None:
        raise ValueError(f"the log has no figure {name}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"figure {name} = {value:g}, not a positive number")
    return value


def hand(kind, w, lengths, pattern):
    """Resistor A in parts (ohm): bodies, heads, links and port straps.
    A's links span one column pitch fewer than twice its segments in the
    centroid pattern at any run (ABBA ... ABBA, or A^k B^2k A^k groups),
    because A holds both end columns and runs left to right, and two
    pitches each when the pattern is interdigitated."""
    k = KIT[kind]
    nseg = len(lengths)
    pitch = w + k["space"]
    remainder = (k["rz"] - RQRC) / w
    joint = CONTACT / cuts(w) + STRIP * (w - STRIP_FROM) + VIA
    links = nseg - 1
    near = (links + 1) // 2
    far = links // 2
    span = (2 * nseg - 1 if pattern == "centroid" else 2 * (nseg - 1)) if links else 0
    # every head keeps the model's remainder; a head at a link end adds
    # its cuts and via to the link, one at a port to the port's strap
    parts = {
        "bodies": sum(k["rsh"] * l / (w + 2 * k["dw"]) for l in lengths),
        "heads": 2 * nseg * remainder,
        "links": (2 * links * joint + 2 * (near * NEAR + far * FAR) / WIDTH * METAL1
                  + span * pitch / WIDTH * METAL2),
        "straps": 2 * (joint + PIN / WIDTH * METAL1),
    }
    return parts


def judge(tag, cell, view_text, log_text):
    kind, w, lengths, pattern = view(view_text, cell)
    parts = hand(kind, w, lengths, pattern)
    figure = sum(parts.values())
    bench = measured(log_text, tag)
    error = bench / figure - 1
    without = bench / (figure - parts["straps"]) - 1
    summary = (f"{cell}: {len(lengths)} segments of {lengths[0]} um give "
               f"{parts['bodies']:.2f} ohm of bodies, {parts['heads']:.2f} of heads, "
               f"{parts['links']:.2f} of links and {parts['straps']:.2f} of port straps, "
               f"{figure:.2f} ohm; the bench measured {bench:.2f} ohm on the extracted "
               f"netlist ({100 * error:+.3f} %, limit {100 * TOLERANCE:.1f} %; "
               f"{100 * without:+.3f} % without the port straps)")
    passed = abs(error) <= TOLERANCE
    if tag == LOW and abs(without) <= TOLERANCE:
        passed = False
        summary += "; the limit would not catch a missing port strap"
    return passed, figure, summary


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tag", choices=sorted(PAIRS))
    parser.add_argument("--schematic", type=Path)
    parser.add_argument("--log", type=Path, default=LOG)
    parser.add_argument("--hand", action="store_true",
                        help="print the hand figure and its port straps only")
    arguments = parser.parse_args()
    if (arguments.schematic or arguments.hand) and not arguments.tag:
        parser.error("--schematic and --hand need --tag")
    tags = [arguments.tag] if arguments.tag else list(PAIRS)

    failures = 0
    for tag in tags:
        cell = PAIRS[tag]
        schematic = arguments.schematic or SPICE / f"{cell}.spice"
        try:
            view_text = schematic.read_text()
            if arguments.hand:
                parts = hand(*view(view_text, cell))
                print(f"{sum(parts.values()):.6f} {parts['straps']:.6f}")
                return 0
            passed, _, summary = judge(tag, cell, view_text, arguments.log.read_text())
        except (OSError, ValueError) as error:
            passed, summary = False, f"{cell}: {error}"
        failures += not passed
        print(f"{'PASS' if passed else 'FAIL'} respair hand calculation: {summary}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
