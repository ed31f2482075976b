# =============================================================================
# budget_test.py   Noise, kick and sum arithmetic of the budget bench
# =============================================================================

import math
import os
import subprocess
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import budget  # noqa: E402

PS = 1e-12
FC = 1e-15
BOLTZMANN = 1.380649e-23


def case(name):
    return os.path.join(CASES, name)


# -----------------------------------------------------------------------------
# Noise integration
# -----------------------------------------------------------------------------

class IntegrationTest(unittest.TestCase):

    def test_flat_density(self):
        spectra = budget.read_spectra(case("budget_spectra.txt"), 2, 3)
        frequencies, output, current = spectra[0]
        self.assertAlmostEqual(budget.integrated_rms(frequencies, output) / (2e-8 * math.sqrt(1e10 - 1e8)), 1,
                               places=9)
        half = budget.integrated_rms(*spectra[1][:2])
        self.assertAlmostEqual(half / budget.integrated_rms(frequencies, output), 0.5, places=9)
        self.assertAlmostEqual(current[1], 4e-12, places=20)

    def test_flicker_density(self):
        frequencies = np.logspace(6, 9, 7)
        density = np.sqrt(2e-10 / frequencies)
        self.assertAlmostEqual(budget.integrated_rms(frequencies, density) / math.sqrt(2e-10 * math.log(1e3)), 1,
                               places=9)

    def test_rc_node_gives_kt_over_c(self):
        resistance, capacitance, temperature = 1e3, 1e-12, 300.0
        frequencies = np.logspace(3, 14, 221)
        density = np.sqrt(4 * BOLTZMANN * temperature * resistance
                          / (1 + (2 * math.pi * frequencies * resistance * capacitance) ** 2))
        expected = math.sqrt(BOLTZMANN * temperature / capacitance)
        self.assertAlmostEqual(budget.integrated_rms(frequencies, density) / expected, 1, delta=0.01)

    def test_band_density_takes_the_band_alone(self):
        frequencies = [1e8, 1e9, 2e9, 1e11]
        density = [10e-12, 3e-12, 4e-12, 10e-12]
        self.assertAlmostEqual(budget.band_density(frequencies, density, (0.5e9, 5e9)) / 1e-12,
                               math.sqrt(12.5), places=9)
        with self.assertRaises(budget.BudgetError):
            budget.band_density(frequencies, density, (3e9, 5e9))

    def test_capacitance_from_impedance(self):
        frequencies = np.logspace(7, 11, 21)
        current = np.full(frequencies.size, 5e-12)
        output = current / (2 * math.pi * frequencies * 40e-15)
        self.assertAlmostEqual(budget.capacitance((frequencies, output, current)) / 40e-15, 1, places=9)

    def test_bad_spectra_fail(self):
        with self.assertRaises(budget.BudgetError):
            budget.integrated_rms([1e9], [1e-9])
        with self.assertRaises(budget.BudgetError):
            budget.integrated_rms([1e9, 1e8], [1e-9, 1e-9])
        with self.assertRaises(budget.BudgetError):
            budget.integrated_rms([1e8, 1e9], [1e-9, float("nan")])


# -----------------------------------------------------------------------------
# Edges of a ramp
# -----------------------------------------------------------------------------

