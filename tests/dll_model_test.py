# =============================================================================
# dll_model_test.py   Fit, count and log checks of the model bench
# =============================================================================

import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import dll_model as model  # noqa: E402

PS = 1e-12


def synthetic_unit(d0=200 * PS, step=70 * PS, lsb=3 * PS, code=3):
    coarse = [d0 + k * step for k in range(12)]
    fine = {f: d0 + code * step + f * lsb for f in model.FINE_CODES}
    return coarse, fine, code


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

class FitTest(unittest.TestCase):

    def test_known_unit(self):
        fit = model.fit_unit(*synthetic_unit())
        self.assertAlmostEqual(fit["d0"] / PS, 200, places=6)
        self.assertAlmostEqual(fit["step"] / PS, 70, places=6)
        self.assertAlmostEqual(fit["lsb"] / PS, 3, places=6)
        self.assertEqual([round(w / PS, 6) for w in fit["weights"]], [3, 6, 12, 24, 48])
        self.assertAlmostEqual(fit["residual"] / PS, 0, places=6)
        self.assertAlmostEqual(model.unit_delay(fit, 3, 5) / PS, 200 + 210 + 15, places=6)

    def test_factor_of_two_in_the_fine_step(self):
        fit = model.fit_unit(*synthetic_unit(lsb=6 * PS))
        self.assertAlmostEqual(fit["lsb"] / PS, 6, places=6)
        self.assertAlmostEqual(model.unit_delay(fit, 0, 1) / PS, 206, places=6)

    def test_swapped_weights_stay_in_their_bits(self):
        coarse, fine, code = synthetic_unit()
        base = coarse[code]
        weights = {1: 3, 2: 12, 4: 6, 8: 24, 16: 48}
        for f in model.FINE_CODES:
            fine[f] = base + sum(w for bit, w in weights.items() if f & bit) * PS
        fit = model.fit_unit(coarse, fine, code)
        self.assertAlmostEqual(fit["weights"][1] / PS, 12, places=6)
        self.assertAlmostEqual(fit["weights"][2] / PS, 6, places=6)
        self.assertAlmostEqual(model.unit_delay(fit, code, 2) - model.unit_delay(fit, code, 4), 6 * PS, places=15)

    def test_loads_that_do_not_add(self):
        coarse, fine, code = synthetic_unit()
        fine[31] -= 10 * PS
        fit = model.fit_unit(coarse, fine, code)
        self.assertGreater(fit["residual"] / PS, 1)
        self.assertLess(fit["residual"] / PS, 10)
        self.assertLess(sum(fit["weights"]) / PS, 93)

    def test_short_or_garbled_table_fails(self):
        coarse, fine, code = synthetic_unit()
        with self.assertRaises(model.ModelError):
            model.fit_unit(coarse[:11], fine, code)
        missing = dict(fine)
        del missing[16]
        with self.assertRaises(model.ModelError):
            model.fit_unit(coarse, missing, code)
        with self.assertRaises(model.ModelError):
            model.fit_unit(coarse[:5] + [float("nan")] + coarse[6:], fine, code)
        with self.assertRaises(model.ModelError):
            model.fit_unit(coarse[:5] + [-1 * PS] + coarse[6:], fine, code)

    def test_carry_code_ends_short_of_the_period(self):
        fit = model.fit_unit(*synthetic_unit())
        # coarse c at fine 31 is 293 + 70 c ps; two line LSBs are 24 ps
        coarse = model.carry_code(fit, 4 * (293 + 140) * PS + 24.5 * PS, 1)
        self.assertEqual(coarse, 2)
        coarse = model.carry_code(fit, 4 * (293 + 140) * PS + 23.5 * PS, 1)
        self.assertEqual(coarse, 1)
        with self.assertRaises(model.ModelError):
            model.carry_code(fit, 800 * PS, 1)

    def test_carry_code_starts_over_the_period(self):
        fit = model.fit_unit(*synthetic_unit())
        # coarse c at fine 0 is 200 + 70 c ps, coarse 4 is 480 ps
        coarse = model.carry_code(fit, 4 * 480 * PS - 24 * PS - 0.5 * PS, -1)
        self.assertEqual(coarse, 4)
        coarse = model.carry_code(fit, 4 * 480 * PS - 24 * PS + 0.5 * PS, -1)
        self.assertEqual(coarse, 5)
        # coarse 0 has nothing below it to carry to
        self.assertEqual(model.carry_code(fit, 600 * PS, -1), 1)
        with self.assertRaises(model.ModelError):
            model.carry_code(fit, 4000 * PS, -1)

    def test_carry_run_takes_the_smaller_shift(self):
        # Coarse c at fine 31 ends at d0 + 93 + 70 c ps, the carry needs a
        # unit 6 ps short of T/4 (469 ps at 533 MHz, 625 ps at 400 MHz), and
        # lock is moved to 4.5 ps past the end of the fine range.
        # d0 = 200 ps: coarse 2 ends 36 ps short at 533, coarse 4 52 ps at 400.
        fit = model.fit_unit(*synthetic_unit())
        carry = model.carry_run(fit)
        self.assertEqual((carry["rate"], carry["coarse"], carry["fine"], carry["direction"]), (533, 2, 28, 1))
        self.assertAlmostEqual(carry["shift"] / PS, 469 - 433 - 4.5, places=6)
        # d0 = 240 ps: coarse 1 ends 66 ps short at 533, coarse 4 12 ps at 400.
        fit = model.fit_unit(*synthetic_unit(d0=240 * PS))
        carry = model.carry_run(fit)
        self.assertEqual((carry["rate"], carry["coarse"], carry["direction"]), (400, 4, 1))
        self.assertAlmostEqual(carry["shift"] / PS, 625 - 613 - 4.5, places=6)

    def test_carry_up_where_both_can_be_set_up(self):
        # d0 = 200 ps: down would need only -6.5 ps at coarse 4, 533 MHz,
        # against +31.5 ps up, and up is still taken
        fit = model.fit_unit(*synthetic_unit())
        self.assertEqual(model.carry_code(fit, model.PERIODS[533], -1), 4)
        self.assertEqual(model.carry_run(fit)["direction"], 1)

    def test_carry_only_up(self):
        # Steps of 20 ps: coarse 11 starts at 420 ps, under T/4 at both rates
        fit = model.fit_unit(*synthetic_unit(step=20 * PS))
        with self.assertRaises(model.ModelError):
            model.carry_code(fit, model.PERIODS[533], -1)
        carry = model.carry_run(fit)
        self.assertEqual((carry["rate"], carry["coarse"], carry["fine"], carry["direction"]), (533, 8, 28, 1))
        self.assertAlmostEqual(carry["shift"] / PS, 469 - 453 - 4.5, places=6)

    def test_carry_only_down(self):
        # Units of 480 + 140 c + 6 f ps, as at ss, 125 C: coarse 0 ends at
        # 666 ps, over T/4 at both rates. Down, coarse 1 starts 151 ps over
        # T/4 at 533 MHz and coarse 2 135 ps over at 400 MHz, and lock moves
        # to 9 ps under fine 0.
        fit = model.fit_unit(*synthetic_unit(d0=480 * PS, step=140 * PS, lsb=6 * PS))
        with self.assertRaises(model.ModelError):
            model.carry_code(fit, model.PERIODS[400], 1)
        carry = model.carry_run(fit)
        self.assertEqual((carry["rate"], carry["coarse"], carry["fine"], carry["direction"]), (400, 2, 3, -1))
        self.assertAlmostEqual(carry["shift"] / PS, 625 - 760 + 9, places=6)
        shifted = dict(fit, d0=fit["d0"] + carry["shift"])
        self.assertAlmostEqual(model.unit_delay(shifted, 2, 0) / PS, 625 + 9, places=6)
        # Units of 440 + 45 c + 6 f ps: coarse 0 ends at 626 ps; down, coarse
        # 1 needs -7 ps at 533 MHz and coarse 5 -31 ps at 400 MHz
        fit = model.fit_unit(*synthetic_unit(d0=440 * PS, step=45 * PS, lsb=6 * PS))
        carry = model.carry_run(fit)
        self.assertEqual((carry["rate"], carry["coarse"], carry["fine"], carry["direction"]), (533, 1, 3, -1))
        self.assertAlmostEqual(carry["shift"] / PS, 469 - 485 + 9, places=6)

    def test_carry_neither_way_fails(self):
        # Coarse 0 ends at 626 ps and coarse 11 starts at 462 ps
        fit = model.fit_unit(*synthetic_unit(d0=440 * PS, step=2 * PS, lsb=6 * PS))
        with self.assertRaises(model.ModelError) as caught:
            model.carry_run(fit)
        self.assertIn("fine 28", str(caught.exception))
        self.assertIn("fine 3", str(caught.exception))

    def test_inner_temperature(self):
        self.assertEqual(model.inner_temperature(-40), -20)
        self.assertEqual(model.inner_temperature(27), 47)
        self.assertEqual(model.inner_temperature(125), 105)


