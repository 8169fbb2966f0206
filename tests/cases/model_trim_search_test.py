import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bench"))
import trim_search as trim  # noqa: E402

GARBLED = (None, math.nan, math.inf, -33.5, 0.0, "33.5", True)


def core(scale, exponent=0.87, switch_share=0.0):
    """A die whose UGF is scale x 33.5 MHz at R0 and goes as R^-exponent, with each zero bit's switch
    adding switch_share of R0."""
    def ugf(code):
        zeros = sum(1 for bit in range(6) if not code >> bit & 1)
        return 33.5 * scale * (trim.resistance(code) + switch_share * zeros) ** -exponent
    return ugf


def counted(ugf):
    runs = []

    def run(code):
        runs.append(code)
        return ugf(code)
    return run, runs


def best_code(ugf, target=33.5):
    return min(trim.CODES, key=lambda code: abs(ugf(code) - target))


def run_log(ugf="3.2404895245e+01", margin="192.754", tail="-4.02114E-05"):
    lines = ["vcm = 7.5137900000e-01",
             "tail current: operating point %s A end of ramp -4.02114E-05 A" % tail]
    if margin is not None:
        lines.append("cm_margin_mv = %s" % margin)
    if ugf is not None:
        lines += ["ugf_mhz = %s" % ugf, "ugf_pm_deg = 7.6012989532e+01"]
    return "\n".join(lines) + "\n"


# ARITHMETIC

class Resistance(unittest.TestCase):

    def test_known_codes(self):
        self.assertAlmostEqual(trim.resistance(27), 1.0, delta=1e-12)
        self.assertAlmostEqual(trim.resistance(0), 0.7874, delta=1e-4)
        self.assertAlmostEqual(trim.resistance(63), 1.2835, delta=1e-4)

    def test_no_code_outside_the_range(self):
        for code in (-1, 64, 27.0, None, True, "27"):
            with self.subTest(code=code), self.assertRaises(trim.TrimError):
                trim.resistance(code)


class PredictCode(unittest.TestCase):

    def test_known_codes(self):
        # 127 (UGF / 33.5)^(1 / 0.87) - 100: a swapped sign gives 4 for 40 MHz, a doubled exponent 41
        self.assertEqual(trim.predict_code(40.0), 56)
        self.assertEqual(trim.predict_code(28.0), 3)
        self.assertEqual(trim.predict_code(33.58), 27)

    def test_other_target(self):
        self.assertEqual(trim.predict_code(33.5, target_mhz=30.0), 44)

    def test_outside_the_range_fails(self):
        for ugf in (23.0, 47.0):
            with self.subTest(ugf=ugf), self.assertRaises(trim.TrimError):
                trim.predict_code(ugf)

    def test_missing_or_garbled_fails(self):
        for ugf in GARBLED:
            with self.subTest(ugf=ugf), self.assertRaises(trim.TrimError):
                trim.predict_code(ugf)


class NextCode(unittest.TestCase):

    def test_both_above_target(self):
        # exponent ln(35 / 36) / ln(130 / 127) = -1.207, crossing at 34.81, so 35 then 34
        for first, second in (((27, 36.0), (30, 35.0)), ((30, 35.0), (27, 36.0))):
            with self.subTest(first=first):
                self.assertEqual(trim.next_code(first, second), 35)
        self.assertEqual(trim.next_code((27, 36.0), (30, 35.0), measured=[(35, 33.45)]), 34)

    def test_both_below_target(self):
        # exponent ln(31.2 / 32) / ln(125 / 121) = -0.778, crossing at 14.08
        for first, second in (((21, 32.0), (25, 31.2)), ((25, 31.2), (21, 32.0))):
            with self.subTest(first=first):
                self.assertEqual(trim.next_code(first, second), 14)

    def test_across_target(self):
        # exponent -0.963, crossing at 28.97
        for first, second in (((27, 34.0), (31, 33.0)), ((31, 33.0), (27, 34.0))):
            with self.subTest(first=first):
                self.assertEqual(trim.next_code(first, second), 29)

    def test_crossing_past_the_top(self):
        self.assertEqual(trim.next_code((55, 36.0), (58, 35.8)), 63)
        self.assertEqual(trim.next_code((55, 36.0), (63, 33.4), measured=[(60, 33.6)]), 62)

    def test_crossing_past_the_bottom(self):
        self.assertEqual(trim.next_code((10, 30.0), (5, 30.5)), 0)

    def test_end_code_on_the_wrong_side_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.next_code((63, 33.6), (60, 34.0))
        with self.assertRaises(trim.TrimError):
            trim.next_code((0, 33.4), (3, 33.0))

    def test_rising_ugf_fails(self):
        for first, second in (((27, 33.0), (30, 34.0)), ((30, 34.0), (27, 33.0))):
            with self.subTest(first=first), self.assertRaises(trim.TrimError):
                trim.next_code(first, second)

    def test_one_code_twice_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.next_code((27, 34.0), (27, 33.0))

    def test_missing_or_garbled_fails(self):
        for ugf in GARBLED:
            with self.subTest(ugf=ugf), self.assertRaises(trim.TrimError):
                trim.next_code((27, 34.0), (30, ugf))


