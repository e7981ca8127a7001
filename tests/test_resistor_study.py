#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_resistor_study.py  arithmetic and input checks of the resistor study
# ----------------------------------------------------------------------

import math
import os
import sys
import unittest

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(TOP, "study", "resistor"))
import arith  # noqa: E402
import coupling  # noqa: E402
from arith import StudyError  # noqa: E402

CASES = os.path.join(TOP, "tests", "cases", "resistor_study")
TEMPS = [float(t) for t in range(-40, 90, 5)]

# rsil's coefficients on the kit's model card
TC1, TC2, T0 = 3100e-6, 0.3e-6, 27.0


def case(name):
    return os.path.join(CASES, name)


def quadratic_ohms(temps, tc1=TC1, tc2=TC2, r0=60000.0):
    return [r0 * (1.0 + tc1 * (t - T0) + tc2 * (t - T0) ** 2) for t in temps]


# ---- closed forms -------------------------------------------------------

# Period: the quadratic less its chord is tc2 (T - T1)(T - T2), largest at
# the midpoint, over the chord's slope.
def period_closed_form(t1, t2):
    slope = TC1 + TC2 * (t1 + t2 - 2.0 * T0)
    return -TC2 * (t2 - t1) ** 2 / 4.0 / slope


# Frequency: the error is largest where 1/R has the chord's slope, a root
# of a quartic; the root at tc2 = 0 is exact, and Newton's method carries
# it to tc2 = 0.3 ppm/K2.
def frequency_closed_form(t1, t2):
    u1, u2 = t1 - T0, t2 - T0

    def q(u):
        return 1.0 + TC1 * u + TC2 * u * u

    slope = (1.0 / q(u2) - 1.0 / q(u1)) / (u2 - u1)
    u = (math.sqrt(-TC1 / slope) - 1.0) / TC1
    for _ in range(50):
        g = TC1 + 2.0 * TC2 * u + slope * q(u) ** 2
        dg = 2.0 * TC2 + 2.0 * slope * q(u) * (TC1 + 2.0 * TC2 * u)
        u -= g / dg
    return (1.0 / q(u) - 1.0 / q(u1)) / slope - (u - u1)


class Trim(unittest.TestCase):
    def test_period_matches_closed_form(self):
        error, _ = arith.period_residual(TEMPS, quadratic_ohms(TEMPS))
        expected = period_closed_form(-40.0, 85.0)
        self.assertAlmostEqual(expected, -0.378, delta=0.001)
        self.assertLess(abs(error - expected), 0.02)

    def test_frequency_matches_closed_form(self):
        error, _ = arith.frequency_residual(TEMPS, quadratic_ohms(TEMPS))
        expected = frequency_closed_form(-40.0, 85.0)
        self.assertAlmostEqual(expected, 12.0, delta=0.05)
        self.assertLess(abs(error - expected), 0.02)

    def test_straight_line_leaves_nothing(self):
        error, _ = arith.period_residual(TEMPS, quadratic_ohms(TEMPS, tc2=0.0))
        self.assertLess(abs(error), 1e-9)

    def test_equal_ends_fail(self):
        with self.assertRaises(StudyError):
            arith.trim_residual([-40.0, 20.0, 85.0], [1.0, 2.0, 1.0])

    def test_two_points_fail(self):
        with self.assertRaises(StudyError):
            arith.trim_residual([-40.0, 85.0], [1.0, 2.0])

    def test_non_positive_resistance_fails(self):
        with self.assertRaises(StudyError):
            arith.frequency_residual([-40.0, 20.0, 85.0], [1.0, 0.0, 2.0])


