#!/usr/bin/env python3
# ----------------------------------------------------------------------
# derive.py  lock frequency of the PPF as drawn
# ----------------------------------------------------------------------

import argparse
import math
import os
import sys
import tomllib

# one thread a run, also for numpy's linear algebra
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sympy  # noqa: E402

import attach  # noqa: E402
import engine  # noqa: E402
import network  # noqa: E402
from kit import LockError, StudyError  # noqa: E402
import arith  # noqa: E402  (study/resistor, put on the path by kit)
from netlist import flatten, subcircuits  # noqa: E402

TOP = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DESIGN = os.path.join(TOP, "analysis", "lock", "design.toml")
LN_2_PLUS_ROOT_3 = math.log(2.0 + math.sqrt(3.0))


# ---- closed form ------------------------------------------------------------

# For a filter H(s) = d + sum r_k / (s - p_k) under square drive of
# amplitude U, the steady-state output a quarter period after the edge is
# U (d + sum (r_k / p_k) (sech(p_k T / 4) - 1)), so the lock period is the
# root of that sum.
def crossing_condition(transfer, s, period):
    numerator, denominator = sympy.fraction(sympy.cancel(sympy.together(transfer)))
    top, bottom = sympy.Poly(numerator, s), sympy.Poly(denominator, s)
    if top.degree() > bottom.degree():
        raise LockError("the transfer function is not proper")
    direct = 0
    if top.degree() == bottom.degree():
        direct = top.LC() / bottom.LC()
        top = top - bottom * direct
    numeric = not (bottom.free_symbols | top.free_symbols) - {s}
    if numeric:
        # the poles lie near 1/(RC), so s is scaled there before the search
        coefficients = bottom.all_coeffs()
        scale = abs(coefficients[-1] / coefficients[-2]) if bottom.degree() > 0 else 1
        z = sympy.Symbol("z")
        scaled = sympy.Poly(bottom.as_expr().subs(s, scale * z), z)
        poles = {scale * root: 1 for root in scaled.nroots(n=30, maxsteps=200)}
    else:
        poles = sympy.roots(bottom)
        if sum(poles.values()) != bottom.degree():
            raise LockError("the poles of the transfer function have no closed form")
    if any(count > 1 for count in poles.values()):
        raise LockError("the transfer function has a repeated pole")
    slope = bottom.diff(s)
    total = direct
    for pole in poles:
        residue = top.as_expr().subs(s, pole) / slope.as_expr().subs(s, pole)
        total += residue / pole * (sympy.sech(pole * period / 4) - 1)
    return total if numeric else sympy.simplify(total)


# The lumped filter: R from each clock to its node, C from the other
# clock, with a driver resistance and a load on each node.
def lumped_transfer(resistance, capacitance, driver=0, load=0):
    s = sympy.Symbol("s")
    o1, o2 = sympy.symbols("o1 o2")
    p, pb = sympy.Rational(1, 2), -sympy.Rational(1, 2)
    if driver == 0:
        equations = [(o1 - p) / resistance + s * capacitance * (o1 - pb) + s * load * o1,
                     (o2 - pb) / resistance + s * capacitance * (o2 - p) + s * load * o2]
        unknowns = [o1, o2]
    else:
        d1, d2 = sympy.symbols("d1 d2")
        equations = [(o1 - d1) / resistance + s * capacitance * (o1 - d2) + s * load * o1,
                     (o2 - d2) / resistance + s * capacitance * (o2 - d1) + s * load * o2,
                     (d1 - p) / driver + (d1 - o1) / resistance + s * capacitance * (d1 - o2),
                     (d2 - pb) / driver + (d2 - o2) / resistance + s * capacitance * (d2 - o1)]
        unknowns = [o1, o2, d1, d2]
    solution = sympy.solve(equations, unknowns, dict=True)[0]
    return sympy.simplify(solution[o1] - solution[o2]), s


def lumped_lock_frequency(resistance=None, capacitance=None):
    r = resistance if resistance is not None else sympy.Symbol("R", positive=True)
    c = capacitance if capacitance is not None else sympy.Symbol("C", positive=True)
    period = sympy.Symbol("T", positive=True)
    transfer, s = lumped_transfer(r, c)
    condition = crossing_condition(transfer, s, period)
    roots = [root for root in sympy.solve(condition, period) if root.is_positive is not False]
    if len(roots) != 1:
        raise LockError(f"the lumped filter gives {len(roots)} lock periods")
    return sympy.simplify((1 / roots[0]).rewrite(sympy.log))


# ---- design -----------------------------------------------------------------

KEYS = {
    "cells":      ("resistors", "capacitors", "coupling", "shunt", "bias", "comparator"),
    "driver":     ("ohms",),
    "comparator": ("load_ff",),
    "supply":     ("vdd", "vdd_high"),
}


