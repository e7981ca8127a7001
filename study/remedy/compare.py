#!/usr/bin/env python3
# ----------------------------------------------------------------------
# compare.py  hazard-1 remedies on the lumped filter
# ----------------------------------------------------------------------

import os
import sys

TOP = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(TOP, "analysis", "lock"))
import engine  # noqa: E402
import network  # noqa: E402
from kit import StudyError  # noqa: E402
import arith  # noqa: E402  (study/resistor, put on the path by kit)

TEMPS = [float(t) for t in range(-40, 90, 5)]
R, C, RO, VDD = 60e3, 0.5e-12, 30.0, 1.2
CA, CB = 0.2e-12, 0.6e-12
RHIGH_SHEET, LINE_SEGMENTS = 1360.0, 12


# The kit's first and second temperature coefficients of rsil and rhigh
def rsil(temp):
    d = temp - 27.0
    return 1 + 3100e-6 * d + 0.3e-6 * d * d


def rhigh(temp):
    d = temp - 27.0
    return 1 - 2300e-6 * d + 2.1e-6 * d * d


# ---- variants ------------------------------------------------------------------

def filter_elements(temp, ro):
    r = R * rsil(temp)
    return [("R", "P_SRC", "P", ro), ("R", "PB_SRC", "PB", ro), ("R", "P", "O1", r),
            ("R", "PB", "O2", r), ("C", "PB", "O1", C), ("C", "P", "O2", C),
            ("C", "P", "0", 1e-15), ("C", "PB", "0", 1e-15)]


def attenuator(load):
    return [("C", "O1", "C1", CA), ("C", "C1", "0", CB + load),
            ("C", "O2", "C2", CA), ("C", "C2", "0", CB + load)]


# An rhigh bias line w wide from each comparator input to VMID, with the
# model card's 90 aF/um2 and 25 aF/um spread along it.
def rhigh_line(temp, ohms, width=0.5):
    length = ohms / RHIGH_SHEET * width
    farads = 90e-18 * width * length + 25e-18 * 2 * length
    found = []
    for side, start in (("1", "C1"), ("2", "C2")):
        previous = start
        for index in range(LINE_SEGMENTS):
            node = "VMID" if index == LINE_SEGMENTS - 1 else f"L{side}_{index}"
            found += [("R", previous, node, ohms / LINE_SEGMENTS * rhigh(temp)),
                      ("C", previous, "0", farads / LINE_SEGMENTS / 2),
                      ("C", node, "0", farads / LINE_SEGMENTS / 2)]
            previous = node
    return found


def rsil_bias(temp, ohms):
    return [("R", "C1", "VMID", ohms * rsil(temp)), ("R", "C2", "VMID", ohms * rsil(temp))]


def direct(temp, load):
    return [("C", "O1", "0", 1e-18 + load), ("C", "O2", "0", 1e-18 + load)], ("O1", "O2")


# The comparator on the PPF nodes: at full swing (which hazard 1 forbids,
# shown for reference) and with the drive reduced to a third of VDD.
SWING = {"reduced drive swing": 1.0 / 3.0}
VARIANTS = {
    "direct, full swing":   direct,
    "reduced drive swing":  direct,
    "attenuator, rsil 1G":  lambda temp, load: (attenuator(load) + rsil_bias(temp, 1e9),
                                               ("C1", "C2")),
    "attenuator, rsil 60k": lambda temp, load: (attenuator(load) + rsil_bias(temp, 60e3),
                                                ("C1", "C2")),
    "attenuator, rhigh 2M": lambda temp, load: (attenuator(load) + rhigh_line(temp, 2e6),
                                                ("C1", "C2")),
    "attenuator, rhigh 5M": lambda temp, load: (attenuator(load) + rhigh_line(temp, 5e6),
                                                ("C1", "C2")),
    "attenuator, rhigh 10M": lambda temp, load: (attenuator(load) + rhigh_line(temp, 10e6),
                                                 ("C1", "C2")),
}


def period(variant, temp=27.0, load=0.0, ro=RO, offset=0.0):
    extra, output = VARIANTS[variant](temp, load)
    matrices = network.Matrices(filter_elements(temp, ro) + extra)
    periodic = engine.Periodic(matrices, VDD * SWING.get(variant, 1.0))
    vector = matrices.output(*output)
    bare = 5.27 * R * C
    return engine.first_root(lambda t: periodic.value(vector, t, t / 4) - offset,
                             bare * 0.5, bare * 4.0, points=16)


def main():
    try:
        plain = None
        print(f"{'variant':24s} {'f_lock MHz':>10s} {'residual C':>10s} {'load %/fF':>9s} "
              f"{'Ro factor':>9s} {'share a':>7s} {'a2/load':>7s}")
        for variant in VARIANTS:
            base = period(variant)
            error, _ = arith.trim_residual(TEMPS, [period(variant, temp) for temp in TEMPS])
            load = (period(variant, load=1e-15) / base - 1.0) * 100.0
            ro = (period(variant, ro=RO + 3) - period(variant, ro=RO - 3)) / 6.0 * R / base
            offset = period(variant, offset=1e-3) / base - 1.0
            if plain is None:
                plain = offset
            share = plain / offset
            print(f"{variant:24s} {1e-6 / base:10.4f} {error:+10.3f} {load:9.5f} {ro:9.3f} "
                  f"{share:7.3f} {share ** 2 / load:7.2f}")
        return 0
    except StudyError as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