# -----------------------------------------------------------------------------
# Counts and worst cases
# -----------------------------------------------------------------------------

class CountTest(unittest.TestCase):

    def test_cycles_round_up(self):
        period = model.PERIODS[533]
        self.assertEqual(model.cycles_between(1e-9, 1e-9 + 100.2 * period, period), 101)
        self.assertEqual(model.cycles_between(1e-9, 1e-9 + 100 * period, period), 100)
        self.assertEqual(model.cycles_between(0, 2000 * model.PERIODS[400], model.PERIODS[400]), 2000)

    def test_lock_before_start_fails(self):
        with self.assertRaises(model.ModelError):
            model.cycles_between(2e-6, 1e-6, model.PERIODS[400])
        with self.assertRaises(model.ModelError):
            model.cycles_between(0, float("nan"), model.PERIODS[400])

    def test_worst_in_both_orders(self):
        self.assertEqual(model.worst({"relock_400": 500, "relock_533": 700}), ("relock_533", 700))
        self.assertEqual(model.worst({"relock_533": 700, "relock_400": 500}), ("relock_533", 700))
        self.assertEqual(model.worst({"up": 900, "down": 400}), ("up", 900))
        self.assertEqual(model.worst({"down": 400, "up": 900}), ("up", 900))

    def test_worst_needs_a_count_for_every_run(self):
        with self.assertRaises(model.ModelError):
            model.worst({})
        with self.assertRaises(model.ModelError):
            model.worst({"cold_lock_400": 0, "cold_lock_533": 900})
        with self.assertRaises(model.ModelError):
            model.worst({"cold_lock_400": None, "cold_lock_533": 900})


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