class RampTest(unittest.TestCase):

    def setUp(self):
        self.times, (self.up, self.down) = budget.read_table(case("budget_ramp.txt"), 2)

    def test_crossing_and_slew(self):
        rising = budget.crossings(self.times, self.up, 0.9, True)
        self.assertEqual(len(rising), 1)
        self.assertAlmostEqual(rising[0] / PS, 50, places=6)
        self.assertAlmostEqual(budget.slew_at(self.times, self.up, rising[0]) / 1.8e10, 1, places=9)
        self.assertAlmostEqual(budget.crossings(self.times, self.up, 0.45, True)[0] / PS, 25, places=6)

    def test_falling_edge_keeps_its_sign(self):
        self.assertEqual(len(budget.crossings(self.times, self.down, 0.9, True)), 0)
        falling = budget.crossings(self.times, self.down, 0.45, False)
        self.assertAlmostEqual(falling[0] / PS, 75, places=6)
        self.assertAlmostEqual(budget.slew_at(self.times, self.down, falling[0]) / -1.8e10, 1, places=9)

    def test_transition_time(self):
        for values, rising in ((self.up, True), (self.down, False)):
            crossing = budget.crossings(self.times, values, 0.9, rising)[0]
            self.assertAlmostEqual(budget.transition_time(self.times, values, crossing, 0.18, 1.62, rising) / PS,
                                   80, places=6)
        with self.assertRaises(budget.BudgetError):
            budget.transition_time(self.times, self.up, 50 * PS, 0.18, 1.62, False)

    def test_nearest_crossing_must_be_near(self):
        self.assertAlmostEqual(budget.nearest_crossing(self.times, self.up, 0.9, True, 60 * PS, 20 * PS) / PS, 50,
                               places=6)
        with self.assertRaises(budget.BudgetError):
            budget.nearest_crossing(self.times, self.up, 0.9, True, 90 * PS, 20 * PS)
        with self.assertRaises(budget.BudgetError):
            budget.nearest_crossing(self.times, self.up, 0.9, False, 50 * PS, 20 * PS)

    def test_tables_that_fail(self):
        with self.assertRaises(budget.BudgetError):
            budget.read_table(case("budget_ramp_scales.txt"), 2)
        with self.assertRaises(budget.BudgetError):
            budget.read_table(case("budget_ramp.txt"), 3)
        with self.assertRaises(budget.BudgetError):
            budget.read_table(case("budget_no_such_table.txt"), 2)


# -----------------------------------------------------------------------------
# Kicks
# -----------------------------------------------------------------------------

def edge_wave(events, level=0.9, ramp=20 * PS):
    """Rail-to-rail ramps crossing level at the given (time, rising) events."""
    events = sorted(events)
    times = [0.0]
    values = [0.0 if events[0][1] else 1.8]
    for time, rising in events:
        start, end = (0.0, 1.8) if rising else (1.8, 0.0)
        begin = time - ramp * (level - start) / (end - start)
        times += [begin, begin + ramp]
        values += [start, end]
    times.append(times[-1] + 1e-9)
    values.append(values[-1])
    return np.array(times), np.array(values)


