import os
import re
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import trim  # noqa: E402
import trim_search  # noqa: E402


def analyses(*temps):
    return "".join("Doing analysis at TEMP = %f and TNOM = 27.000000\n" % temp for temp in temps)


class Deck(unittest.TestCase):

    def test_code_supply_and_temperature(self):
        text = trim.deck_text(ROOT, "/h/header.spice", "/h/cells.spice", 6, 1.08, -40)
        lines = text.split("\n")
        self.assertEqual(lines[1:4], [".include /h/header.spice", ".include /h/cells.spice", ".temp -40"])
        self.assertEqual(re.findall(r"(?m)^\.param trim_code=.*$", text), [".param trim_code=6"])
        self.assertEqual(re.findall(r"(?m)^\.param vdd=.*$", text), [".param vdd=1.08"])
        for include in re.findall(r"(?m)^\.include (\S+)$", text)[2:]:
            self.assertTrue(os.path.isabs(include), include)

    def test_control_replaced(self):
        text = trim.deck_text(ROOT, "h", "n", 27, 1.2, 27, ".control\necho own block\n.endc\n")
        self.assertEqual(text.count(".control"), 1)
        self.assertIn("echo own block", text)
        self.assertNotIn("LOADED LOOP GAIN", text)

    def test_code_outside_the_range_fails(self):
        for code in (-1, 64):
            with self.subTest(code=code), self.assertRaises(trim_search.TrimError):
                trim.deck_text(ROOT, "h", "n", code, 1.2, 27)

    def test_deck_without_the_trim_include_fails(self):
        copy = tempfile.mkdtemp()
        try:
            os.mkdir(os.path.join(copy, "bench"))
            shutil.copy(os.path.join(ROOT, "bench", "trim.inc"), os.path.join(copy, "bench"))
            with open(os.path.join(ROOT, trim.DECK)) as handle:
                deck = handle.read().replace(".include trim.inc\n", "")
            with open(os.path.join(copy, trim.DECK), "w") as handle:
                handle.write(deck)
            with self.assertRaises(trim.RunError):
                trim.deck_text(copy, "h", "n", 27, 1.2, 27)
        finally:
            shutil.rmtree(copy)


class CheckLog(unittest.TestCase):

    def test_run_at_its_temperature(self):
        trim.check_log("run", analyses(-40, 105, 27, 27), 0, 27.0)

    def test_last_analysis_elsewhere_fails(self):
        # The window sweeps alone at -40 C do not make a run at -40 C.
        for log in (analyses(-40, 105, 27), analyses(-40, 105), ""):
            with self.subTest(log=log), self.assertRaises(trim.RunError):
                trim.check_log("run", log, 0, -40.0)

    def test_exit_code_or_error_fails(self):
        with self.assertRaises(trim.RunError):
            trim.check_log("run", analyses(27), 1, 27.0)
        with self.assertRaises(trim.RunError):
            trim.check_log("run", "Error: no such vector ugf\n" + analyses(27), 0, 27.0)


if __name__ == "__main__":
    unittest.main()
