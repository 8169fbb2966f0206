import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench", "model"))
import model_fit as fit  # noqa: E402


def core_current(temp_c, vdd, i_ref, exponent, slope, rsh=fit.RSH_TYP, code=fit.UNTRIMMED, r_exponent=2.0,
                 curve=0.0, r_exponent_temp=0.0):
    ratio = fit.R_REF / fit.resistance(temp_c, rsh, code)
    kelvin = (temp_c + 273.15) / fit.T0_KELVIN
    return (i_ref * kelvin ** (exponent + curve * math.log(kelvin))
            * ratio ** (r_exponent + r_exponent_temp * (temp_c - 27.0)) * (1.0 + slope * (vdd - 1.2)))


def client_gm(temp_c, vdd, k_gm, k_temp, k_supply=0.0, rsh=fit.RSH_TYP, code=fit.UNTRIMMED, gm_exponent=1.0):
    ratio = fit.R_REF / fit.resistance(temp_c, rsh, code)
    return (k_gm * (1.0 + k_temp * (temp_c - 27.0)) * (1.0 + k_supply * (vdd - 1.2)) * ratio ** gm_exponent
            / fit.R_REF)


def run_log(core_op, core_tran, gm, ugf="33.5", pins="27"):
    return ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "core_op_a = %s\ncore_tran_a = %s\ngm_op_s = %s\ntrim_pins = %s\nugf_mhz = %s\n"
            % (core_op, core_tran, gm, pins, ugf))


# RESISTOR

class Resistor(unittest.TestCase):

    def test_untrimmed_code_is_the_old_resistor(self):
        # 127/32 of an 8.365-square unit, 33.198 squares, within 0.01% of the 33.2 squares it replaced
        self.assertAlmostEqual(fit.resistance(27.0, 260.0) / (260.0 * 33.2), 1.0, delta=1e-4)
        self.assertEqual(fit.resistance(27.0, fit.RSH_TYP), fit.R_REF)

    def test_code_ends(self):
        self.assertAlmostEqual(fit.resistance(27.0, 260.0, 0) / fit.R_REF, 100.0 / 127.0, delta=1e-12)
        self.assertAlmostEqual(fit.resistance(27.0, 260.0, 63) / fit.R_REF, 163.0 / 127.0, delta=1e-12)

    def test_code_outside_the_range_fails(self):
        for code in (-1, 64, 27.0, "27", None, True):
            with self.subTest(code=code), self.assertRaises(fit.FitError):
                fit.resistance(27.0, 260.0, code)


# FIT

