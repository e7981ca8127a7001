#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_lock.py  lock-frequency derivation, its checks and the swing check
# ----------------------------------------------------------------------

import math
import os
import sys
import unittest

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(TOP, "analysis", "lock"))
import sympy  # noqa: E402

import attach  # noqa: E402
import check  # noqa: E402
import derive  # noqa: E402
import netlist  # noqa: E402
import network  # noqa: E402
import swing  # noqa: E402
from kit import LockError, StudyError  # noqa: E402

CASES = os.path.join(TOP, "tests", "cases", "lock")
TT = network.Condition("tt", "typ", "typ", 27.0)

LUMPED = """
.subckt pair_r A1 A2 B1 B2 SUB
RA A1 A2 60k
RB B1 B2 60k
.ends
.subckt pair_c A1 A2 B1 B2 SUB
CA A1 A2 0.5p
CB B1 B2 0.5p
.ends
"""
CELLS = {"resistors": "pair_r", "capacitors": "pair_c"}


def case(name):
    return os.path.join(CASES, name)


def lumped_lock(driver=0.0, load=0.0):
    library = netlist.subcircuits(LUMPED, "lumped")
    return derive.Lock(library, CELLS, TT, driver, load, False, 1.2)


# ---- closed forms -------------------------------------------------------------

# x = exp(-T/(2RC)) at lock is (2 - sqrt 3)^2, and the crossing moves by
# x / (2 (1 + x)) of a period change, so a delay dt moves the period by
# dt / (1/4 - x / (2 (1 + x))).
X_LOCK = (2.0 - math.sqrt(3.0)) ** 2
DELAY_FACTOR = 1.0 / (0.25 - X_LOCK / (2.0 * (1.0 + X_LOCK)))
# The output's slope at the crossing is VDD/(RC), so an offset Vos moves the
# crossing by Vos RC/VDD and the period by DELAY_FACTOR times that.
OFFSET_FACTOR = DELAY_FACTOR / (4.0 * math.log(2.0 + math.sqrt(3.0)))


class ClosedForm(unittest.TestCase):
    def test_one_segment_is_exact(self):
        r, c = sympy.symbols("R C", positive=True)
        found = derive.lumped_lock_frequency()
        self.assertEqual(sympy.simplify(found - 1 / (4 * sympy.log(2 + sympy.sqrt(3)) * r * c)), 0)

    def test_engine_matches_closed_form(self):
        period = lumped_lock().period()
        self.assertAlmostEqual(period / (4 * math.log(2 + math.sqrt(3)) * 60e3 * 0.5e-12), 1.0,
                               places=9)

    def test_delay_factor(self):
        lock = lumped_lock()
        period = lock.period()
        factor = (lock.period(delay=1e-12) - period) / 1e-12
        self.assertLess(abs(factor / DELAY_FACTOR - 1.0), 1e-3)
        self.assertLess(abs(factor / 4.6 - 1.0), 0.01)

    def test_offset_factor(self):
        lock = lumped_lock()
        period = lock.period()
        factor = (lock.period(offset=1e-3) - period) / period * 1.2 / 1e-3
        self.assertLess(abs(factor / OFFSET_FACTOR - 1.0), 2e-3)
        self.assertLess(abs(factor / 0.877 - 1.0), 0.01)

    # A second derivation of the same filter: the crossing condition of
    # its transfer function, solved for the period, against the engine.
    def test_engine_matches_transfer_with_driver_and_load(self):
        r, c, ro, load = 60e3, 0.5e-12, 300.0, 0.1e-12
        transfer, s = derive.lumped_transfer(sympy.Integer(r), sympy.Rational(1, 2 * 10**12),
                                             sympy.Integer(ro), sympy.Rational(1, 10**13))
        period = sympy.Symbol("T", positive=True)
        condition = derive.crossing_condition(transfer, s, period)
        guess = 4 * math.log(2 + math.sqrt(3)) * r * c
        u = sympy.Symbol("u")
        scaled = condition.subs(period, guess * u)
        expected = guess * float(sympy.nsolve(scaled, u, (0.8, 2.0), solver="bisect"))
        self.assertAlmostEqual(lumped_lock(ro, load).period() / expected, 1.0, places=6)

    def test_driver_factor_near_plan(self):
        up, down = lumped_lock(33.0).period(), lumped_lock(27.0).period()
        factor = (up - down) / 6.0 * 60e3 / lumped_lock(30.0).period()
        self.assertLess(abs(factor / 2.24 - 1.0), 0.01)


# ---- design file ----------------------------------------------------------------

class Design(unittest.TestCase):
    def test_project_design_loads(self):
        design = derive.load_design()
        self.assertEqual([c.name for c in design["conditions"]], ["tt", "fast", "slow"])

    def test_good_case_loads(self):
        self.assertEqual(derive.load_design(case("design_good.toml"))["driver"]["ohms"], 30.0)

    def test_broken_cases_stop(self):
        for name, words in (("design_missing.toml", "gives no ohms"),
                            ("design_text.toml", "is not a number"),
                            ("design_negative.toml", "is not a number"),
                            ("design_corner.toml", "unknown corner"),
                            ("design_garbled.toml", "design_garbled.toml"),
                            ("design_absent.toml", "cannot be read")):
            with self.subTest(name=name):
                with self.assertRaisesRegex(LockError, words):
                    derive.load_design(case(name))


# ---- attached body coupling ---------------------------------------------------------