class LogTest(unittest.TestCase):

    def test_values(self):
        text = "rise_3_0            =  4.251e-10 targ=  1e-09 trig=  5.7e-10\nrun_end = 1.5e-06\n"
        values = model.parse_values(text, ["rise_3_0", "run_end"])
        self.assertAlmostEqual(values["rise_3_0"], 4.251e-10)
        self.assertAlmostEqual(values["run_end"], 1.5e-6)

    def test_missing_or_repeated_value_fails(self):
        with self.assertRaises(model.ModelError):
            model.parse_values("run_end = 1e-6\n", ["run_end", "lock_end"])
        with self.assertRaises(model.ModelError):
            model.parse_values("run_end = 1e-6\nrun_end = 2e-6\n", ["run_end"])
        with self.assertRaises(model.ModelError):
            model.parse_values("run_end = failed\n", ["run_end"])

    def test_updates(self):
        text = ("noise\nupdate 1 state 1 coarse 1 fine 0 pd 1 lock 0\n"
                "update 2 state 3 coarse 1 fine 17 pd - lock 1\n")
        updates = model.parse_updates(text)
        self.assertEqual([(u["coarse"], u["fine"], u["pd"], u["lock"]) for u in updates],
                         [(1, 0, "1", 0), (1, 17, "-", 1)])

    def test_garbled_or_missing_update_fails(self):
        with self.assertRaises(model.ModelError):
            model.parse_updates("update 1 state 1 coarse x fine 0 pd 1 lock 0\n")
        with self.assertRaises(model.ModelError):
            model.parse_updates("update 1 state 1 coarse 1 fine 0 pd 1 lock 0\n"
                                "update 3 state 1 coarse 2 fine 0 pd 1 lock 0\n")

    def test_simulator_faults(self):
        model.check_log("Note: Starting dynamic gmin stepping\n", "x.log")
        for line in ("Error: no such vector v(lock)", "doAnalyses: TRAN: Timestep too small",
                     "tran simulation(s) aborted"):
            with self.assertRaises(model.ModelError):
                model.check_log("ok\n" + line + "\n", "x.log")

    def test_header_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as out:
                out.write("* ss\n.option seed=1\n.temp -40\n.param vdd=1.71\n")
            path = model.corner_header(folder, header, -20, -40)
            with open(path) as inp:
                text = inp.read()
            self.assertIn(".temp -20\n", text)
            self.assertNotIn("-40", text)
            with self.assertRaises(model.ModelError):
                model.corner_header(folder, header, -20, 27)
            with open(header, "w") as out:
                out.write("* ss\n.param vdd=1.71\n")
            with self.assertRaises(model.ModelError):
                model.corner_header(folder, header, -20, -40)


# -----------------------------------------------------------------------------
# Lock at one period
# -----------------------------------------------------------------------------

def controller_lines(*codes):
    """Controller lines for (state, coarse, fine, lock) tuples."""
    return "".join("update %d state %d coarse %d fine %d pd 1 lock %d\n" % ((k + 1,) + code)
                   for k, code in enumerate(codes))


