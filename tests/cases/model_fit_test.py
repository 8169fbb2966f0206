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

    def test_gm_rising_with_temperature(self):
        # gm R = 2.4 at 27 C, rising 300 ppm/K
        points = [(t, 2.4 * (1.0 + 300e-6 * (t - 27.0)) / fit.resistance(t, 234.0)) for t in (-35.0, 27.0, 100.0)]
        k_gm, k_temp = fit.fit_gm(points, 234.0)
        self.assertAlmostEqual(k_gm, 2.4, delta=1e-9)
        self.assertAlmostEqual(k_temp, 300e-6, delta=1e-12)

    def test_gm_falling_with_temperature(self):
        points = [(t, 1.8 * (1.0 - 150e-6 * (t - 27.0)) / fit.resistance(t, 286.0)) for t in (-35.0, 27.0, 100.0)]
        k_gm, k_temp = fit.fit_gm(points, 286.0)
        self.assertAlmostEqual(k_gm, 1.8, delta=1e-9)
        self.assertAlmostEqual(k_temp, -150e-6, delta=1e-12)

    def test_gm_at_one_temperature_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_gm([(27.0, 2.8e-4), (27.0, 2.8e-4)], fit.RSH_TYP)

    def test_no_gm_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_gm([(-35.0, 2.7e-4), (27.0, 0.0), (100.0, 2.9e-4)], fit.RSH_TYP)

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


# MODEL LAWS

SET = {"i_ref": 10e-6, "n_temp": 1.7, "supply_slope": 0.02, "k_gm": 2.4, "k_temp": 300e-6,
       "c_parasitic": 0.3e-12, "rsh": 260.0, "cap_scale": 1.0}


class ModelLaws(unittest.TestCase):

    def test_core_current_at_reference(self):
        self.assertEqual(fit.core_current(SET, 27.0, 1.2), 10e-6)

    def test_core_current_hot(self):
        # (378.15 / 300.15)^1.7 = 1.48100 and (R(27 C) / R(105 C))^2 = 0.969337
        self.assertAlmostEqual(fit.core_current(SET, 105.0, 1.2) / 14.355832e-6, 1.0, delta=1e-6)

    def test_core_current_supply_and_sheet(self):
        high_sheet = dict(SET, rsh=286.0)
        self.assertAlmostEqual(fit.core_current(high_sheet, 27.0, 1.32) / 10e-6, 1.0024 * (260.0 / 286.0) ** 2,
                               delta=1e-9)

    def test_client_ugf(self):
        # 2.4 / 8632 ohm on 1.3 pF at 27 C; k(T) 1.5% higher at 77 C and 2.01% lower at -40 C
        for temp_c, ugf in ((27.0, 34.038984e6), (77.0, 34.224437e6), (-40.0, 33.677920e6)):
            with self.subTest(temp_c=temp_c):
                self.assertAlmostEqual(fit.client_ugf(SET, temp_c) / ugf, 1.0, delta=1e-6)

    def test_client_ugf_on_corner_capacitor(self):
        # 1.1 pF of cap_cmim beside 0.3 pF against 1.0 pF
        corner = dict(SET, cap_scale=1.1)
        self.assertAlmostEqual(fit.client_ugf(corner, 27.0) / fit.client_ugf(SET, 27.0), 1.3 / 1.4, delta=1e-12)

    def test_laws_agree(self):
        model = {(t, 1.2): (fit.core_current(SET, t, 1.2), fit.client_ugf(SET, t)) for t in (-40.0, 95.0)}
        fit.check_laws(SET, model)

    def test_laws_disagree_fails(self):
        for index, factor in ((0, 2.0), (1, 0.5), (1, 1.00001)):
            figures = [fit.core_current(SET, 95.0, 1.2), fit.client_ugf(SET, 95.0)]
            figures[index] *= factor
            with self.subTest(index=index, factor=factor), self.assertRaises(fit.FitError):
                fit.check_laws(SET, {(95.0, 1.2): tuple(figures)})


# DRIFT

class Drift(unittest.TestCase):

    def test_shipped_above_and_below(self):
        self.assertAlmostEqual(fit.drift_pct(1.05e-5, 1.0e-5), 5.0, delta=1e-9)
        self.assertAlmostEqual(fit.drift_pct(0.95e-5, 1.0e-5), -5.0, delta=1e-9)

    def test_negative_fit(self):
        # A shipped slope of -0.0105 /V lies 5% below a fitted -0.01 /V.
        self.assertAlmostEqual(fit.drift_pct(-0.0105, -0.01), -5.0, delta=1e-9)

    def test_no_fit_fails(self):
        for shipped, fitted in ((1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))):
            with self.subTest(shipped=shipped, fitted=fitted), self.assertRaises(fit.FitError):
                fit.drift_pct(shipped, fitted)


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

    SET_LINE = ("set ss_cold 1.059700000e-05 1.712900000e+00 1.153000000e-02 2.327500000e+00 2.500000000e-04 "
                "3.032800000e-13 2.860000000e+02 1.100000000e+00\n")

    def test_known_set(self):
        corner, values = fit.read_model_set(self.SET_LINE + "model_failures = 0\n")
        self.assertEqual(corner, "ss_cold")
        self.assertEqual(values, {"i_ref": 10.597e-6, "n_temp": 1.7129, "supply_slope": 0.01153, "k_gm": 2.3275,
                                  "k_temp": 250e-6, "c_parasitic": 303.28e-15, "rsh": 286.0, "cap_scale": 1.1})

    def test_missing_set_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_model_set("model_failures = 0\n")

    def test_set_printed_twice_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_model_set(self.SET_LINE + self.SET_LINE)

    def test_garbled_set_fails(self):
        for garbled in (self.SET_LINE.replace(" 1.100000000e+00", ""), self.SET_LINE.replace("\n", " 1.0\n"),
                        self.SET_LINE.replace("2.327500000e+00", "nan"),
                        self.SET_LINE.replace("2.327500000e+00", "1e999")):
            with self.subTest(garbled=garbled), self.assertRaises(fit.FitError):
                fit.read_model_set(garbled)


if __name__ == "__main__":
    unittest.main()
