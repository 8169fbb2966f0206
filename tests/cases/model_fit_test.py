import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import model_fit as fit  # noqa: E402


def core_current(temp_c, vdd, i_ref, exponent, slope, rsh=fit.RSH_TYP):
    ratio = fit.RSH_TYP * fit.SQUARES / fit.resistance(temp_c, rsh)
    return (i_ref * ((temp_c + 273.15) / fit.T0_KELVIN) ** exponent * ratio ** 2
            * (1.0 + slope * (vdd - 1.2)))


def run_log(core_op, core_tran, gm, ugf="33.5"):
    return ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "core_op_a = %s\ncore_tran_a = %s\ngm_op_s = %s\nugf_mhz = %s\n" % (core_op, core_tran, gm, ugf))


# FIT

class SyntheticFit(unittest.TestCase):

    def test_known_exponent_and_slope(self):
        slope = fit.fit_supply([(v, core_current(27.0, v, 10e-6, 1.6, 0.02))
                                for v in (1.08, 1.2, 1.32)])
        self.assertAlmostEqual(slope, 0.02, delta=1e-6)
        i_ref, exponent = fit.fit_temperature(
            [(t, core_current(t, 1.2, 10e-6, 1.6, slope)) for t in (-35.0, 27.0, 100.0)], 1.2, slope,
            fit.RSH_TYP)
        self.assertAlmostEqual(i_ref / 10e-6, 1.0, delta=1e-6)
        self.assertAlmostEqual(exponent, 1.6, delta=1e-6)

    def test_falling_supply_slope(self):
        slope = fit.fit_supply([(v, core_current(27.0, v, 10e-6, 1.6, -0.03)) for v in (1.08, 1.32)])
        self.assertAlmostEqual(slope, -0.03, delta=1e-6)

    def test_off_nominal_supply_and_corner(self):
        # At 1.08 V and the wcs sheet, I_ref stays the typical-R current at 1.2 V.
        i_ref, exponent = fit.fit_temperature(
            [(t, core_current(t, 1.08, 6e-6, 2.1, 0.015, 286.0)) for t in (-35.0, 27.0, 100.0)],
            1.08, 0.015, 286.0)
        self.assertAlmostEqual(i_ref / 6e-6, 1.0, delta=1e-6)
        self.assertAlmostEqual(exponent, 2.1, delta=1e-6)

    def test_constant_gm(self):
        k = fit.fit_gm([(t, 1.8 / fit.resistance(t, 234.0)) for t in (-35.0, 27.0, 100.0)], 234.0)
        self.assertAlmostEqual(k, 1.8, delta=1e-9)

    def test_known_parasitic(self):
        # 300 fF beside a wcs cap_cmim of 1.1 pF
        points = [(gm, gm / (2.0 * math.pi * 1.4e-12)) for gm in (2.6e-4, 2.8e-4)]
        self.assertAlmostEqual(fit.fit_parasitic(points, 1.1), 0.3e-12, delta=1e-18)

    def test_output_below_its_capacitor_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_parasitic([(2.8e-4, 2.8e-4 / (2.0 * math.pi * 0.8e-12))], 1.0)

    def test_one_temperature_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_temperature([(27.0, 10e-6), (27.0, 10e-6)], 1.2, 0.0, fit.RSH_TYP)

    def test_no_current_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_temperature([(-35.0, 0.0), (27.0, 10e-6), (100.0, 14e-6)], 1.2, 0.0, fit.RSH_TYP)


# LARGEST ERROR

class LargestError(unittest.TestCase):

    def test_worst_below(self):
        pairs = [(-40.0, 1.0, 1.02), (95.0, 2.0, 1.9)]
        error, where = fit.largest_error(pairs)
        self.assertAlmostEqual(error, 5.0, delta=1e-9)
        self.assertEqual(where, 95.0)
        error, where = fit.largest_error(list(reversed(pairs)))
        self.assertAlmostEqual(error, 5.0, delta=1e-9)
        self.assertEqual(where, 95.0)

    def test_worst_above(self):
        pairs = [(-40.0, 4.0, 4.12), (95.0, 2.0, 1.98)]
        self.assertEqual(fit.largest_error(pairs), fit.largest_error(list(reversed(pairs))))
        self.assertAlmostEqual(fit.largest_error(pairs)[0], 3.0, delta=1e-9)

    def test_relative_to_transistors(self):
        # 1 against 2 is 50% of the transistors' value, not 100% of the model's.
        self.assertAlmostEqual(fit.largest_error([(27.0, 2.0, 1.0)])[0], 50.0, delta=1e-9)

    def test_nothing_to_compare_fails(self):
        with self.assertRaises(fit.FitError):
            fit.largest_error([])

    def test_missing_transistor_fails(self):
        with self.assertRaises(fit.FitError):
            fit.largest_error([(27.0, 0.0, 1e-5)])


# SIMULATION RESULTS

class RunResults(unittest.TestCase):

    def test_known_run(self):
        core, gm, ugf = fit.read_run(run_log("1.0000000000e-05", "1.0050000000e-05", "2.7e-04"))
        self.assertEqual(core, 1e-5)
        self.assertEqual(gm, 2.7e-4)
        self.assertAlmostEqual(ugf, 33.5e6, delta=1e-3)

    def test_missing_ugf_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_run(run_log("1e-05", "1e-05", "2.7e-04").replace("ugf_mhz = 33.5\n", ""))

    def test_missing_figure_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_run("core_op_a = 1e-05\ngm_op_s = 2.7e-04\n")

    def test_garbled_figure_fails(self):
        for garbled in ("1.0e-05.3", "nan", "inf", "1.0e-05 A", ""):
            with self.subTest(garbled=garbled), self.assertRaises(fit.FitError):
                fit.read_run(run_log(garbled, "1e-05", "2.7e-04"))

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_run(run_log("1e-05", "1e-05", "2.7e-04") + "core_op_a = 2e-05\n")

    def test_ngspice_error_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_run("Error: unknown subckt: krill_ota\n" + run_log("1e-05", "1e-05", "2.7e-04"))

    def test_transient_disagrees_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_run(run_log("1e-05", "1.02e-05", "2.7e-04"))
        with self.assertRaises(fit.FitError):
            fit.read_run(run_log("1.02e-05", "1e-05", "2.7e-04"))

    def test_core_at_rest_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_run(run_log("2e-12", "2e-12", "1e-09"))


class ModelResults(unittest.TestCase):

    def test_known_points(self):
        log = ("point -40 1.2 6.5e-06 6.5e-06 6.5e-06 3.9e-05 2.2e-04 3.5e+07\n"
               "model_failures = 0\n")
        self.assertEqual(fit.read_model_points(log), {(-40.0, 1.2): (6.5e-06, 3.5e+07)})

    def test_failed_bench_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_model_points("point -40 1.2 6.5e-06 6.5e-06 6.5e-06 3.9e-05 2.2e-04 3.5e+07\n"
                                  "model_failures = 2\n")

    def test_unfinished_bench_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_model_points("point -40 1.2 6.5e-06 6.5e-06 6.5e-06 3.9e-05 2.2e-04 3.5e+07\n")

    def test_garbled_point_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_model_points("point -40 1.2 6.5e-06 nan\nmodel_failures = 0\n")


if __name__ == "__main__":
    unittest.main()