def load_design(path=DESIGN):
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except OSError as error:
        raise LockError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LockError(f"{path}: {error}") from None
    for table, keys in KEYS.items():
        if not isinstance(design.get(table), dict):
            raise LockError(f"{path}: no table [{table}]")
        for key in keys:
            if key not in design[table]:
                raise LockError(f"{path}: [{table}] gives no {key}")
            item = design[table][key]
            if table == "cells":
                if not isinstance(item, str) or not item:
                    raise LockError(f"{path}: [{table}] {key} is not a cell name")
            elif isinstance(item, bool) or not isinstance(item, (int, float)) \
                    or not math.isfinite(item) or item < 0:
                raise LockError(f"{path}: [{table}] {key} = {item!r} is not a number >= 0")
    if design["supply"]["vdd"] <= 0:
        raise LockError(f"{path}: vdd must be above 0")
    conditions = design.get("condition")
    if not isinstance(conditions, list) or not conditions:
        raise LockError(f"{path}: no [[condition]]")
    design["conditions"] = []
    for entry in conditions:
        for key in ("name", "res", "cap", "temp"):
            if key not in entry:
                raise LockError(f"{path}: a [[condition]] gives no {key}")
        if entry["res"] not in ("typ", "bcs", "wcs") or entry["cap"] not in ("typ", "bcs", "wcs"):
            raise LockError(f"{path}: condition {entry['name']} names an unknown corner")
        if isinstance(entry["temp"], bool) or not isinstance(entry["temp"], (int, float)):
            raise LockError(f"{path}: condition {entry['name']} has no numeric temp")
        design["conditions"].append(network.Condition(entry["name"], entry["res"], entry["cap"],
                                                      entry["temp"]))
    return design


# ---- netlists of the two views ------------------------------------------------

def netlist_paths(cells, view, top=TOP):
    folder = {"schematic": os.path.join(top, "build", "spice"),
              "extracted": os.path.join(top, "build", "signoff", "primitives", "netlists")}[view]
    return {role: os.path.join(folder, f"{cell}.spice") for role, cell in cells.items()}


# The roles drawn by respair, with the lib label that pair.tcl knows them by.
PAIRS = {"resistors": "ppf", "bias": "bias"}


def library(design, view, pairs=None, top=TOP):
    cells = design["cells"]
    library = {}
    for role, path in netlist_paths(cells, view, top).items():
        if role in PAIRS and view == "extracted":
            pair = (pairs or {}).get(role)
            if pair is None or pair["cell"] != cells[role]:
                raise LockError(f"the extracted {role} pair needs the generator's columns of "
                                f"{cells[role]}")
            text = attach.attach(path, cells[role], pair["ends"], pair["columns"])
        else:
            try:
                with open(path) as handle:
                    text = handle.read()
            except OSError:
                raise LockError(f"{path}: missing; run make test first") from None
        library.update(subcircuits(text, path))
        if cells[role] not in library:
            raise LockError(f"{path}: no subcircuit {cells[role]}")
    return library


# ---- lock ------------------------------------------------------------------------

class Lock:
    """The lock period of one filter at one condition, and its moves."""

    def __init__(self, library, cells, condition, driver_ohms, load_farads, remedy, vdd):
        self.library, self.cells, self.condition = library, cells, condition
        self.remedy, self.vdd = remedy, vdd
        found = network.elements(library, cells, driver_ohms, load_farads, remedy)
        self.values = network.evaluate(found, condition)
        self.matrices = network.Matrices(self.values)
        self.output = self.matrices.output(*(("C1", "C2") if remedy else ("O1", "O2")))
        self.periodic = engine.Periodic(self.matrices, vdd)
        resistors = network.evaluate(flatten(library, cells["resistors"],
                                             ["P", "O1", "PB", "O2", "0"], "XR."), condition)
        self.ohms = network.resistance(resistors, "P", "O1")
        capacitors = network.evaluate(flatten(library, cells["capacitors"],
                                              ["O1", "PB", "O2", "P", "0"], "XC."), condition)
        self.farads = sum(value for kind, a, b, value in capacitors
                          if kind == "C" and {a, b} == {"O1", "PB"})

    def error(self, period, delay=0.0, offset=0.0):
        return self.periodic.value(self.output, period, period / 4.0 - delay) - offset

    # The lock period lies above that of the bare RC filter, because every
    # capacitance the drawing adds loads it, so the search starts below it.
    def period(self, delay=0.0, offset=0.0):
        bare = 4.0 * LN_2_PLUS_ROOT_3 * self.ohms * self.farads
        return engine.first_root(lambda t: self.error(t, delay, offset), bare * 0.5, bare * 4.0,
                                 points=16)

    # Time of the output's rising zero after the P edge, at one period.
    def crossing(self, period):
        state = self.periodic.start(period)
        return engine.first_root(
            lambda t: self.periodic.value(self.output, period, t, state), period * 1e-3,
            period * 0.499, points=200)

    def phase(self, frequency):
        value = self.matrices.transfer(self.output, frequency)
        return math.degrees(math.atan2(value.imag, value.real))