class KickTest(unittest.TestCase):

    def test_known_response_gives_known_sensitivity(self):
        references = [2, 13, 24]
        drift = {2: 1000.0 * PS, 13: 1000.11 * PS, 24: 1000.33 * PS}
        sensitivity = {cycle: (600 + 40 * cycle) * (1 if cycle % 3 else -1) for cycle in range(3, 24) if cycle != 13}
        charges = {cycle: 0.5 * FC for cycle in sensitivity}
        delays = dict(drift)
        for cycle, value in sensitivity.items():
            base = np.interp(cycle, references, [drift[k] for k in references])
            delays[cycle] = base + value * charges[cycle]
        found = budget.kick_sensitivity(delays, references, charges)
        for cycle, value in sensitivity.items():
            self.assertAlmostEqual(found[cycle] / value, 1, places=6)
        doubled = budget.kick_sensitivity(delays, references, {cycle: 1.0 * FC for cycle in sensitivity})
        self.assertAlmostEqual(doubled[5] / sensitivity[5], 0.5, places=6)

    def test_kicks_that_fail(self):
        delays = {2: 1.0, 3: 1.1, 4: 1.0}
        with self.assertRaises(budget.BudgetError):
            budget.kick_sensitivity(delays, [2], {3: FC})
        with self.assertRaises(budget.BudgetError):
            budget.kick_sensitivity(delays, [2, 4], {5: FC})
        with self.assertRaises(budget.BudgetError):
            budget.kick_sensitivity({2: 1.0, 4: 1.0}, [2, 4], {3: FC})
        with self.assertRaises(budget.BudgetError):
            budget.kick_sensitivity(delays, [2, 4], {3: 0.0})

    def test_reference_floor(self):
        self.assertAlmostEqual(budget.reference_floor({0: 1.0, 10: 1.3, 20: 1.4}, [20, 0, 10]), 0.1, places=12)
        self.assertEqual(budget.reference_floor({0: 1.0, 10: 1.1, 20: 1.2}, [0, 10, 20]), 0.0)

    def test_plan_holds_references_between_kicks(self):
        kicked, references, cycles = budget.kick_plan(["a", "b"])
        self.assertEqual(len(kicked), 2 * budget.KICKS)
        step = budget.KICKS_PER_REFERENCE + 1
        self.assertEqual(references, [budget.WARM_CYCLES + k * step for k in range(2 * budget.KICKS // 10 + 1)])
        self.assertEqual(cycles, references[-1] + 1)
        self.assertEqual(kicked[budget.WARM_CYCLES + 1], ("a", 0))
        self.assertEqual(kicked[references[-1] - 1], ("b", budget.KICKS - 1))
        self.assertFalse(set(kicked) & set(references))

    def test_noise_instants_span_the_window(self):
        chosen = budget.noise_kicks()
        self.assertEqual(chosen[0], 0)
        self.assertEqual(chosen[-1], budget.KICKS - 1)
        self.assertEqual(chosen, sorted(set(chosen)))
        self.assertLessEqual(max(b - a for a, b in zip(chosen, chosen[1:])), budget.NOISE_EVERY)

    def test_figures_from_a_dqs90_wave(self):
        plan = budget.kick_plan(["a", "b"])
        kicked, references, cycles = plan
        rise, fall = 1100 * PS, 1080 * PS
        charges = {("a", True): [0.4 * FC] * budget.KICKS, ("a", False): [0.8 * FC] * budget.KICKS,
                   ("b", True): [0.2 * FC] * budget.KICKS, ("b", False): [0.2 * FC] * budget.KICKS}
        expected = {}
        events = []
        for cycle in range(budget.WARM_CYCLES, cycles):
            shifts = {True: 0.0, False: 0.0}
            if cycle in kicked:
                stage, kick = kicked[cycle]
                for rising, sign in ((True, 1), (False, -1)):
                    value = sign * (900 + 25 * kick) * (2 if stage == "b" else 1)
                    expected[(stage, rising, kick)] = value
                    shifts[rising] = value * charges[(stage, rising)][kick]
            events.append((budget.source_edge(cycle, True) + rise + shifts[True], True))
            events.append((budget.source_edge(cycle, False) + fall + shifts[False], False))
        times, wave = edge_wave(events)
        found, floor = budget.kick_figures(times, wave, plan, charges, 0.9)
        self.assertLess(floor, 1e-18)
        for (stage, rising, kick), value in expected.items():
            self.assertAlmostEqual(found[(stage, rising)][kick] / value, 1, places=6)
        self.assertLess(found[("a", False)][0], 0)
        self.assertGreater(found[("a", True)][0], 0)

    def test_a_glitch_after_the_edge_is_not_the_edge(self):
        plan = budget.kick_plan(["a"])
        kicked, _, cycles = plan
        events = []
        for cycle in range(budget.WARM_CYCLES, cycles):
            for rising in (True, False):
                edge = budget.source_edge(cycle, rising) + 1000 * PS
                events.append((edge, rising))
                if cycle in kicked and kicked[cycle][1] == 3 and not rising:
                    events += [(edge + 30 * PS, True), (edge + 60 * PS, False)]
        times, wave = edge_wave(events)
        charges = {("a", True): [FC] * budget.KICKS, ("a", False): [FC] * budget.KICKS}
        found, _ = budget.kick_figures(times, wave, plan, charges, 0.9)
        self.assertLess(max(abs(value) for value in found[("a", False)]), 1e-3)
        self.assertLess(max(abs(value) for value in found[("a", True)]), 1e-3)

    def test_a_kick_between_time_points_is_found(self):
        times = np.array([0, 700, 700.1, 700.5, 710, 1950, 1950.2, 1960]) * PS
        self.assertEqual(budget.missed_kicks(times, [700 * PS, 1950 * PS]), [])
        self.assertEqual(budget.missed_kicks(times, [700 * PS, 1955 * PS]), [1955 * PS])
        self.assertEqual(budget.missed_kicks(times, [2000 * PS]), [2000 * PS])

    def test_kick_starts_follow_the_plan(self):
        plan = budget.kick_plan(["a"])
        offsets = {("a", True): [900 * PS + k * PS for k in range(budget.KICKS)],
                   ("a", False): [850 * PS - k * PS for k in range(budget.KICKS)]}
        starts = budget.kick_starts(plan, offsets)
        self.assertEqual(len(starts), 2 * budget.KICKS)
        first = budget.WARM_CYCLES + 1
        self.assertAlmostEqual(starts[0] / PS, budget.source_edge(first, True) / PS + 900, places=6)
        self.assertAlmostEqual(starts[1] / PS, budget.source_edge(first, False) / PS + 850, places=6)

    def test_the_run_holds_the_last_falling_edge(self):
        plan = budget.kick_plan(["a"])
        cycles = plan[2]
        last_fall = budget.source_edge(cycles - 1, False)
        self.assertAlmostEqual(budget.kick_stop(cycles) - last_fall, budget.PERIOD, delta=1e-18)
        self.assertGreater(budget.kick_stop(cycles), last_fall + 1230 * PS)
        self.assertGreater(budget.kick_stop(cycles + 1), budget.kick_stop(cycles))

    def test_a_missing_edge_fails(self):
        plan = budget.kick_plan(["a"])
        events = [(budget.source_edge(cycle, rising) + 1000 * PS, rising)
                  for cycle in range(budget.WARM_CYCLES, plan[2] - 1) for rising in (True, False)]
        times, wave = edge_wave(events)
        charges = {("a", True): [FC] * budget.KICKS, ("a", False): [FC] * budget.KICKS}
        with self.assertRaises(budget.BudgetError):
            budget.kick_figures(times, wave, plan, charges, 0.9)


# -----------------------------------------------------------------------------
# Thermal jitter of a stage
# -----------------------------------------------------------------------------

class ThermalTest(unittest.TestCase):

    def test_flat_sensitivity(self):
        times = np.linspace(0, 100 * PS, 21)
        value = budget.thermal_rms(times, np.full(21, 1000.0), np.full(21, 5e-12))
        self.assertAlmostEqual(value / math.sqrt(0.5 * 25e-24 * 1e6 * 100 * PS), 1, places=9)
        swapped = budget.thermal_rms(times, np.full(21, 2000.0), np.full(21, 5e-12))
        self.assertAlmostEqual(swapped / value, 2, places=9)

    def test_rc_node_matches_noise_over_slew(self):
        # a node held long before its crossing: the kick decays with RC, and
        # the edge's spread is the node's kT/C noise over its slew
        resistance, capacitance, temperature, slew = 20e3, 30e-15, 398.0, 10e9
        tau = resistance * capacitance
        times = np.linspace(-12 * tau, 0, 2001)
        sensitivity = np.exp(times / tau) / (capacitance * slew)
        density = np.full(times.size, math.sqrt(4 * BOLTZMANN * temperature / resistance))
        expected = math.sqrt(BOLTZMANN * temperature / capacitance) / slew
        self.assertAlmostEqual(budget.thermal_rms(times, sensitivity, density) / expected, 1, delta=0.005)

    def test_bad_inputs_fail(self):
        times = np.linspace(0, 100 * PS, 5)
        with self.assertRaises(budget.BudgetError):
            budget.thermal_rms(times[::-1], np.ones(5), np.ones(5))
        with self.assertRaises(budget.BudgetError):
            budget.thermal_rms(times, np.ones(4), np.ones(5))
        with self.assertRaises(budget.BudgetError):
            budget.thermal_rms(times, np.ones(5), -np.ones(5))
        with self.assertRaises(budget.BudgetError):
            budget.thermal_rms(times, np.array([1, 1, float("nan"), 1, 1]), np.ones(5))


# -----------------------------------------------------------------------------
# Sums and the worse edge
# -----------------------------------------------------------------------------

class SumTest(unittest.TestCase):

    def test_uncorrelated_sum(self):
        self.assertAlmostEqual(budget.root_sum_square([0.03, 0.04, 0.12]), 0.13, places=12)
        self.assertAlmostEqual(budget.root_sum_square([0.12, 0.04, 0.03]), 0.13, places=12)
        self.assertAlmostEqual(budget.root_sum_square([-0.3, 0.4]), 0.5, places=12)

    def test_correlated_sum(self):
        self.assertAlmostEqual(budget.plain_sum([-0.52, -0.09, -0.26]), -0.87, places=12)
        self.assertAlmostEqual(budget.plain_sum([-0.26, 0.05, -0.52]), -0.73, places=12)

    def test_worse_edge_in_both_orders(self):
        self.assertEqual(budget.worse(0.2, 0.3), ("fall", 0.3))
        self.assertEqual(budget.worse(0.3, 0.2), ("rise", 0.3))
        self.assertEqual(budget.worse(-0.87, -0.85), ("rise", -0.87))
        self.assertEqual(budget.worse(-0.85, -0.87), ("fall", -0.87))

    def test_sums_that_fail(self):
        for total in (budget.root_sum_square, budget.plain_sum):
            with self.assertRaises(budget.BudgetError):
                total([])
            with self.assertRaises(budget.BudgetError):
                total([0.1, float("nan")])
        with self.assertRaises(budget.BudgetError):
            budget.worse(0.1, float("inf"))


# -----------------------------------------------------------------------------
# Supply sensitivity
# -----------------------------------------------------------------------------

def supply_table(delays, supply, half, pad_rail=1.71):
    """Pad and stage waveforms of the measured cycle's rising edge: each
    stage inverts, its output crosses supply / 2 after the given delay, and
    the pad and the last stage cross half."""
    start = budget.source_edge(budget.WARM_CYCLES, True) + budget.EDGE / 2
    at = start
    columns = []
    times = np.linspace(start - 600 * PS, start + 1200 * PS, 9001)
    rising = True
    for index, delay in enumerate([0.0] + delays):
        at += delay
        level = half if index in (0, len(delays)) else supply / 2
        rail = pad_rail if index == 0 else supply
        ramp = 40 * PS
        begin = at - ramp * (level if rising else rail - level) / rail
        shape = np.clip((times - begin) / ramp, 0, 1) * rail
        columns.append(shape if rising else rail - shape)
        rising = not rising
    return times, columns


class SupplyTest(unittest.TestCase):

    def setUp(self):
        self.stages = [("one", "n1"), ("two", "n2"), ("three", "n3"), ("four", "n4")]

    def test_known_delay_change(self):
        half = 0.855
        high = supply_table([50 * PS, 70 * PS, 80 * PS, 60 * PS], 1.72, half)
        low = supply_table([54 * PS, 76 * PS, 86 * PS, 61 * PS], 1.70, half)
        found = budget.supply_sensitivity(high, low, self.stages, True, half, 0.01, 1.71)
        expected = [-4 * PS / 0.02, -6 * PS / 0.02, -6 * PS / 0.02, -1 * PS / 0.02]
        for value, known in zip(found, expected):
            self.assertAlmostEqual(value / known, 1, places=4)
        self.assertAlmostEqual(budget.plain_sum(found) / (-17 * PS / 0.02), 1, places=4)

    def test_wrong_edge_fails(self):
        half = 0.855
        table = supply_table([50 * PS, 70 * PS, 80 * PS, 60 * PS], 1.71, half)
        with self.assertRaises(budget.BudgetError):
            budget.supply_sensitivity(table, table, self.stages, False, half, 0.01, 1.71)
        odd = supply_table([50 * PS, 70 * PS, 80 * PS], 1.71, half)
        with self.assertRaises(budget.BudgetError):
            budget.supply_sensitivity(odd, odd, self.stages[:3], True, half, 0.01, 1.71)
        with self.assertRaises(budget.BudgetError):
            budget.supply_sensitivity(table, table, self.stages[:3], True, half, 0.01, 1.71)


# -----------------------------------------------------------------------------
# Missing or garbled ngspice output
# -----------------------------------------------------------------------------

class OutputTest(unittest.TestCase):

    def test_spectra_that_fail(self):
        for name in ("budget_spectra_garbled.txt", "budget_spectra_nan.txt", "budget_no_such_spectra.txt"):
            with self.assertRaises(budget.BudgetError):
                budget.read_spectra(case(name), 1, 3)
        with self.assertRaises(budget.BudgetError):
            budget.read_spectra(case("budget_spectra_short.txt"), 2, 3)
        with self.assertRaises(budget.BudgetError):
            budget.read_spectra(case("budget_spectra.txt"), 3, 2)

    def test_logs(self):
        with open(case("budget_ngspice_fault.log")) as handle:
            fault = handle.read()
        with open(case("budget_ngspice_clean.log")) as handle:
            clean = handle.read()
        with self.assertRaises(budget.ModelError):
            budget.check_log(fault, "fault.log")
        budget.check_log(clean, "clean.log")
        self.assertAlmostEqual(budget.measured(clean, "unit_rise") / 6.236945e-10, 1, places=9)
        with self.assertRaises(budget.BudgetError):
            budget.measured(fault, "unit_rise")
        with self.assertRaises(budget.BudgetError):
            budget.measured(clean + clean, "unit_rise")

    def test_header_temperature(self):
        budget.check_temperature(case("budget_header.spice"), 125)
        with self.assertRaises(budget.BudgetError):
            budget.check_temperature(case("budget_header.spice"), -40)
        with self.assertRaises(budget.BudgetError):
            budget.check_temperature(case("budget_header_no_temp.spice"), 125)
        with self.assertRaises(budget.BudgetError):
            budget.check_temperature(case("budget_no_such_header.spice"), 125)

    def test_inner_nodes_become_ports(self):
        with open(case("budget_cells.sp")) as handle:
            text = handle.read()
        found = budget.opened(text, "ckrx", ["middle"])
        self.assertTrue(found.startswith(".subckt ckrx_open in out VDD VSS middle\n"))
        self.assertIn("XMN2 out middle VSS VSS", found)
        with self.assertRaises(budget.BudgetError):
            budget.opened(text, "hier", ["xfirst_middle"])
        with self.assertRaises(budget.BudgetError):
            budget.opened(text, "obuf", ["stage1"])

    def test_path_at_a_code(self):
        stages = budget.path_stages(2)
        self.assertEqual([name for name, _ in stages][4:12],
                         ["unit_fwd0", "unit_fwd1", "unit_turn2", "unit_ret2", "unit_ret1", "unit_ret0",
                          "unit_fine1", "unit_fine2"])
        self.assertEqual(dict(stages)["unit_turn2"], "u5_xcoarse_xcell2_turn")
        self.assertEqual(dict(stages)["unit_fwd1"], "u5_xcoarse_f2")
        self.assertEqual(len(stages) % 2, 0)
        self.assertEqual(len(budget.path_stages(0)), len(stages) - 4)

    def test_bench_outside_signoff_fails(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "budget.py")], env=env,
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("run it through signoff", result.stderr)
        self.assertNotIn("random_jitter_rms_ps", result.stdout)


if __name__ == "__main__":
    unittest.main()