class LockCheckTest(unittest.TestCase):

    period = model.PERIODS[533]

    def setUp(self):
        # Units of 200 + 70 c + 3 f ps; T/4 at 533 MHz is 469 ps, so the
        # dither at coarse 3 is fine 19 and 20, lines of 1868 and 1880 ps.
        self.fit = model.fit_unit(*synthetic_unit())
        self.good = model.parse_updates(controller_lines(
            (1, 1, 0, 0), (2, 3, 16, 0), (3, 3, 20, 0), (3, 3, 19, 0), (3, 3, 20, 1)))

    def test_lock_at_one_period(self):
        outcome = model.judge_lock("cold_lock_533", self.good, self.fit, self.period, 700)
        self.assertIsNone(outcome["failure"])
        self.assertEqual(outcome["count"], 700)
        self.assertEqual(outcome["code"], (3, 20))
        self.assertAlmostEqual(outcome["line"] / PS, 1880, places=6)
        self.assertAlmostEqual(outcome["dither"] / PS, 1874, places=6)

    def test_lock_at_two_periods_fails(self):
        # coarse 10 fine 12 and 13 are 936 and 939 ps, lines of 3744 and 3756 ps
        updates = model.parse_updates(controller_lines(
            (1, 10, 0, 0), (2, 10, 13, 0), (3, 10, 12, 0), (3, 10, 13, 1)))
        outcome = model.judge_lock("cold_lock_533", updates, self.fit, self.period, 900)
        self.assertEqual(outcome["count"], model.CYCLE_BOUND)
        self.assertIn("cold_lock_533", outcome["failure"])
        self.assertIn("3756.0 ps", outcome["failure"])
        self.assertAlmostEqual(outcome["line"] / PS, 3756, places=6)
        self.assertAlmostEqual(outcome["dither"] / PS, 3750, places=6)

    def test_window_edges_on_both_sides(self):
        # Each unit moved by shift puts the dither 4 shift - 2 ps from T
        for offset, passes in ((19, True), (21, False), (-19, True), (-21, False)):
            shifted = dict(self.fit)
            shifted["d0"] += (offset + 2) / 4 * PS
            outcome = model.judge_lock("relock", self.good, shifted, self.period, 300)
            self.assertAlmostEqual((outcome["dither"] - self.period) / PS, offset, places=6)
            self.assertEqual(outcome["failure"] is None, passes, offset)
            self.assertEqual(outcome["count"], 300 if passes else model.CYCLE_BOUND)

    def test_wide_step_at_a_bit_boundary(self):
        # Bit 2 is 9 ps over bits 0 and 1, so fine 3 and 4 are 48 ps apart
        # on the line: fine 3 is 38 ps short of T and fine 4 10 ps long.
        fit = dict(self.fit)
        fit["weights"] = [3 * PS, 6 * PS, 21 * PS, 24 * PS, 48 * PS]
        fit["d0"] = self.period / 4 - 210 * PS - 21 * PS + 2.5 * PS
        updates = model.parse_updates(controller_lines((3, 3, 3, 0), (3, 3, 4, 0), (3, 3, 3, 1)))
        outcome = model.judge_lock("relock", updates, fit, self.period, 300, (3, 4))
        self.assertAlmostEqual((outcome["line"] - self.period) / PS, -38, places=6)
        self.assertAlmostEqual((outcome["dither"] - self.period) / PS, -14, places=6)
        self.assertIsNone(outcome["failure"])

    def test_the_run_fit_with_its_shift(self):
        shifted = dict(self.fit)
        shifted["d0"] += 6 * PS
        outcome = model.judge_lock("relock_533_carry", self.good, shifted, self.period, 300)
        self.assertAlmostEqual(outcome["dither"] / PS, 1898, places=6)
        self.assertIsNotNone(outcome["failure"])

    def test_held_code_before_the_first_update(self):
        updates = model.parse_updates(controller_lines((3, 3, 19, 1)))
        outcome = model.judge_lock("relock", updates, self.fit, self.period, 200, (3, 20))
        self.assertIsNone(outcome["failure"])
        self.assertAlmostEqual(outcome["dither"] / PS, 1874, places=6)
        outcome = model.judge_lock("relock", updates, self.fit, self.period, 200, (10, 13))
        self.assertIsNotNone(outcome["failure"])
        outcome = model.judge_lock("cold_lock_533", updates, self.fit, self.period, 200)
        self.assertIn("no dither", outcome["failure"])
        self.assertEqual(outcome["count"], model.CYCLE_BOUND)

    def test_failed_search_fails(self):
        ramp = [(1, coarse, 0, 0) for coarse in range(1, 12)] + [(7, 11, 0, 0)]
        updates = model.parse_updates(controller_lines(*ramp))
        outcome = model.judge_lock("cold_lock_400", updates, self.fit, model.PERIODS[400], model.CYCLE_BOUND)
        self.assertEqual(outcome["count"], model.CYCLE_BOUND)
        self.assertIn("state 7", outcome["failure"])
        self.assertIsNone(outcome["line"])

    def test_no_lock_fails(self):
        updates = model.parse_updates(controller_lines((3, 3, 20, 0), (3, 3, 19, 0)))
        outcome = model.judge_lock("relock", updates, self.fit, self.period, model.CYCLE_BOUND)
        self.assertEqual(outcome["count"], model.CYCLE_BOUND)
        self.assertIn("no lock", outcome["failure"])

    def test_garbled_input_fails(self):
        for cycles in (None, 0, 5000, 700.0):
            with self.assertRaises(model.ModelError):
                model.judge_lock("relock", self.good, self.fit, self.period, cycles)
        garbled = self.good[:-1] + [dict(self.good[-1], coarse=12)]
        with self.assertRaises(model.ModelError):
            model.judge_lock("relock", garbled, self.fit, self.period, 700)
        broken = dict(self.fit)
        broken["d0"] = float("nan")
        with self.assertRaises(model.ModelError):
            model.judge_lock("relock", self.good, broken, self.period, 700)
        with self.assertRaises(model.ModelError):
            model.parse_updates("update 1 state 3 coarse 3 fine 20 pd 1 lock yes\n")

    def test_worst_count_with_a_failed_run_in_both_orders(self):
        good = model.judge_lock("cold_lock_400", self.good, self.fit, self.period, 700)
        harmonic = model.judge_lock("cold_lock_533", model.parse_updates(controller_lines(
            (3, 10, 12, 0), (3, 10, 13, 1))), self.fit, self.period, 600)
        for pair in ((good, harmonic), (harmonic, good)):
            counts = {outcome["name"]: outcome["count"] for outcome in pair}
            self.assertEqual(model.worst(counts), ("cold_lock_533", model.CYCLE_BOUND))


UP = {"rate": 533, "coarse": 3, "fine": 28, "direction": 1, "shift": 1 * PS}
DOWN = {"rate": 533, "coarse": 4, "fine": 3, "direction": -1, "shift": -1 * PS}