# The generator's view of the lib's resistor pairs: columns and heads.
def resistor_pairs(work):
    import study
    return {role: study.pair(work, label) for role, label in PAIRS.items()}


# ---- figures -------------------------------------------------------------------

PLAN = {"ro_factor": 2.24, "delay_factor": 4.6, "offset_factor": 0.877, "load_factor": 0.56}
RO_STEP = 3.0
DELAY_STEP = 1e-12
OFFSET_STEP = 1e-3
LOAD_STEP = 1e-15
TRIM_TEMPS = [float(t) for t in range(-40, 90, 5)]


def lock_for(library, design, condition, remedy, driver=None, load=None, vdd=None):
    return Lock(library, design["cells"], condition,
                design["driver"]["ohms"] if driver is None else driver,
                design["comparator"]["load_ff"] * 1e-15 if load is None else load,
                remedy, design["supply"]["vdd"] if vdd is None else vdd)


# Moves of the lock period, each as the plan states it: 2.24 dRo/R, 4.6 dt,
# 0.877 Vos/(a VDD) and 0.56 C_L/C.
def sensitivities(library, design, condition, remedy):
    base = lock_for(library, design, condition, remedy)
    period = base.period()
    ohms = design["driver"]["ohms"]
    up = lock_for(library, design, condition, remedy, driver=ohms + RO_STEP).period()
    down = lock_for(library, design, condition, remedy, driver=max(ohms - RO_STEP, 0.0)).period()
    loaded = lock_for(library, design, condition, remedy, load=LOAD_STEP).period()
    vdd = design["supply"]["vdd"]
    return {
        "period": period,
        "ohms": base.ohms,
        "farads": base.farads,
        "ro_factor": (up - down) / (ohms + RO_STEP - max(ohms - RO_STEP, 0.0)) * base.ohms / period,
        "delay_factor": (base.period(delay=DELAY_STEP) - period) / DELAY_STEP,
        "offset_factor": (base.period(offset=OFFSET_STEP) - period) / period * vdd / OFFSET_STEP,
        "load_factor": (loaded - period) / period * base.farads / LOAD_STEP,
    }


def residual(library, design, condition, remedy):
    periods = []
    for temp in TRIM_TEMPS:
        point = network.Condition(condition.name, condition.res, condition.cap, temp)
        periods.append(lock_for(library, design, point, remedy).period())
    return arith.trim_residual(TRIM_TEMPS, periods)


def main():
    parser = argparse.ArgumentParser(description="lock frequency of the PPF as drawn")
    parser.add_argument("--work", default=os.path.join(TOP, "build", "run", "derive"))
    parser.add_argument("--residual", action="store_true",
                        help="also the trim residual over -40 to 85 C at the typical corner")
    arguments = parser.parse_args()
    try:
        design = load_design()
        lumped = lumped_lock_frequency()
        print(f"lumped_f_lock = {lumped}")
        pairs = resistor_pairs(arguments.work)
        views = {view: library(design, view, pairs) for view in ("extracted", "schematic")}
        for view, cells in views.items():
            for condition in design["conditions"]:
                for remedy in (True, False):
                    lock = lock_for(cells, design, condition, remedy)
                    frequency = 1.0 / lock.period()
                    name = f"{view}_{condition.name}_{'attenuated' if remedy else 'plain'}"
                    print(f"f_lock_{name}_mhz = {frequency / 1e6:.6f}")
                    print(f"ideal_{name}_mhz = "
                          f"{1e-6 / (4 * LN_2_PLUS_ROOT_3 * lock.ohms * lock.farads):.6f}")
        typical = design["conditions"][0]
        extracted = views["extracted"]
        for remedy in (True, False):
            figures = sensitivities(extracted, design, typical, remedy)
            name = "attenuated" if remedy else "plain"
            for key, plan in PLAN.items():
                print(f"{key}_{name} = {figures[key]:.4f}  (plan {plan:g})")
            if remedy:
                attenuated = figures
            else:
                plain = figures
        print(f"share_a = {plain['offset_factor'] / attenuated['offset_factor']:.4f}")
        lock = lock_for(extracted, design, typical, True)
        frequency = 1.0 / lock.period()
        node = lock.matrices.output("O1", "O2")
        ratio = abs(lock.matrices.transfer(lock.output, frequency)) / \
            abs(lock.matrices.transfer(node, frequency))
        print(f"capacitive_a = {ratio:.4f}")
        if arguments.residual:
            for remedy in (True, False):
                error, temp = residual(extracted, design, typical, remedy)
                print(f"residual_{'attenuated' if remedy else 'plain'}_c = {error:+.4f} at {temp:g}")
        return 0
    except StudyError as error:
        print(f"derive.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