class SyntheticFit(unittest.TestCase):

    def test_known_exponent_and_slope(self):
        slope = fit.fit_supply([(v, core_current(27.0, v, 10e-6, 1.6, 0.02))
                                for v in (1.08, 1.2, 1.32)])
        self.assertAlmostEqual(slope, 0.02, delta=1e-6)
        i_ref, exponent, curve = fit.fit_temperature(
            [(t, core_current(t, 1.2, 10e-6, 1.6, slope)) for t in (-35.0, 27.0, 100.0)], 1.2, slope, 2.0, 0.0,
            fit.RSH_TYP)
        self.assertAlmostEqual(i_ref / 10e-6, 1.0, delta=1e-6)
        self.assertAlmostEqual(exponent, 1.6, delta=1e-6)
        self.assertAlmostEqual(curve, 0.0, delta=1e-6)

    def test_falling_supply_slope(self):
        slope = fit.fit_supply([(v, core_current(27.0, v, 10e-6, 1.6, -0.03)) for v in (1.08, 1.32)])
        self.assertAlmostEqual(slope, -0.03, delta=1e-6)

    def test_off_nominal_supply_and_corner(self):
        # At 1.08 V and the wcs sheet, I_ref stays the typical-R current at 1.2 V.
        i_ref, exponent, _ = fit.fit_temperature(
            [(t, core_current(t, 1.08, 6e-6, 2.1, 0.015, 286.0, r_exponent=1.6)) for t in (-35.0, 27.0, 100.0)],
            1.08, 0.015, 1.6, 0.0, 286.0)
        self.assertAlmostEqual(i_ref / 6e-6, 1.0, delta=1e-6)
        self.assertAlmostEqual(exponent, 2.1, delta=1e-6)

    def test_curved_temperature_law(self):
        # The exponent of T rising 0.59 per unit of ln(T / 300.15 K), with m = 1.6 + 650 ppm/K, as at tt
        points = [(t, core_current(t, 1.2, 10e-6, 1.7, 0.0, r_exponent=1.6, curve=0.59, r_exponent_temp=650e-6))
                  for t in (-35.0, 27.0, 100.0)]
        i_ref, exponent, curve = fit.fit_temperature(points, 1.2, 0.0, 1.6, 650e-6, fit.RSH_TYP)
        self.assertAlmostEqual(i_ref / 10e-6, 1.0, delta=1e-9)
        self.assertAlmostEqual(exponent, 1.7, delta=1e-9)
        self.assertAlmostEqual(curve, 0.59, delta=1e-9)

    def test_curve_needs_three_temperatures(self):
        with self.assertRaises(fit.FitError):
            fit.fit_temperature([(-35.0, 6.9e-6), (100.0, 14e-6), (100.0, 14e-6)], 1.2, 0.0, 1.6, 0.0, fit.RSH_TYP)

    def test_parabola(self):
        xs = (-0.25, 0.0, 0.1, 0.23)
        self.assertEqual(len(fit.parabola(xs, [1.0 + 2.0 * x - 3.0 * x * x for x in xs])), 3)
        for got, want in zip(fit.parabola(xs, [1.0 + 2.0 * x - 3.0 * x * x for x in xs]), (1.0, 2.0, -3.0)):
            self.assertAlmostEqual(got, want, delta=1e-9)

    def test_wrong_resistor_exponent_moves_n(self):
        # The same currents read with R^-2 in place of R^-1.6 put the difference into n.
        points = [(t, core_current(t, 1.2, 10e-6, 1.7, 0.0, r_exponent=1.6)) for t in (-35.0, 27.0, 100.0)]
        _, exponent, _ = fit.fit_temperature(points, 1.2, 0.0, 2.0, 0.0, fit.RSH_TYP)
        self.assertGreater(abs(exponent - 1.7), 0.01)

    def test_known_resistor_exponents(self):
        for exponent in (1.6, 2.0, 0.9):
            points = [(code, 10e-6 * (fit.R_REF / fit.resistance(27.0, 260.0, code)) ** exponent)
                      for code in (0, 27, 63)]
            with self.subTest(exponent=exponent):
                self.assertAlmostEqual(fit.fit_exponent(points), exponent, delta=1e-9)

    def test_exponent_ignores_the_sheet_and_temperature(self):
        points = [(code, 1e-5 * (fit.R_REF / fit.resistance(105.0, 234.0, code)) ** 1.6) for code in (0, 63)]
        self.assertAlmostEqual(fit.fit_exponent(points), 1.6, delta=1e-9)

    def test_exponent_at_one_code_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_exponent([(27, 1e-5), (27, 1e-5)])

    def test_exponent_with_nothing_at_a_code_fails(self):
        for value in (0.0, -1e-6):
            with self.subTest(value=value), self.assertRaises(fit.FitError):
                fit.fit_exponent([(0, 1.4e-5), (27, value), (63, 6.7e-6)])

    def test_exponent_rising_with_temperature(self):
        # 1.6 at 27 C, rising 650 ppm/K; the codes at each temperature give that temperature's exponent.
        points = [(t, code, core_current(t, 1.2, 10e-6, 1.7, 0.0, code=code, r_exponent=1.6, r_exponent_temp=650e-6))
                  for t in (-35.0, 27.0, 100.0) for code in (0, 27, 63)]
        exponent, exponent_temp = fit.fit_exponent_temperature(points)
        self.assertAlmostEqual(exponent, 1.6, delta=1e-9)
        self.assertAlmostEqual(exponent_temp, 650e-6, delta=1e-12)
        self.assertAlmostEqual(fit.fit_mean_exponent(points), 1.6 + 650e-6 * 11.0 / 3.0, delta=1e-9)

    def test_exponent_at_one_temperature_has_no_slope(self):
        with self.assertRaises(fit.FitError):
            fit.fit_exponent_temperature([(27.0, 0, 1.4e-5), (27.0, 63, 6.7e-6)])

    def test_exponent_with_one_code_at_a_temperature_fails(self):
        points = [(-35.0, 0, 1.0e-5), (-35.0, 63, 4.6e-6), (100.0, 27, 1.4e-5)]
        for law in (fit.fit_exponent_temperature, fit.fit_mean_exponent):
            with self.subTest(law=law.__name__), self.assertRaises(fit.FitError):
                law(points)

    def test_exponent_at_a_code_outside_the_range_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_exponent([(0, 1.4e-5), (64, 6.7e-6)])

    def test_gm_supply_slope(self):
        # gm 4%/V about 1.2 V, as the client's pair reads at tt
        points = [(v, client_gm(27.0, v, 2.5, 300e-6, 0.04)) for v in (1.08, 1.14, 1.2, 1.26, 1.32)]
        self.assertAlmostEqual(fit.fit_supply(points), 0.04, delta=1e-9)

    def test_gm_rising_with_temperature(self):
        # gm R = 2.4 at 27 C, rising 300 ppm/K
        points = [(t, client_gm(t, 1.2, 2.4, 300e-6, rsh=234.0)) for t in (-35.0, 27.0, 100.0)]
        k_gm, k_temp = fit.fit_gm(points, 1.2, 0.0, 1.0, 234.0)
        self.assertAlmostEqual(k_gm, 2.4, delta=1e-9)
        self.assertAlmostEqual(k_temp, 300e-6, delta=1e-12)

    def test_gm_falling_with_temperature(self):
        points = [(t, client_gm(t, 1.2, 1.8, -150e-6, rsh=286.0)) for t in (-35.0, 27.0, 100.0)]
        k_gm, k_temp = fit.fit_gm(points, 1.2, 0.0, 1.0, 286.0)
        self.assertAlmostEqual(k_gm, 1.8, delta=1e-9)
        self.assertAlmostEqual(k_temp, -150e-6, delta=1e-12)

    def test_gm_off_nominal_supply_and_exponent(self):
        # At 1.32 V with 5%/V and R^-0.93, k stays gm R at 1.2 V and the untrimmed typical R.
        points = [(t, client_gm(t, 1.32, 2.5, 280e-6, 0.05, 234.0, gm_exponent=0.93)) for t in (-35.0, 27.0, 100.0)]
        k_gm, k_temp = fit.fit_gm(points, 1.32, 0.05, 0.93, 234.0)
        self.assertAlmostEqual(k_gm, 2.5, delta=1e-9)
        self.assertAlmostEqual(k_temp, 280e-6, delta=1e-12)

    def test_gm_at_one_temperature_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_gm([(27.0, 2.8e-4), (27.0, 2.8e-4)], 1.2, 0.0, 1.0, fit.RSH_TYP)

    def test_no_gm_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_gm([(-35.0, 2.7e-4), (27.0, 0.0), (100.0, 2.9e-4)], 1.2, 0.0, 1.0, fit.RSH_TYP)

    def test_known_parasitic(self):
        # 300 fF beside a wcs cap_cmim of 1.1 pF, at every temperature
        points = [(t, gm, gm / (2.0 * math.pi * 1.4e-12)) for t, gm in ((-35.0, 2.6e-4), (100.0, 2.8e-4))]
        parasitic, c_temp = fit.fit_capacitance(points, 1.2, 0.0, 1.1)
        self.assertAlmostEqual(parasitic, 0.3e-12, delta=1e-18)
        self.assertAlmostEqual(c_temp, 0.0, delta=1e-21)

    def test_parasitic_falling_with_temperature(self):
        # -0.165 fF/K about 27 C
        points = [(t, 2.9e-4, 2.9e-4 / (2.0 * math.pi * (1.394e-12 - 0.165e-15 * (t - 27.0))))
                  for t in (-35.0, 27.0, 100.0)]
        parasitic, c_temp = fit.fit_capacitance(points, 1.2, 0.0, 1.0)
        self.assertAlmostEqual(parasitic, 0.394e-12, delta=1e-18)
        self.assertAlmostEqual(c_temp, -0.165e-15, delta=1e-21)

    def test_parasitic_off_nominal_supply(self):
        # At 1.08 V a capacitance falling 56 fF/V carries 6.72 fF more than at 1.2 V.
        total = 1.4e-12 + 6.72e-15
        points = [(t, gm, gm / (2.0 * math.pi * total)) for t, gm in ((-35.0, 2.6e-4), (100.0, 2.8e-4))]
        self.assertAlmostEqual(fit.fit_capacitance(points, 1.08, -56e-15, 1.1)[0], 0.3e-12, delta=1e-18)

    def test_output_below_its_capacitor_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_capacitance([(t, 2.8e-4, 2.8e-4 / (2.0 * math.pi * 0.8e-12)) for t in (-35.0, 100.0)],
                                1.2, 0.0, 1.0)

    def test_capacitance_at_one_temperature_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_capacitance([(27.0, 2.8e-4, 3.2e7), (27.0, 2.8e-4, 3.2e7)], 1.2, 0.0, 1.0)

    def test_capacitance_with_no_gm_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_capacitance([(-35.0, 0.0, 3.2e7), (100.0, 2.8e-4, 3.2e7)], 1.2, 0.0, 1.0)

    def test_known_capacitance_supply(self):
        points = [(v, 2.9e-4, 2.9e-4 / (2.0 * math.pi * (1.394e-12 - 56e-15 * (v - 1.2)))) for v in (1.08, 1.2, 1.32)]
        self.assertAlmostEqual(fit.fit_capacitance_supply(points), -56e-15, delta=1e-20)

    def test_capacitance_with_no_ugf_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_capacitance_supply([(1.08, 2.9e-4, 3.3e7), (1.32, 2.9e-4, 0.0)])

    def test_capacitance_at_one_supply_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_capacitance_supply([(1.2, 2.9e-4, 3.3e7), (1.2, 2.9e-4, 3.3e7)])

    def test_one_temperature_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_temperature([(27.0, 10e-6), (27.0, 10e-6), (27.0, 10e-6)], 1.2, 0.0, 2.0, 0.0, fit.RSH_TYP)

    def test_no_current_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_temperature([(-35.0, 0.0), (27.0, 10e-6), (100.0, 14e-6)], 1.2, 0.0, 2.0, 0.0, fit.RSH_TYP)