def captured(call, *arguments):
    """call's result with what it printed on stdout and on stderr."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        result = call(*arguments)
    return result, out.getvalue(), err.getvalue()


class ReportTest(unittest.TestCase):

    fit = model.fit_unit(*synthetic_unit())
    period = model.PERIODS[533]

    def judged(self, name, codes, cycles, held=None, period=None):
        run = {"updates": model.parse_updates(controller_lines(*codes)), "lost": 0, "cycles": cycles}
        return model.judge_lock(name, run["updates"], self.fit, period or self.period, cycles, held), run

    def outcomes(self, relock_fine, carry_codes=((3, 3, 31, 0), (3, 4, 14, 0), (3, 3, 19, 0), (3, 3, 20, 1)),
                 carry_held=(3, 28)):
        return [self.judged("cold_lock_533", ((1, 3, 0, 0), (3, 3, 19, 0), (3, 3, 20, 1)), 800),
                self.judged("relock_533_corner_to_inner", ((3, 3, relock_fine, 1),), 300, (3, relock_fine + 1)),
                self.judged("relock_533_carry", carry_codes, 500, carry_held)]

    def report(self, outcomes, carry):
        failures, text, errors = captured(model.report_runs, outcomes, carry)
        values = model.parse_values(text, ["cold_lock_cycles", "relock_cycles"])
        return failures, text, values, errors

    def test_good_runs(self):
        failures, text, values, errors = self.report(self.outcomes(19), UP)
        self.assertEqual(failures, [])
        self.assertEqual(errors, "")
        self.assertEqual(values, {"cold_lock_cycles": 800, "relock_cycles": 500})
        self.assertIn("relock_533_corner_to_inner_line_ps = 1868.00\n", text)
        self.assertIn("relock_533_corner_to_inner_dither_line_ps = 1874.00\n", text)
        self.assertIn("carry_direction = +1\n", text)
        self.assertIn("carry_from_fine = 28\n", text)
        self.assertIn("carry_seen = 1\n", text)

    def test_carry_down(self):
        codes = ((3, 4, 2, 0), (3, 4, 1, 0), (3, 4, 0, 0), (3, 3, 17, 0), (3, 3, 19, 0), (3, 3, 20, 1))
        failures, text, values, _ = self.report(self.outcomes(19, codes, (4, 3)), DOWN)
        self.assertEqual(failures, [])
        self.assertEqual(values["relock_cycles"], 500)
        self.assertIn("carry_direction = -1\n", text)
        self.assertIn("carry_from_coarse = 4\n", text)
        self.assertIn("carry_from_fine = 3\n", text)
        self.assertIn("carry_unit_shift_ps = -1.00\n", text)
        self.assertIn("carry_seen = 1\n", text)

    def test_carry_the_wrong_way_fails(self):
        # the up case's run, reported as the down case from coarse 3
        failures, text, values, errors = self.report(self.outcomes(19), dict(DOWN, coarse=3))
        self.assertEqual(failures, ["relock_533_carry: the coarse code moved up from 3, not down"])
        self.assertIn(failures[0], errors)
        self.assertIn("relock_533_carry = 4096\n", text)
        self.assertIn("carry_seen = 0\n", text)
        self.assertEqual(values["relock_cycles"], model.CYCLE_BOUND)
        codes = ((3, 4, 2, 0), (3, 4, 1, 0), (3, 4, 0, 0), (3, 3, 17, 0), (3, 3, 19, 0), (3, 3, 20, 1))
        failures, _, values, _ = self.report(self.outcomes(19, codes, (4, 3)), dict(UP, coarse=4))
        self.assertEqual(failures, ["relock_533_carry: the coarse code moved down from 4, not up"])
        self.assertEqual(values["relock_cycles"], model.CYCLE_BOUND)

    def test_carry_run_without_a_carry_fails(self):
        outcomes = self.outcomes(19, ((3, 3, 19, 0), (3, 3, 20, 1)), (3, 20))
        failures, text, values, _ = self.report(outcomes, UP)
        self.assertIn("carry_seen = 0\n", text)
        self.assertIn("relock_533_carry = 4096\n", text)
        self.assertEqual(values["relock_cycles"], model.CYCLE_BOUND)
        self.assertEqual(failures, ["relock_533_carry: lock with no carry"])

    def test_harmonic_relock_prints_everything(self):
        failures, text, values, errors = self.report(self.outcomes(2), UP)
        self.assertEqual(values["relock_cycles"], model.CYCLE_BOUND)
        self.assertEqual(values["cold_lock_cycles"], 800)
        self.assertIn("relock_533_corner_to_inner = 4096\n", text)
        self.assertIn("relock_533_corner_to_inner_line_ps = 1664.00\n", text)
        self.assertIn("cold_lock_533_line_ps = 1880.00\n", text)
        self.assertIn("relock_533_carry = 500\n", text)
        self.assertEqual(len(failures), 1)
        self.assertIn("relock_533_corner_to_inner", failures[0])
        self.assertIn("1664.0 ps", failures[0])
        self.assertIn("dll_model: " + failures[0] + "\n", errors)

    def test_failed_cold_locks_print_the_cycle_bound(self):
        # 400 MHz: the ramp reaches coarse 11 and fails; 533 MHz: lock at 2T
        # (coarse 10, fine 12 and 13 are lines of 3744 and 3756 ps)
        ramp = [(1, coarse, 0, 0) for coarse in range(1, 12)] + [(7, 11, 0, 0)]
        outcomes = [self.judged("cold_lock_400", ramp, model.CYCLE_BOUND, period=model.PERIODS[400]),
                    self.judged("cold_lock_533", ((1, 10, 0, 0), (2, 10, 13, 0), (3, 10, 12, 0), (3, 10, 13, 1)),
                                900)]
        for outcome, _ in list(outcomes):
            for relock in ("corner_to_inner", "inner_to_corner"):
                name = outcome["name"].replace("cold_lock", "relock") + "_" + relock
                outcomes.append((model.failed_run(name, "%s: not run, because %s failed" % (name, outcome["name"])),
                                 None))
        outcomes.append(self.judged("relock_533_carry", ((3, 3, 31, 0), (3, 4, 14, 0), (3, 3, 19, 0),
                                                         (3, 3, 20, 1)), 500, (3, 28)))
        failures, text, values, errors = self.report(outcomes, UP)
        self.assertEqual(values, {"cold_lock_cycles": model.CYCLE_BOUND, "relock_cycles": model.CYCLE_BOUND})
        self.assertIn("cold_lock_400 = 4096\n", text)
        self.assertNotIn("cold_lock_400_line_ps", text)
        self.assertIn("cold_lock_533 = 4096\n", text)
        self.assertIn("cold_lock_533_line_ps = 3756.00\n", text)
        self.assertIn("relock_400_corner_to_inner = 4096\n", text)
        self.assertIn("relock_533_carry = 500\n", text)
        self.assertEqual(len(failures), 6)
        self.assertIn("cold_lock_400: the search failed (state 7)", errors)
        self.assertIn("cold_lock_533: lock at coarse 10 fine 13", errors)

    def test_carry_case_not_set_up(self):
        outcomes = self.outcomes(19)[:2]
        outcomes.append((model.failed_run("relock_carry", "relock_carry: the carry case cannot be set up"), None))
        failures, text, values, _ = self.report(outcomes, None)
        self.assertEqual(values["relock_cycles"], model.CYCLE_BOUND)
        self.assertIn("relock_carry = 4096\n", text)
        self.assertIn("cold_lock_533 = 800\n", text)
        self.assertNotIn("carry_direction", text)
        self.assertEqual(failures, ["relock_carry: the carry case cannot be set up"])

    def test_shortest_line(self):
        # four units of 480 ps against 1876 and 2500 ps
        fit = model.fit_unit(*synthetic_unit(d0=480 * PS))
        _, text, _ = captured(model.print_shortest, fit)
        self.assertEqual(text, "shortest_line_ps = 1920.00\nshortest_line_less_t_ps_400 = -580.00\n"
                               "shortest_line_less_t_ps_533 = 44.00\n")


# -----------------------------------------------------------------------------
# Whole bench on canned runs
# -----------------------------------------------------------------------------

class BenchTest(unittest.TestCase):

    blocks = {"ckrx": 80 * PS, "ckrx_fall": 82 * PS, "obuf": 60 * PS, "obuf_fall": 61 * PS,
              "midpoint": 1 * PS, "midpoint_one": 0.5 * PS, "midpoint_zero": 1.5 * PS}

    # Units of 200 + 70 c + 3 f ps: lock at coarse 3, fine 19 and 20 at
    # 533 MHz and coarse 5, fine 24 and 25 at 400 MHz; the carry goes up
    # from coarse 2, fine 28 at 533 MHz with the units 31.5 ps longer, so
    # lock lies at coarse 3, fine 9 and 10.
    good_runs = {
        "cold_533": (((1, 1, 0, 0), (2, 3, 16, 0), (3, 3, 20, 0), (3, 3, 19, 0), (3, 3, 20, 1)), 700),
        "relock_533_corner_to_inner": (((3, 3, 19, 0), (3, 3, 20, 1)), 300),
        "relock_533_inner_to_corner": (((3, 3, 19, 0), (3, 3, 20, 1)), 340),
        "cold_400": (((1, 1, 0, 0), (1, 5, 0, 0), (2, 5, 24, 0), (3, 5, 25, 0), (3, 5, 24, 0),
                           (3, 5, 25, 1)), 800),
        "relock_400_corner_to_inner": (((3, 5, 24, 0), (3, 5, 25, 1)), 320),
        "relock_400_inner_to_corner": (((3, 5, 24, 0), (3, 5, 25, 1)), 330),
        "relock_533_carry": (((3, 2, 29, 0), (3, 2, 30, 0), (3, 2, 31, 0), (3, 3, 14, 0), (3, 3, 13, 0),
                              (3, 3, 12, 0), (3, 3, 11, 0), (3, 3, 10, 0), (3, 3, 9, 0), (3, 3, 10, 1)), 787),
    }

    def bench(self, fit, runs):
        fit = dict(fit, falling=[fit["d0"]] * 12)

        def run_loop(runner, name, blocks, fit, rate, vdd, kind, held=None, **_):
            codes, cycles = runs[name]
            return {"updates": model.parse_updates(controller_lines(*codes)), "lost": 0, "cycles": cycles}

        with tempfile.TemporaryDirectory() as folder:
            env = {"folder": folder, "temp": 125.0, "vdd": 1.71}
            with mock.patch.object(model, "environment", return_value=env), \
                    mock.patch.object(model, "check_presets"), \
                    mock.patch.object(model, "measure", return_value=({125.0: fit, 105.0: fit}, self.blocks)), \
                    mock.patch.object(model, "run_loop", side_effect=run_loop):
                status, text, errors = captured(model.main, [])
        return status, text, errors

    def test_good_runs_exit_0(self):
        status, text, errors = self.bench(model.fit_unit(*synthetic_unit()), self.good_runs)
        self.assertEqual(status, 0, errors)
        values = model.parse_values(text, ["cold_lock_cycles", "relock_cycles", "carry_direction", "carry_seen",
                                           "carry_from_coarse", "carry_rate_mhz", "shortest_line_ps"])
        self.assertEqual(values, {"cold_lock_cycles": 800, "relock_cycles": 787, "carry_direction": 1,
                                  "carry_seen": 1, "carry_from_coarse": 2, "carry_rate_mhz": 533,
                                  "shortest_line_ps": 800})
        self.assertIn("relock_533_carry_dither_line_ps = 1880.00\n", text)
        self.assertEqual(errors, "")

    def test_no_lock_anywhere_exits_0(self):
        # As at ss, 125 C: units of 480 + 140 c + 6 f ps, longer than T/4 at
        # 533 MHz even at coarse 0, fine 0. The carry goes down from coarse
        # 2, fine 3 at 400 MHz.
        ramp = [(1, coarse, 0, 0) for coarse in range(1, 12)] + [(7, 11, 0, 0)]
        runs = {"cold_400": (ramp, model.CYCLE_BOUND), "cold_533": (ramp, model.CYCLE_BOUND),
                "relock_400_carry": (((3, 2, 2, 0), (3, 2, 1, 0), (3, 2, 0, 0), (3, 1, 28, 0)), model.CYCLE_BOUND)}
        status, text, errors = self.bench(model.fit_unit(*synthetic_unit(d0=480 * PS, step=140 * PS, lsb=6 * PS)),
                                          runs)
        self.assertEqual(status, 0, errors)
        values = model.parse_values(text, ["cold_lock_400", "cold_lock_533", "cold_lock_cycles", "relock_cycles",
                                           "carry_direction", "carry_seen", "shortest_line_less_t_ps_533"])
        self.assertEqual(values, {"cold_lock_400": 4096, "cold_lock_533": 4096, "cold_lock_cycles": 4096,
                                  "relock_cycles": 4096, "carry_direction": -1, "carry_seen": 1,
                                  "shortest_line_less_t_ps_533": 44})
        self.assertIn("cold_lock_533: the search failed (state 7)", errors)
        self.assertIn("relock_400_carry: no lock within 4096 cycles", errors)

    def test_no_carry_case_exits_1(self):
        ramp = [(1, coarse, 0, 0) for coarse in range(1, 12)] + [(7, 11, 0, 0)]
        runs = {"cold_400": (ramp, model.CYCLE_BOUND), "cold_533": (ramp, model.CYCLE_BOUND)}
        status, text, errors = self.bench(model.fit_unit(*synthetic_unit(d0=440 * PS, step=2 * PS, lsb=6 * PS)),
                                          runs)
        self.assertEqual(status, 1)
        self.assertIn("relock_carry = 4096\n", text)
        self.assertIn("cold_lock_cycles = 4096\n", text)
        self.assertIn("the carry case cannot be set up", errors.splitlines()[-1])

    def test_missing_count_or_garbled_log_exits_1(self):
        runs = dict(self.good_runs, cold_533=(self.good_runs["cold_533"][0], None))
        status, _, errors = self.bench(model.fit_unit(*synthetic_unit()), runs)
        self.assertEqual(status, 1)
        self.assertIn("cold_lock_533: lock with no count", errors)
        runs = dict(self.good_runs, relock_533_carry=(((3, 12, 0, 1),), 500))
        status, _, errors = self.bench(model.fit_unit(*synthetic_unit()), runs)
        self.assertEqual(status, 1)
        self.assertIn("outside coarse 0 to 11", errors)


# -----------------------------------------------------------------------------
# Step lines for the loop bench
# -----------------------------------------------------------------------------

class StepLinesTest(unittest.TestCase):

    def updates(self):
        return model.parse_updates(controller_lines((3, 2, 9, 0), (3, 2, 8, 0), (3, 2, 9, 1)))

    def test_lines(self):
        lines = model.step_lines((2, 10), self.updates(), [50 * PS, 38 * PS, 26 * PS, 38 * PS])
        self.assertEqual(lines, ["step update 0 coarse 2 fine 10 error_ps 50.00",
                                 "step update 1 coarse 2 fine 9 error_ps 38.00",
                                 "step update 2 coarse 2 fine 8 error_ps 26.00",
                                 "step update 3 coarse 2 fine 9 error_ps 38.00",
                                 "step lock_update 3"])

    def test_out_of_order_fails(self):
        updates = self.updates()
        updates[1], updates[2] = updates[2], updates[1]
        with self.assertRaises(model.ModelError):
            model.step_lines((2, 10), updates, [50 * PS, 38 * PS, 26 * PS, 38 * PS])

    def test_garbled_input_fails(self):
        errors = [50 * PS, 38 * PS, 26 * PS, 38 * PS]
        with self.assertRaises(model.ModelError):
            model.step_lines((2, 10), self.updates(), errors[:3])
        with self.assertRaises(model.ModelError):
            model.step_lines((2, 10), self.updates(), errors[:2] + [float("nan"), errors[3]])
        with self.assertRaises(model.ModelError):
            model.step_lines((2, "10"), self.updates(), errors)
        with self.assertRaises(model.ModelError):
            model.step_lines((2, 32), self.updates(), errors)
        with self.assertRaises(model.ModelError):
            model.step_lines((2, 10), self.updates()[:2], errors[:3])


# -----------------------------------------------------------------------------
# Detector midpoint
# -----------------------------------------------------------------------------

class MidpointTest(unittest.TestCase):

    def test_known_midpoint_in_both_orders(self):
        samples = [(-10 * PS, 1), (-2 * PS, 1), (1 * PS, 0), (20 * PS, 0)]
        for ordered in (samples, samples[::-1]):
            middle, width = model.midpoint(ordered)
            self.assertAlmostEqual(middle / PS, -0.5, places=6)
            self.assertAlmostEqual(width / PS, 3, places=6)

    def test_swap_within_the_resolution_gives_the_band_middle(self):
        samples = [(-2 * PS, 1), (-0.3 * PS, 0), (0.0, 1), (2 * PS, 0)]
        for ordered in (samples, samples[::-1]):
            middle, width = model.midpoint(ordered)
            self.assertAlmostEqual(middle / PS, -0.15, places=6)
            self.assertAlmostEqual(width / PS, -0.3, places=6)

    def test_swapped_sign_or_one_decision_fails(self):
        with self.assertRaises(model.ModelError):
            model.midpoint([(-10 * PS, 0), (10 * PS, 1)])
        with self.assertRaises(model.ModelError):
            model.midpoint([(-1 * PS, 0), (0.0, 1), (2 * PS, 0)])
        with self.assertRaises(model.ModelError):
            model.midpoint([(-10 * PS, 1), (10 * PS, 1)])
        with self.assertRaises(model.ModelError):
            model.midpoint([(-10 * PS, 1), (10 * PS, 2)])

    def test_decision_levels(self):
        self.assertEqual(model.decision(1.7, 1.8), 1)
        self.assertEqual(model.decision(0.1, 1.8), 0)
        self.assertEqual(model.decision(0.9, 1.8), "u")
        self.assertEqual(model.decision(0.37, 1.8), "u")

    def test_unresolved_sample_marks_the_midpoint(self):
        samples = [(-10 * PS, 1), (2.5 * PS, "u"), (4 * PS, 0), (20 * PS, 0)]
        for ordered in (samples, samples[::-1]):
            middle, width = model.midpoint(ordered)
            self.assertAlmostEqual(middle / PS, 2.5, places=6)
            self.assertAlmostEqual(width / PS, 14, places=6)

    def test_unresolved_sample_outside_the_band_fails(self):
        with self.assertRaises(model.ModelError):
            model.midpoint([(-10 * PS, 1), (4 * PS, 0), (6 * PS, "u")])
        with self.assertRaises(model.ModelError):
            model.midpoint([(-10 * PS, "u"), (-2 * PS, 1), (4 * PS, 0)])
        with self.assertRaises(model.ModelError):
            model.midpoint([(-10 * PS, "u"), (-2 * PS, 0)])


# -----------------------------------------------------------------------------
# Phase error after each update
# -----------------------------------------------------------------------------

class StepTest(unittest.TestCase):

    period = model.PERIODS[533]

    def square(self, start, delay_of, cycles):
        """Input and line pulses of half a period with 20 ps ramps, sampled
        every 5 ps."""
        times = np.arange(0, start + (cycles + 2) * self.period, 5 * PS)
        ramp = lambda x: np.clip(x / (20 * PS), 0, 1)
        inputs = np.zeros_like(times)
        outputs = np.zeros_like(times)
        for k in range(cycles):
            edge = start + k * self.period
            for values, at in ((inputs, edge), (outputs, edge + delay_of(edge))):
                values += ramp(times - at) - ramp(times - at - self.period / 2)
        return times, inputs, outputs

    def test_line_error_sign(self):
        # a line longer than T gives a positive error
        long_line = lambda edge: self.period + 30 * PS
        times, inputs, outputs = self.square(1e-9, long_line, 6)
        errors = model.line_errors(model.crossings(times, inputs, 0.5), model.crossings(times, outputs, 0.5), self.period)
        self.assertGreaterEqual(len(errors), 4)
        for _, error in errors:
            self.assertAlmostEqual(error / PS, 30, delta=0.5)
        short_line = lambda edge: self.period - 30 * PS
        times, inputs, outputs = self.square(1e-9, short_line, 6)
        errors = model.line_errors(model.crossings(times, inputs, 0.5), model.crossings(times, outputs, 0.5), self.period)
        for _, error in errors:
            self.assertAlmostEqual(error / PS, -30, delta=0.5)

    def test_crossings_need_equal_lengths(self):
        with self.assertRaises(model.ModelError):
            model.crossings([0, 1, 2], [0, 1], 0.5)

    def test_errors_after_updates(self):
        # Held code, then a step down at 9.5 T, a tie, a step up at 29.5 T.
        # The first three edges after each apply still pass the old code, so
        # a rule that takes the first edges reads 47 and 38.75 ps where the
        # settled edges read 38 and 41 ps.
        period = self.period
        errors = [(k * period, (50 if k < 13 else 38 if k < 33 else 41) * PS) for k in range(40)]
        updates = [{"coarse": 2, "fine": 9}, {"coarse": 2, "fine": 9}, {"coarse": 2, "fine": 10}]
        values = model.errors_after_updates(updates, (2, 10), [9.5 * period, 29.5 * period], errors, 40 * period)
        self.assertEqual([round(v / PS, 6) for v in values], [50, 38, 38, 41])

    def test_short_windows_take_every_edge(self):
        period = self.period
        errors = [(k * period, (30 + 3 * k) * PS) for k in range(5)]
        values = model.errors_after_updates([{"coarse": 2, "fine": 9}], (2, 10), [2.5 * period], errors,
                                            5 * period)
        self.assertEqual([round(v / PS, 6) for v in values], [33, 40.5])

    def test_window_with_no_edge_fails(self):
        errors = [(k * self.period, 0.0) for k in range(10)]
        with self.assertRaises(model.ModelError):
            model.errors_after_updates([{"coarse": 2, "fine": 9}], (2, 10), [12 * self.period], errors,
                                       14 * self.period)

    def test_garbled_edges_fail(self):
        with self.assertRaises(model.ModelError):
            model.line_errors([0.0, float("nan")], [1.9e-9, 3.8e-9], self.period)
        with self.assertRaises(model.ModelError):
            model.line_errors([0.0], [1.9e-9], 0.0)

    def test_more_changes_than_apply_pulses_fails(self):
        errors = [(k * self.period, 0.0) for k in range(10)]
        updates = [{"coarse": 2, "fine": 9}, {"coarse": 2, "fine": 8}]
        with self.assertRaises(model.ModelError):
            model.errors_after_updates(updates, (2, 10), [3 * self.period], errors, 10 * self.period)


class ProcessCpuTest(unittest.TestCase):

    def test_counts_a_waited_child(self):
        before = model.process_cpu()
        subprocess.run([sys.executable, "-c", "total = sum(range(4000000))"], check=True)
        self.assertGreater(model.process_cpu() - before, 0.02)


if __name__ == "__main__":
    unittest.main()
