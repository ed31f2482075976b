# =============================================================================
# plots_test.py   Readers and drawings of the datasheet plots
# =============================================================================

import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet  # noqa: E402
import plots  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "plots")
PLOT_LIMIT_BYTES = 100_000


def case(name):
    return os.path.join(CASES, name)


class UnitTable(unittest.TestCase):

    def test_known_delays(self):
        table = plots.read_unit_table(case("unit_delays.csv"))
        self.assertEqual(table[(0, 0)], (332.37, 331.84))
        self.assertEqual(table[(11, 0)], (1403.81, 1401.70))
        self.assertEqual(len([code for code in table if code[0] == 0]), 32)

    def test_garbled_line(self):
        with self.assertRaisesRegex(plots.PlotError, "garbled"):
            plots.read_unit_table(case("garbled_delays.csv"))

    def test_missing_code(self):
        with self.assertRaisesRegex(plots.PlotError, "coarse 7, fine 31"):
            plots.read_unit_table(case("missing_code.csv"))

    def test_missing_file(self):
        with self.assertRaisesRegex(plots.PlotError, "cannot read"):
            plots.read_unit_table(case("no_such_table.csv"))

    def test_missing_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(plots.PlotError, "no unit bench table at tt, -40 C"):
                plots.unit_tables(folder)


class SettlingRun(unittest.TestCase):

    def test_known_steps(self):
        run = plots.settling_run(case("loop"))
        steps = run["steps"]
        self.assertEqual(len(steps), 14)
        self.assertEqual((steps[0]["coarse"], steps[0]["fine"], steps[0]["lock"]), (0, 26, 0))
        self.assertEqual(steps[0]["error"], 55.00)
        self.assertEqual(steps[0]["line"], 53.83)
        self.assertEqual((steps[3]["fine"], steps[3]["error"], steps[3]["lock"]), (23, -8.03, 0))
        self.assertEqual((steps[5]["fine"], steps[5]["lock"]), (23, 1))
        self.assertEqual(run["model"], [55.41, 37.35, 19.81, -8.72])
        self.assertEqual(run["phase_error"], 6.36)

    def copy_with(self, folder, old, new):
        for name in ("command.log", "settle.log"):
            with open(os.path.join(case("loop"), name)) as source:
                text = source.read()
            if name == "settle.log":
                self.assertIn(old, text)
                text = text.replace(old, new)
            with open(os.path.join(folder, name), "w") as out:
                out.write(text)

    def test_held_decision(self):
        with tempfile.TemporaryDirectory() as folder:
            self.copy_with(folder, "update 5 state 3 coarse 0 fine 23 pd 0 lock 1", "update 5 state 3 coarse 0 fine 23 pd - lock 1")
            steps = plots.settling_run(folder)["steps"]
            self.assertEqual((steps[5]["fine"], steps[5]["lock"]), (23, 1))

    def test_garbled_decision(self):
        with tempfile.TemporaryDirectory() as folder:
            self.copy_with(folder, "update 5 state 3 coarse 0 fine 23 pd 0 lock 1", "update 5 state 3 coarse 0 fine 23 pd x lock 1")
            with self.assertRaisesRegex(plots.PlotError, "garbled update line"):
                plots.settling_run(folder)

    def test_missing_update(self):
        with self.assertRaisesRegex(plots.PlotError, "not 1 to 13"):
            plots.settling_run(case("loop_missing_update"))

    def test_missing_log(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(plots.PlotError, "command.log"):
                plots.settling_run(folder)


class Drawings(unittest.TestCase):

    def test_plots_name_their_run(self):
        table = plots.read_unit_table(case("unit_delays.csv"))
        tables = {(corner, temp): table for corner in plots.CORNERS for temp in plots.TEMPS}
        run = plots.settling_run(case("loop"))
        with tempfile.TemporaryDirectory() as folder:
            for name, draw, data in (("curves.png", plots.draw_unit_curves, tables),
                                     ("lock.png", plots.draw_lock_transient, run)):
                path = os.path.join(folder, name)
                draw(data, "case run", path)
                self.assertEqual(datasheet.png_text(path)["Source"], "case run")
                self.assertLess(os.path.getsize(path), PLOT_LIMIT_BYTES)


if __name__ == "__main__":
    unittest.main()