class Fits(unittest.TestCase):
    def test_temperature_coefficients(self):
        r0, tc1, tc2 = arith.temperature_coefficients(TEMPS, quadratic_ohms(TEMPS))
        self.assertAlmostEqual(r0, 60000.0, places=6)
        self.assertAlmostEqual(tc1 * 1e6, 3100.0, places=6)
        self.assertAlmostEqual(tc2 * 1e6, 0.3, places=9)

    def test_voltage_coefficients_skip_zero(self):
        volts = [round(-1.3 + 0.1 * k, 9) for k in range(27)]
        ohms = [1000.0 * (1.0 + 2e-3 * v - 5e-4 * v * v) if v != 0.0 else 0.0 for v in volts]
        r0, vc1, vc2 = arith.voltage_coefficients(volts, ohms)
        self.assertAlmostEqual(r0, 1000.0, places=6)
        self.assertAlmostEqual(vc1, 2e-3, places=12)
        self.assertAlmostEqual(vc2, -5e-4, places=12)

    def test_one_point_sweep_fails(self):
        with self.assertRaises(StudyError):
            arith.temperature_coefficients([27.0], [60000.0])

    def test_sigma_of_three_pairs(self):
        pairs = [(101.0, 100.0), (99.0, 100.0), (100.0, 100.0)]
        self.assertAlmostEqual(arith.ratio_sigma_pct(pairs), 1.0, places=9)

    def test_sigma_of_one_sample_fails(self):
        with self.assertRaises(StudyError):
            arith.ratio_sigma_pct([(100.0, 100.0)])


class Picks(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(arith.worst({"res_typ": 0.2, "res_wcs": -0.5}), "res_wcs")
        self.assertEqual(arith.worst({"res_wcs": -0.5, "res_typ": 0.2}), "res_wcs")
        self.assertEqual(arith.worst({"res_bcs": 0.7, "res_wcs": -0.5}), "res_bcs")
        self.assertEqual(arith.worst({"res_wcs": -0.5, "res_bcs": 0.7}), "res_bcs")

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(StudyError):
            arith.worst({})

    def test_better_and_smaller_wins(self):
        residual = {"rsil": 0.38, "rhigh": -0.2}
        area = {"rsil": 6500.0, "rhigh": 130.0}
        self.assertEqual(arith.choose("rsil", residual, area)[0], "rhigh")

    def test_better_but_larger_is_not_taken(self):
        residual = {"rsil": 0.38, "rhigh": 0.2}
        area = {"rsil": 6500.0, "rhigh": 6500.1}
        choice, better = arith.choose("rsil", residual, area)
        self.assertEqual(choice, "rsil")
        self.assertEqual(better, ["rhigh"])

    def test_equal_area_is_taken(self):
        residual = {"rsil": 0.38, "rhigh": 0.2}
        area = {"rsil": 6500.0, "rhigh": 6500.0}
        self.assertEqual(arith.choose("rsil", residual, area)[0], "rhigh")

    def test_worse_is_not_taken(self):
        residual = {"rsil": 0.38, "rppd": -10.5, "rhigh": 3.5}
        area = {"rsil": 6500.0, "rppd": 400.0, "rhigh": 130.0}
        self.assertEqual(arith.choose("rsil", residual, area), ("rsil", []))

    def test_best_of_two_in_both_orders(self):
        area = {"rsil": 6500.0, "rppd": 400.0, "rhigh": 130.0}
        residual = {"rsil": 0.38, "rppd": 0.1, "rhigh": 0.3}
        self.assertEqual(arith.choose("rsil", residual, area)[0], "rppd")
        residual = {"rsil": 0.38, "rppd": 0.3, "rhigh": 0.1}
        self.assertEqual(arith.choose("rsil", residual, area)[0], "rhigh")

    def test_unequal_tables_fail(self):
        with self.assertRaises(StudyError):
            arith.choose("rsil", {"rsil": 0.38}, {"rsil": 1.0, "rppd": 2.0})


class Checks(unittest.TestCase):
    CARD = 3100e-6

    def test_tc1_within_bound(self):
        arith.check_tc1(self.CARD * 1.019, self.CARD)
        arith.check_tc1(self.CARD * 0.981, self.CARD)

    def test_tc1_just_past_bound(self):
        for factor in (1.021, 0.979):
            with self.assertRaises(StudyError):
                arith.check_tc1(self.CARD * factor, self.CARD)

    def test_tc1_doubled_or_negated(self):
        for factor in (2.0, 0.5, -1.0):
            with self.assertRaises(StudyError):
                arith.check_tc1(self.CARD * factor, self.CARD)

    def test_outline_bound(self):
        arith.check_outline("cell", 100.049, 100.0)
        arith.check_outline("cell", 99.951, 100.0)
        for drawn in (100.051, 99.949):
            with self.assertRaises(StudyError):
                arith.check_outline("cell", drawn, 100.0)

    def test_agreement_in_both_orders(self):
        arith.check_agreement("sigma", 0.0525, 0.0607, 1.5)
        arith.check_agreement("sigma", 0.0607, 0.0525, 1.5)
        for figure, other in ((1.0, 1.51), (1.51, 1.0), (1.0, 2.0), (1.0, -1.0)):
            with self.assertRaises(StudyError):
                arith.check_agreement("sigma", figure, other, 1.5)

    def test_close_in_both_orders(self):
        arith.check_close("asymmetry", 3.9e-6, 4.0e-6, 0.25)
        arith.check_close("asymmetry", 4.0e-6, 3.9e-6, 0.25)
        for figure, other in ((5.1e-6, 4.0e-6), (2.9e-6, 4.0e-6), (-4.0e-6, 4.0e-6),
                              (8.0e-6, 4.0e-6), (0.0, 4.0e-6)):
            with self.assertRaises(StudyError):
                arith.check_close("asymmetry", figure, other, 0.25)

    def test_model_card_value(self):
        path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                            "ngspice", "models", "resistors_mod.lib")
        self.assertAlmostEqual(arith.model_card_value(path, "rmod_rsil", "tc1"), 3100e-6)
        with self.assertRaises(StudyError):
            arith.model_card_value(path, "rmod_nokit", "tc1")
        with self.assertRaises(StudyError):
            arith.model_card_value(case("missing.lib"), "rmod_rsil", "tc1")


