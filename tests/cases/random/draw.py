#!/usr/bin/env python3
# ----------------------------------------------------------------------
# draw.py  random sizes of the row generators in lib/ form
# ----------------------------------------------------------------------

import random
import sys

GATES = ["inv", "nand2", "nor2", "tg", "dff"]


def main(seed, count):
    rng = random.Random(seed)

    def grid(low, high, step=0.01):
        value = rng.randint(round(low / step), round(high / step)) * step
        return f"{value:.2f}".rstrip("0").rstrip(".")

    def width():
        return grid(0.15, 10) if rng.random() < 0.5 else grid(0.15, 2)

    def length():
        return grid(0.13, 10) if rng.random() < 0.3 else grid(0.13, 1)

    # the generators refuse a finger of w 0.16 um at l 0.3 um or more,
    # which the kit's generator draws against M1.b
    def fingers_of_one_length():
        while True:
            wn, wp, l = width(), width(), length()
            if not ("0.16" in (wn, wp) and float(l) >= 0.3):
                return wn, wp, l

    lines = []
    for index in range(count):
        fingers = rng.choice(range(2, 17, 2)) if rng.random() < 0.3 else rng.choice([2, 4])
        wn, wp, l = fingers_of_one_length()
        lines.append(f"preamp r{index} {{wn {wn} wp {wp} l {l} fingers {fingers} "
                     f"enable {rng.randint(0, 1)} cross {rng.randint(0, 1)}}}")
        wn, wp, l = fingers_of_one_length()
        wc, _, lc = fingers_of_one_length()
        lines.append(f"ringstage r{index} {{wn {wn} wp {wp} l {l} wc {wc} lc {lc} "
                     f"fingers {rng.choice([2, 4, 6])} coupling {rng.choice([2, 4, 6])}}}")
        lines.append(f"gate r{index} {{kind {rng.choice(GATES)} drive {rng.randint(1, 8)}}}")
    print("\n".join(f"lazuli::lib::size {line}" for line in lines))


if __name__ == "__main__":
    main(int(sys.argv[1]), int(sys.argv[2]))