class Attach(unittest.TestCase):
    ENDS = [(0, "SUB", "SUB"), (1, "A1", "A2"), (2, "B2", "B1"), (3, "SUB", "SUB")]
    COLUMNS = ["D", "A", "B", "D"]

    def attached(self):
        text = attach.attach(case("extracted_pair.spice"), "nokit_pair", self.ENDS, self.COLUMNS)
        return netlist.subcircuits(text, "attached")["nokit_pair"]

    def test_coupling_moves_onto_heads(self):
        lines = [line for _, line in self.attached().lines if line.startswith("Cbody")]
        pairs = {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in lines}
        # column 2 holds B2 at its bottom, which Rw3 joins to net_2_0_bottom
        self.assertAlmostEqual(pairs[("net_1_0_bottom", "net_2_0_bottom")], 3e-15)
        self.assertAlmostEqual(pairs[("net_1_0_top", "net_2_0_top")], 3e-15)
        self.assertAlmostEqual(pairs[("SUB", "net_1_0_bottom")], 2e-15)

    def test_floating_bodies_and_their_substrate_caps_go(self):
        text = " ".join(line for _, line in self.attached().lines)
        self.assertNotIn("_0_35", text)
        self.assertNotIn("Rfloat", text)
        self.assertIn("A2 B1 1.000000e-15", text)

    def test_wrong_chain_stops(self):
        ends = [(0, "SUB", "SUB"), (1, "A1", "A9"), (2, "B2", "B1"), (3, "SUB", "SUB")]
        with self.assertRaises(LockError):
            attach.attach(case("extracted_pair.spice"), "nokit_pair", ends, self.COLUMNS)


# ---- ngspice checks -------------------------------------------------------------------

DERIVED_HZ = 4.510510e6


class Agreement(unittest.TestCase):
    def test_good_run_passes(self):
        figures = check.printed(case("lock_good.out"), ("f_ac_hz", "f_tran_hz"))
        moves = check.compare("good", figures, DERIVED_HZ)
        self.assertLess(max(abs(move) for move in moves.values()), 1e-4)

    def test_planted_numbers_just_past_the_bound_fail(self):
        for name, source in (("lock_ac_planted.out", "ac"), ("lock_tran_planted.out", "tran")):
            with self.subTest(source=source):
                figures = check.printed(case(name), ("f_ac_hz", "f_tran_hz"))
                with self.assertRaisesRegex(LockError, f"{source} planted"):
                    check.compare("planted", figures, DERIVED_HZ)

    def test_bound_both_sides(self):
        for sign in (1.0, -1.0):
            check.agreement("inside", DERIVED_HZ * (1 + sign * 0.00499), DERIVED_HZ)
            with self.assertRaises(LockError):
                check.agreement("outside", DERIVED_HZ * (1 + sign * 0.00501), DERIVED_HZ)

    def test_non_positive_fails(self):
        with self.assertRaises(LockError):
            check.agreement("zero", 0.0, DERIVED_HZ)

    def test_broken_logs_fail(self):
        for name in ("lock_missing.out", "lock_garbled.out", "lock_twice.out", "lock_absent.out"):
            with self.subTest(name=name):
                with self.assertRaises(StudyError):
                    check.printed(case(name), ("f_ac_hz", "f_tran_hz"))


# ---- swing ----------------------------------------------------------------------------

def entry(kind, volts, cell="nokit"):
    return (kind, cell, ["a", "b", "c", "d"], (volts, "g", "s"))


class Swing(unittest.TestCase):
    def test_rating_is_the_least_limit(self):
        self.assertEqual(swing_rating("moslv_parm.lib"), 1.5)

    def test_missing_limit_fails(self):
        with self.assertRaises(LockError):
            swing_rating("moslv_parm_missing.lib")

    def test_just_past_the_rating_fails(self):
        _, _, past = swing.judge([entry("sg13_lv_nmos", 1.6001)], 1.6)
        self.assertEqual(len(past), 1)
        _, _, past = swing.judge([entry("sg13_lv_nmos", 1.5999)], 1.6)
        self.assertEqual(past, [])

    def test_worst_in_both_orders(self):
        low, high = entry("sg13_lv_pmos", 1.1, "low"), entry("sg13_lv_nmos", 1.4, "high")
        for order in ([low, high], [high, low]):
            worst, _, _ = swing.judge(order + [entry("rsil", 2.5)], 1.6)
            self.assertEqual(worst[1], "high")

    def test_passive_is_not_judged(self):
        _, passive, past = swing.judge([entry("rsil", 2.5), entry("sg13_lv_nmos", 1.0)], 1.6)
        self.assertEqual(passive[3][0], 2.5)
        self.assertEqual(past, [])

    def test_no_mos_fails(self):
        with self.assertRaises(LockError):
            swing.judge([entry("rsil", 1.0)], 1.6)

    def test_missing_or_garbled_figure_fails(self):
        found = [("sg13_lv_nmos", "nokit", ["a", "b", "c", "0"])]
        nodes = "".join(f"{node}_{kind} = 0.5\n" for node in ("o1", "o2", "c1", "c2")
                        for kind in ("max", "min"))
        good = "".join(f"d0_{i}{j} = 1.0\n" for i in range(4) for j in range(i + 1, 4)) + nodes
        result, _ = swing.largest(found, good, "good")
        self.assertEqual(result[0][3][0], 1.0)
        with self.assertRaises(LockError):
            swing.largest(found, good.replace("d0_23 = 1.0\n", ""), "missing")
        with self.assertRaises(StudyError):
            swing.largest(found, good.replace("d0_23 = 1.0", "d0_23 = l.0"), "garbled")
        with self.assertRaises(LockError):
            swing.largest(found, good.replace("o1_max = 0.5\n", ""), "no node")


def swing_rating(name):
    return swing.rating_file(case(name))


if __name__ == "__main__":
    unittest.main(verbosity=1)