class Bracket(unittest.TestCase):

    def test_known_bracket(self):
        self.assertEqual(trim.bracket({27: 33.6, 28: 33.4, 40: 31.0}), (27, 28))
        self.assertEqual(trim.bracket({27: 33.5, 28: 33.4}), (27, 28))

    def test_no_bracket(self):
        self.assertIsNone(trim.bracket({27: 33.4, 28: 33.6}))
        self.assertIsNone(trim.bracket({27: 33.6, 29: 33.4}))
        self.assertIsNone(trim.bracket({27: 33.6, 28: 33.55}))

    def test_two_brackets_fail(self):
        with self.assertRaises(trim.TrimError):
            trim.bracket({27: 33.6, 28: 33.4, 30: 33.7, 31: 33.3})


class NearestCode(unittest.TestCase):

    def test_lower_code_nearer(self):
        for pair in (((27, 33.6), (28, 33.35)), ((28, 33.35), (27, 33.6))):
            with self.subTest(pair=pair):
                self.assertEqual(trim.nearest_code(*pair), 27)

    def test_upper_code_nearer(self):
        for pair in (((27, 33.7), (28, 33.45)), ((28, 33.45), (27, 33.7))):
            with self.subTest(pair=pair):
                self.assertEqual(trim.nearest_code(*pair), 28)

    def test_no_bracket_fails(self):
        for pair in (((27, 33.7), (28, 33.6)), ((27, 33.4), (28, 33.3)), ((27, 33.7), (29, 33.3)),
                     ((27, 33.3), (28, 33.7))):
            with self.subTest(pair=pair), self.assertRaises(trim.TrimError):
                trim.nearest_code(*pair)

    def test_missing_or_garbled_fails(self):
        for ugf in GARBLED:
            with self.subTest(ugf=ugf), self.assertRaises(trim.TrimError):
                trim.nearest_code((27, 33.7), (28, ugf))


class Step(unittest.TestCase):

    def test_known_step(self):
        for pair in (((27, 33.6), (28, 33.3)), ((28, 33.3), (27, 33.6))):
            with self.subTest(pair=pair):
                self.assertAlmostEqual(trim.step_pct(*pair), 0.892857, delta=1e-5)

    def test_ugf_rising_with_code_is_negative(self):
        self.assertAlmostEqual(trim.step_pct((31, 33.3), (32, 33.9)), -1.801802, delta=1e-5)

    def test_not_neighbours_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.step_pct((27, 33.6), (29, 33.0))


# SEARCH