# MODEL LAWS

SET = {"i_ref": 10e-6, "n_temp": 1.7, "n_curve": 0.0, "r_exponent": 2.0, "r_exponent_temp": 0.0,
       "supply_slope": 0.02, "k_gm": 2.4, "k_temp": 300e-6, "gm_exponent": 1.0, "k_supply": 0.0,
       "c_parasitic": 0.3e-12, "c_temp": 0.0, "c_supply": 0.0, "rsh": 260.0, "cap_scale": 1.0}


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

    def test_core_current_at_the_code_ends(self):
        # (127 / 100)^1.6 = 1.465838 and (127 / 163)^1.6 = 0.670789
        trimmed = dict(SET, r_exponent=1.6)
        self.assertAlmostEqual(fit.core_current(trimmed, 27.0, 1.2, 0) / 14.658379e-6, 1.0, delta=1e-6)
        self.assertAlmostEqual(fit.core_current(trimmed, 27.0, 1.2, 63) / 6.707888e-6, 1.0, delta=1e-6)

    def test_core_current_curved_and_trimmed(self):
        # At 105 C: (378.15 / 300.15)^(1.7 + 0.59 x 0.231009) = 1.528367, and R(105 C, code 57) / R_ref
        # = 157 / 127 x 1.015694, whose power 1.6 + 650 ppm/K x 78 K = 1.6507 gives 0.686774.
        trimmed = dict(SET, n_curve=0.59, r_exponent=1.6, r_exponent_temp=650e-6)
        self.assertAlmostEqual(fit.core_current(trimmed, 105.0, 1.2, 57) / (10e-6 * 1.528367 * 0.686774), 1.0,
                               delta=2e-6)

    def test_client_ugf(self):
        # 2.4 / 8631.63 ohm on 1.3 pF at 27 C; k(T) 1.5% higher at 77 C and 2.01% lower at -40 C
        for temp_c, ugf in ((27.0, 34.040426e6), (77.0, 34.225886e6), (-40.0, 33.679346e6)):
            with self.subTest(temp_c=temp_c):
                self.assertAlmostEqual(fit.client_ugf(SET, temp_c, 1.2) / ugf, 1.0, delta=1e-6)

    def test_client_gm_supply_and_code(self):
        # 2.4 (1 + 0.04 x 0.12) (127 / 163)^0.9 / 8631.63 ohm = 223.178 uS
        client = dict(SET, k_supply=0.04, gm_exponent=0.9)
        self.assertAlmostEqual(fit.client_gm(client, 27.0, 1.32, 63) / 223.17849e-6, 1.0, delta=1e-6)

    def test_client_ugf_on_corner_capacitor(self):
        # 1.1 pF of cap_cmim beside 0.3 pF against 1.0 pF
        corner = dict(SET, cap_scale=1.1)
        self.assertAlmostEqual(fit.client_ugf(corner, 27.0, 1.2) / fit.client_ugf(SET, 27.0, 1.2), 1.3 / 1.4,
                               delta=1e-12)

    def test_client_ugf_with_capacitance_temperature(self):
        # -0.165 fF/K leaves 1.31155 pF at 105 C.
        client = dict(SET, c_temp=-0.165e-15)
        self.assertAlmostEqual(fit.client_ugf(client, 105.0, 1.2) / fit.client_ugf(SET, 105.0, 1.2), 1.3 / 1.28713,
                               delta=1e-12)

    def test_client_ugf_with_capacitance_supply(self):
        # -56 fF/V puts 1.29328 pF on the output at 1.32 V, and the gm's 4%/V raises it 0.48%.
        client = dict(SET, k_supply=0.04, c_supply=-56e-15)
        self.assertAlmostEqual(fit.client_ugf(client, 27.0, 1.32) / fit.client_ugf(SET, 27.0, 1.2),
                               1.0048 * 1.3 / 1.29328, delta=1e-12)

    def test_laws_agree(self):
        model = {(t, v, code): fit.model_figures(SET, (t, v, code))
                 for t in (-40.0, 95.0) for v in (1.08, 1.32) for code in (5, 27, 57)}
        fit.check_laws(SET, model)

    def test_laws_disagree_fails(self):
        for index, factor in ((0, 2.0), (1, 0.5), (2, 0.5), (2, 1.00001)):
            figures = list(fit.model_figures(SET, (95.0, 1.2, 57)))
            figures[index] *= factor
            with self.subTest(index=index, factor=factor), self.assertRaises(fit.FitError):
                fit.check_laws(SET, {(95.0, 1.2, 57): tuple(figures)})

    def test_laws_at_another_code_fail(self):
        # The model's figures at code 5 read as if at 57 must not agree.
        with self.assertRaises(fit.FitError):
            fit.check_laws(SET, {(95.0, 1.2, 57): fit.model_figures(SET, (95.0, 1.2, 5))})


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
        core, gm, ugf = fit.read_run(run_log("1.0000000000e-05", "1.0050000000e-05", "2.7e-04"), 27)
        self.assertEqual(core, 1e-5)
        self.assertEqual(gm, 2.7e-4)
        self.assertAlmostEqual(ugf, 33.5e6, delta=1e-3)

    def test_known_trimmed_run(self):
        log = run_log("1.36e-05", "1.36e-05", "3.5e-04", "39.9", "5.0000000000e+00")
        self.assertEqual(fit.read_run(log, 5)[0], 1.36e-5)

    def test_pins_on_another_code_fail(self):
        for pins in ("27", "0", "5.5"):
            with self.subTest(pins=pins), self.assertRaises(fit.FitError):
                fit.read_run(run_log("1e-05", "1e-05", "2.7e-04", pins=pins), 5)

    def test_missing_pins_fail(self):
        with self.assertRaises(fit.FitError):
            fit.read_run(run_log("1e-05", "1e-05", "2.7e-04").replace("trim_pins = 27\n", ""), 27)

    def test_garbled_pins_fail(self):
        for garbled in ("twenty-seven", "nan", "27 27", ""):
            with self.subTest(garbled=garbled), self.assertRaises(fit.FitError):
                fit.read_run(run_log("1e-05", "1e-05", "2.7e-04", pins=garbled), 27)

    def test_missing_ugf_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_run(run_log("1e-05", "1e-05", "2.7e-04").replace("ugf_mhz = 33.5\n", ""), 27)

    def test_missing_figure_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_run("core_op_a = 1e-05\ngm_op_s = 2.7e-04\ntrim_pins = 27\n", 27)

    def test_garbled_figure_fails(self):
        for garbled in ("1.0e-05.3", "nan", "inf", "1.0e-05 A", ""):
            with self.subTest(garbled=garbled), self.assertRaises(fit.FitError):
                fit.read_run(run_log(garbled, "1e-05", "2.7e-04"), 27)

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_run(run_log("1e-05", "1e-05", "2.7e-04") + "core_op_a = 2e-05\n", 27)

    def test_ngspice_error_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_run("Error: unknown subckt: krill_ota\n" + run_log("1e-05", "1e-05", "2.7e-04"), 27)

    def test_transient_disagrees_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_run(run_log("1e-05", "1.02e-05", "2.7e-04"), 27)
        with self.assertRaises(fit.FitError):
            fit.read_run(run_log("1.02e-05", "1e-05", "2.7e-04"), 27)

    def test_core_at_rest_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_run(run_log("2e-12", "2e-12", "1e-09"), 27)