class Tables(unittest.TestCase):
    def test_good_table(self):
        temps, ohms = arith.printed_table(case("table_good.out"), ("temps", "ohms"), 3)
        self.assertEqual(temps, [-40.0, 25.0, 85.0])
        self.assertAlmostEqual(ohms[1], 58398.7652611)

    def test_bad_tables_fail_and_name_the_file(self):
        for name in ("missing.out", "table_empty.out", "table_garbled.out",
                     "table_one_point.out", "table_renumbered.out", "table_nan.out"):
            with self.subTest(name=name):
                with self.assertRaises(StudyError) as caught:
                    arith.printed_table(case(name), ("temps", "ohms"), 3)
                self.assertIn(name, str(caught.exception))

    def test_wrong_names_fail(self):
        with self.assertRaises(StudyError):
            arith.printed_table(case("table_good.out"), ("temps", "amps"), 3)


class Extraction(unittest.TestCase):
    def test_row_of_bodies(self):
        _, floating, capacitors = coupling.parse_extracted(case("extracted_row.spice"), "row")
        order, neighbours = coupling.body_order(floating, capacitors, 4, "row")
        self.assertEqual(order, ["net_0_0_35", "net_1_0_35", "net_2_0_35", "net_3_0_35"])
        self.assertAlmostEqual(neighbours["net_2_0_35"]["net_3_0_35"], 4e-15)

    def test_wrong_column_count_fails(self):
        _, floating, capacitors = coupling.parse_extracted(case("extracted_row.spice"), "row")
        with self.assertRaises(StudyError):
            coupling.body_order(floating, capacitors, 5, "row")

    def test_broken_row_fails(self):
        _, floating, capacitors = coupling.parse_extracted(case("extracted_broken.spice"), "row")
        with self.assertRaises(StudyError):
            coupling.body_order(floating, capacitors, 4, "broken")

    def test_garbled_and_missing_fail(self):
        with self.assertRaises(StudyError):
            coupling.parse_extracted(case("extracted_garbled.spice"), "row")
        with self.assertRaises(StudyError):
            coupling.parse_extracted(case("missing.spice"), "row")
        with self.assertRaises(StudyError):
            coupling.parse_extracted(case("extracted_row.spice"), "nokit_row")

    def test_closed_form_estimate(self):
        estimate = coupling.closed_form_estimate(0.5, 0.18)
        # 8.854 aF/um x 3.95 / 0.4 um
        self.assertAlmostEqual(estimate["area_af_um2"], 87.433, places=2)
        # 8.854 aF/um x 4.1 x 0.16 / 0.18
        self.assertAlmostEqual(estimate["plate_af_um"], 32.27, places=2)
        # thin strips, k = 0.1525: (2/pi) ln(4/k) approaches K(k')/K(k)
        approximation = 8.854 * 4.1 * 2.0 / math.pi * math.log(4.0 / (0.18 / 1.18))
        self.assertLess(abs(estimate["strips_af_um"] / approximation - 1.0), 0.02)


if __name__ == "__main__":
    unittest.main(verbosity=1)