class Search(unittest.TestCase):

    def check_found(self, ugf):
        run, runs = counted(ugf)
        found = trim.search(run)
        self.assertEqual(runs[0], trim.UNTRIMMED_CODE)
        self.assertLessEqual(len(runs), 4)
        self.assertEqual(len(set(runs)), len(runs))
        self.assertEqual(found.code, best_code(ugf), found.reason)
        self.assertIn(found.code, found.pair)
        self.assertEqual(found.held_code(), found.code)
        return found, runs

    def test_typical_die_keeps_its_code(self):
        found, runs = self.check_found(core(33.58 / 33.5))
        self.assertEqual(found.code, 27)
        self.assertEqual(runs, [27, 28])

    def test_slow_and_fast_dies(self):
        for scale in (0.82, 0.83, 0.95, 1.05, 1.2, 1.24):
            with self.subTest(scale=scale):
                found, _ = self.check_found(core(scale))
                self.assertLess(found.code, 27) if scale < 1 else self.assertGreater(found.code, 27)

    def test_law_other_than_predicted(self):
        for scale, exponent, switch in ((0.84, 1.0, 0.002), (1.18, 0.75, 0.002), (0.9, 0.8, 0.004)):
            with self.subTest(scale=scale, exponent=exponent):
                self.check_found(core(scale, exponent, switch))

    def test_every_die_within_the_range(self):
        # The code sweep reads UGF ~ R^-0.95 against R as measured at tt, so the law runs well past 0.87.
        for exponent in (0.80, 0.87, 0.92, 0.97):
            for step in range(91):
                ugf = core(0.80 + 0.005 * step, exponent, 0.001)
                if not ugf(0) >= 33.5 > ugf(63):
                    continue
                with self.subTest(exponent=exponent, scale=0.80 + 0.005 * step):
                    self.check_found(ugf)

    def test_slow_die_outside_the_range(self):
        run, runs = counted(core(0.70))
        found = trim.search(run)
        self.assertIsNone(found.code)
        self.assertIsNone(found.pair)
        self.assertIn("slower", found.reason)
        self.assertLessEqual(len(runs), 4)
        self.assertEqual(found.held_code(), 0)

    def test_fast_die_outside_the_range(self):
        run, runs = counted(core(1.40))
        found = trim.search(run)
        self.assertIsNone(found.code)
        self.assertIn("faster", found.reason)
        self.assertEqual(found.held_code(), 63)

    def test_just_outside_the_top(self):
        # Code 63 lands just above the target, so no end code may be taken as fitting.
        ugf = core(1.0)
        found = trim.search(lambda code: ugf(code) * 1.2835 ** 0.87 * 1.002)
        self.assertIsNone(found.code)

    def test_budget_spent(self):
        found = trim.search(core(0.83), confirm_runs=1)
        self.assertIsNone(found.code)
        self.assertEqual(len(found.points), 2)

    def test_missing_run_fails(self):
        for failing in (27, 28):
            ugf = core(1.002)
            with self.subTest(failing=failing):
                found = trim.search(lambda code: None if code == failing else ugf(code))
                self.assertIsNone(found.code)
                self.assertIn("no UGF", found.reason)

    def test_garbled_run_fails(self):
        ugf = core(0.9)
        for garbled in (math.nan, -30.0, "33"):
            with self.subTest(garbled=garbled):
                found = trim.search(lambda code: garbled if code != 27 else ugf(code))
                self.assertIsNone(found.code)
                self.assertEqual(list(found.points), [27])

    def test_nothing_measured(self):
        found = trim.search(lambda code: None)
        self.assertIsNone(found.held_code())


class ReadRun(unittest.TestCase):

    def test_known_run(self):
        figures = trim.read_run(run_log())
        self.assertAlmostEqual(figures["ugf_mhz"], 32.404895245, delta=1e-9)
        self.assertAlmostEqual(figures["cm_margin_mv"], 192.754, delta=1e-9)
        self.assertAlmostEqual(figures["tail_ua"], 40.2114, delta=1e-9)

    def test_withheld_figures(self):
        self.assertEqual(trim.read_run(run_log(ugf=None, margin=None)), {})

    def test_one_figure_missing_fails(self):
        for log in (run_log(ugf=None), run_log(margin=None)):
            with self.subTest(log=log), self.assertRaises(trim.TrimError):
                trim.read_run(log)

    def test_garbled_fails(self):
        for log in (run_log(ugf="nan"), run_log(ugf="3.24e+01x"), run_log(margin=""), run_log(tail="-4e-05.1"),
                    run_log().replace("tail current", "tail"), run_log() + "ugf_mhz = 33.1\n"):
            with self.subTest(log=log), self.assertRaises(trim.TrimError):
                trim.read_run(log)


# CODE SWEEP

def sweep_log(switch_share=0.0, swap=False, r_of=None, drop=(), extra=""):
    """A sweep's lines for a die whose R at each code is (100 + code) / 127 plus switch_share per zero bit,
    with I ~ R^-2 and UGF ~ R^-0.87; swap exchanges TRIM4 and TRIM5 inside the core."""
    lines = []
    for code in trim.CODES:
        if code in drop:
            continue
        inside = (code & 0b001111) | (code >> 5 & 1) << 4 | (code >> 4 & 1) << 5 if swap else code
        zeros = sum(1 for bit in range(6) if not inside >> bit & 1)
        r = r_of(code) if r_of else trim.resistance(inside) + switch_share * zeros
        tail = 60e-6 * r ** -2
        lines.append("sweep_point %d %.7g %.6g %.6g %.6g" % (code, 33.5 * r ** -0.87, tail, tail, 1.125 * tail * 8800 * r))
    return "\n".join(lines) + "\n" + extra