class ModelResults(unittest.TestCase):

    POINT = "point -40 1.08 5 6.5e-06 6.5e-06 6.5e-06 3.9e-05 2.2e-04 3.5e+07\n"

    def test_known_points(self):
        log = self.POINT + "point 105 1.32 57 1.1e-05 1.1e-05 1.1e-05 6.6e-05 2.5e-04 2.9e+07\nmodel_failures = 0\n"
        self.assertEqual(fit.read_model_points(log), {(-40.0, 1.08, 5): (6.5e-06, 2.2e-04, 3.5e+07),
                                                      (105.0, 1.32, 57): (1.1e-05, 2.5e-04, 2.9e+07)})

    def test_failed_bench_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_model_points(self.POINT + "model_failures = 2\n")

    def test_unfinished_bench_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_model_points(self.POINT)

    def test_garbled_point_fails(self):
        for garbled in ("point -40 1.2 6.5e-06 nan\n", self.POINT.replace(" 5 ", " 5.5 "),
                        self.POINT.replace(" 5 ", " "), self.POINT.replace("2.2e-04", "nan"),
                        self.POINT.replace("3.5e+07", "1e999"), self.POINT.replace("\n", " 1.0\n")):
            with self.subTest(garbled=garbled), self.assertRaises(fit.FitError):
                fit.read_model_points(garbled + "model_failures = 0\n")

    SET_LINE = ("set ss_cold 1.059700000e-05 1.712900000e+00 5.500000000e-01 1.600000000e+00 6.500000000e-04 "
                "1.153000000e-02 2.327500000e+00 2.500000000e-04 9.300000000e-01 4.000000000e-02 3.032800000e-13 "
                "-1.500000000e-16 -5.600000000e-14 2.860000000e+02 1.100000000e+00\n")

    def test_known_set(self):
        corner, values = fit.read_model_set(self.SET_LINE + "model_failures = 0\n")
        self.assertEqual(corner, "ss_cold")
        self.assertEqual(values, {"i_ref": 10.597e-6, "n_temp": 1.7129, "n_curve": 0.55, "r_exponent": 1.6,
                                  "r_exponent_temp": 650e-6, "supply_slope": 0.01153, "k_gm": 2.3275,
                                  "k_temp": 250e-6, "gm_exponent": 0.93, "k_supply": 0.04, "c_parasitic": 303.28e-15,
                                  "c_temp": -0.15e-15, "c_supply": -56e-15, "rsh": 286.0, "cap_scale": 1.1})

    def test_missing_set_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_model_set("model_failures = 0\n")

    def test_set_printed_twice_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_model_set(self.SET_LINE + self.SET_LINE)

    def test_garbled_set_fails(self):
        for garbled in (self.SET_LINE.replace(" 1.100000000e+00", ""), self.SET_LINE.replace("\n", " 1.0\n"),
                        self.SET_LINE.replace("2.327500000e+00", "nan"),
                        self.SET_LINE.replace("2.327500000e+00", "1e999"),
                        self.SET_LINE.replace("9.300000000e-01", "")):
            with self.subTest(garbled=garbled), self.assertRaises(fit.FitError):
                fit.read_model_set(garbled)


if __name__ == "__main__":
    unittest.main()
