# =============================================================================
# unit_table_test.py   Model unit table against the unit bench deck
# =============================================================================

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import dll_model as model  # noqa: E402

PS = 1e-12
TOLERANCE_PS = 1.0
CODES = [(11, 31), (0, 31)]
BENCH_SCRIPT = os.path.join(ROOT, "tests", "cases", "unit_bench_table.tcl")

# The kit's combined models, as in signoff's corner header
HEADER = """* tt 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.include {kit}/corners/tt/specialized_cells.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
.param vdd=1.8
.param wire_cap=1.0
"""


def bench_table(text, codes):
    """Rows "table COARSE FINE RISE_PS FALL_PS", one for each code."""
    table = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "table":
            continue
        if len(words) != 5:
            raise model.ModelError("garbled table line '%s'" % line)
        try:
            code = (int(words[1]), int(words[2]))
            edges = (float(words[3]) * PS, float(words[4]) * PS)
        except ValueError:
            raise model.ModelError("garbled table line '%s'" % line)
        if code in table:
            raise model.ModelError("code %s printed twice" % (code,))
        table[code] = edges
    missing = [code for code in codes if code not in table]
    if missing:
        raise model.ModelError("no unit bench delay at %s" % missing)
    return table


def worst_difference(first, second, codes):
    """Largest difference on either edge over the codes, in seconds."""
    worst = 0.0
    for code in codes:
        for edge in range(2):
            worst = max(worst, abs(first[code][edge] - second[code][edge]))
    return worst


class CannedRunner:

    def __init__(self, text):
        self.text = text

    def run(self, name, deck, part):
        return self.text


# -----------------------------------------------------------------------------
# Both decks in ngspice
# -----------------------------------------------------------------------------

class AgreementTest(unittest.TestCase):

    def test_model_table_matches_the_unit_bench(self):
        for tool in ("ngspice", "tclsh"):
            self.assertIsNotNone(shutil.which(tool), "%s is not installed" % tool)
        self.assertIn("PDK_ROOT", os.environ, "PDK_ROOT is not set")
        kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
        self.assertTrue(os.path.isdir(kit), "no combined models at %s" % kit)

        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            netlist = os.path.join(folder, "netlist.spice")
            with open(header, "w") as out:
                out.write(HEADER.format(kit=kit))
            with open(netlist, "w") as out:
                out.write(".include %s\n" % os.path.join(ROOT, "circuits", "dly_unit.sp"))
            model_folder = os.path.join(folder, "model")
            bench_folder = os.path.join(folder, "bench")
            os.mkdir(model_folder)
            os.mkdir(bench_folder)

            runner = model.Runner(model_folder)
            modelled = model.unit_table(runner, header, netlist, 1.8, CODES, "unit_table")

            environment = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_TEMP="27",
                               SIGNOFF_WIRE_CAP="1.0", SIGNOFF_DIR=bench_folder)
            arguments = [str(value) for code in CODES for value in code]
            result = subprocess.run(["tclsh", BENCH_SCRIPT, bench_folder] + arguments, cwd=bench_folder,
                                    env=environment, capture_output=True, text=True, timeout=300)
            self.assertEqual(result.returncode, 0, result.stderr)
            benched = bench_table(result.stdout, CODES)

        for code in CODES:
            for edge in range(2):
                self.assertGreater(modelled[code][edge], 200 * PS)
                self.assertLess(modelled[code][edge], 3000 * PS)
        self.assertGreater(modelled[(11, 31)][0] - modelled[(0, 31)][0], 500 * PS)
        self.assertLessEqual(worst_difference(modelled, benched, CODES), TOLERANCE_PS * PS,
                             "model %s, unit bench %s" % (modelled, benched))


# -----------------------------------------------------------------------------
# Parsing and comparison
# -----------------------------------------------------------------------------

class ParseTest(unittest.TestCase):

    log = ("rise_11_31 = 1.150119e-09 targ= 2.2e-09 trig= 1.08e-09\n"
           "fall_11_31 = 1.150133e-09 targ= 3.1e-09 trig= 2.0e-09\n")

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.netlist = os.path.join(self.folder.name, "netlist.spice")
        with open(self.netlist, "w") as out:
            out.write(".include %s\n" % os.path.join(ROOT, "circuits", "dly_unit.sp"))

    def tearDown(self):
        self.folder.cleanup()

    def test_model_table(self):
        table = model.unit_table(CannedRunner(self.log), "h", self.netlist, 1.8, [(11, 31)], "unit_table")
        self.assertAlmostEqual(table[(11, 31)][0] / PS, 1150.119, places=6)
        self.assertAlmostEqual(table[(11, 31)][1] / PS, 1150.133, places=6)

    def test_missing_or_garbled_model_measure_fails(self):
        for text in (self.log.splitlines()[0] + "\n",
                     self.log.replace("fall_11_31 = 1.150133e-09", "fall_11_31 = failed"),
                     self.log + "rise_11_31 = 1.2e-09\n"):
            with self.assertRaises(model.ModelError):
                model.unit_table(CannedRunner(text), "h", self.netlist, 1.8, [(11, 31)], "unit_table")

    def test_missing_netlist_fails(self):
        with self.assertRaises(model.ModelError):
            model.unit_table(CannedRunner(self.log), "h", os.path.join(self.folder.name, "none.spice"), 1.8,
                             [(11, 31)], "unit_table")

    def test_bench_table(self):
        table = bench_table("noise\ntable 11 31 1150.1200 1150.1300\ntable 0 31 390.4 392.0\n", CODES)
        self.assertAlmostEqual(table[(11, 31)][1] / PS, 1150.13, places=6)
        self.assertAlmostEqual(table[(0, 31)][0] / PS, 390.4, places=6)

    def test_missing_or_garbled_bench_line_fails(self):
        for text in ("table 11 31 1150.1200 1150.1300\n",
                     "table 11 31 1150.1200\ntable 0 31 390.4 392.0\n",
                     "table 11 31 1150.1200 x\ntable 0 31 390.4 392.0\n",
                     "table 11 31 1150.12 1150.13\ntable 11 31 1150.12 1150.13\ntable 0 31 390.4 392.0\n"):
            with self.assertRaises(model.ModelError):
                bench_table(text, CODES)

    def test_difference_catches_a_swapped_edge_in_both_orders(self):
        first = {(0, 31): (390 * PS, 392 * PS)}
        second = {(0, 31): (392 * PS, 390 * PS)}
        self.assertAlmostEqual(worst_difference(first, second, [(0, 31)]) / PS, 2, places=6)
        self.assertAlmostEqual(worst_difference(second, first, [(0, 31)]) / PS, 2, places=6)
        self.assertEqual(worst_difference(first, first, [(0, 31)]), 0)


if __name__ == "__main__":
    unittest.main()