class Sweep(unittest.TestCase):

    def test_ideal_sections(self):
        figures = trim.sweep_figures(trim.read_sweep(sweep_log()))
        # 1 / (100 + code): largest at code 0, smallest at code 62
        self.assertAlmostEqual(figures["sweep_largest_step_pct"], 1.0, delta=1e-3)
        self.assertEqual(figures["sweep_largest_step_code"], 0)
        self.assertAlmostEqual(figures["sweep_smallest_step_pct"], 100 / 162, delta=1e-3)
        self.assertAlmostEqual(figures["sweep_largest_ugf_step_pct"], 100 * (1 - 1.01 ** -0.87), delta=1e-3)
        self.assertAlmostEqual(figures["sweep_largest_current_step_pct"], 1.0, delta=1e-3)
        self.assertEqual(figures["sweep_monotonic"], 1)
        self.assertAlmostEqual(figures["sweep_r_lowest"], 100 / 127, delta=1e-5)
        self.assertAlmostEqual(figures["sweep_r_highest"], 163 / 127, delta=1e-5)

    def test_largest_step_at_a_carry(self):
        # 31 to 32 closes four switches more: (132 / 127 + 0.010) / (131 / 127 + 0.002) = 1.01536
        figures = trim.sweep_figures(trim.read_sweep(sweep_log(switch_share=0.002)))
        self.assertAlmostEqual(figures["sweep_largest_step_pct"], 1.536, delta=0.002)
        self.assertEqual(figures["sweep_largest_step_code"], 31)

    def test_largest_step_at_the_top(self):
        def r_of(code):
            return trim.resistance(code) * (1.02 if code == 63 else 1.0)
        figures = trim.sweep_figures(trim.read_sweep(sweep_log(r_of=r_of)))
        self.assertEqual(figures["sweep_largest_step_code"], 62)
        self.assertAlmostEqual(figures["sweep_largest_step_pct"], 100 * (163 * 1.02 / 162 - 1), delta=1e-3)

    def test_swapped_bits(self):
        figures = trim.sweep_figures(trim.read_sweep(sweep_log(swap=True)))
        self.assertEqual(figures["sweep_monotonic"], 0)
        self.assertLess(figures["sweep_smallest_step_pct"], -10)
        self.assertGreater(figures["sweep_largest_step_pct"], 10)

    def test_missing_code_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.sweep_figures(trim.read_sweep(sweep_log(drop=(40,))))

    def test_no_ugf_fails(self):
        lines = sweep_log().split("\n")
        words = lines[12].split()
        lines[12] = " ".join(words[:2] + ["none"] + words[3:])
        points = trim.read_sweep("\n".join(lines))
        self.assertEqual(trim.sweep_faults(points), {12: "no UGF"})
        with self.assertRaises(trim.TrimError):
            trim.sweep_figures(points)

    def test_ramp_apart_fails(self):
        points = trim.read_sweep(sweep_log())
        ugf, tail, _, src = points[5]
        points[5] = (ugf, tail, tail * 1.02, src)
        self.assertEqual(trim.sweep_faults(points), {5: "operating point and ramp apart"})
        with self.assertRaises(trim.TrimError):
            trim.sweep_figures(points)

    def test_garbled_fails(self):
        for extra in ("sweep_point 64 33 6e-05 6e-05 0.1\n", "sweep_point 3 33 6e-05 6e-05\n",
                      "sweep_point 3 33 6e-05 6e-05 0.1x\n", "sweep_point x 33 6e-05 6e-05 0.1\n"):
            with self.subTest(extra=extra), self.assertRaises(trim.TrimError):
                trim.read_sweep(sweep_log(drop=(3,), extra=extra))

    def test_code_twice_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.read_sweep(sweep_log(extra="sweep_point 3 33 6e-05 6e-05 0.1\n"))


if __name__ == "__main__":
    unittest.main()
