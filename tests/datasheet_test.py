# =============================================================================
# datasheet_test.py   Tables, copies and plot checks of the datasheet
# =============================================================================

import os
import shutil
import struct
import sys
import tempfile
import unittest
import zlib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
SIGNOFF = os.path.join(CASES, "signoff")
RUN = os.path.join(CASES, "run")


def case(name):
    return os.path.join(CASES, name)


def small_rows():
    configs = datasheet.load_configs(SIGNOFF, ROOT)
    return configs, {row["name"]: row for _, _, rows in configs for row in rows}


def line_of(row_name, values_path=None):
    configs, rows = small_rows()
    run, values, figures = datasheet.load_run(RUN, configs)
    if values_path:
        run, found = datasheet.read_values(values_path)
        values = {"small": found}
    pending = datasheet.load_pending(os.path.join(SIGNOFF, "pending"))
    row = rows[row_name]
    found = datasheet.row_figures(row, values, figures)
    reason = datasheet.pending_reason(pending, "small", row_name)
    return datasheet.result_line(row, found, reason, run, ["tt", "ss", "ff"])


# A PNG of one white pixel, with the given text chunks
def png(path, text=None):
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + \
            struct.pack(">I", zlib.crc32(kind + body) & 0xffffffff)
    data = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
    for key, value in (text or {}).items():
        data += chunk(b"tEXt", key.encode("latin-1") + b"\0" + value.encode("latin-1"))
    data += chunk(b"IDAT", zlib.compress(b"\0\xff")) + chunk(b"IEND", b"")
    with open(path, "wb") as file:
        file.write(data)


def stand_in_plots(folder, skip=(), unnamed=()):
    for name, _, named in datasheet.PLOTS:
        if name in skip:
            continue
        png(os.path.join(folder, name),
            {"Source": "case run"} if named and name not in unnamed else None)


# -----------------------------------------------------------------------------
# Table lines
# -----------------------------------------------------------------------------

class TableLines(unittest.TestCase):

    def test_row_at_two_temperatures(self):
        self.assertEqual(
            line_of("lock_range_low"),
            "| lock_range_low | at most 440 | ps | 332.4 / 382.1 | 425.1 / 472.5 | 266.6 / 315.1 "
            "| 472.5 (ss, 125 C) | layout | case run | missed |")

    def test_logged_figures_and_open_row(self):
        self.assertEqual(
            line_of("relock"),
            "| relock | at most 1024 | input cycles | 723 / 659 | 787 / 4096 | 723 / none "
            "| 4096 (ss, 125 C) | model | case run | open |")

    def test_samples(self):
        self.assertEqual(
            line_of("quarter_cycle_error"),
            "| quarter_cycle_error | -30 to 30 | ps | - | -11.74 (3 samples) / 16.61 (3 samples) | - "
            "| 16.61 (ss, 125 C, sample 2) | layout and schematic | case run | met |")

    def test_one_temperature_and_stretch(self):
        self.assertEqual(
            line_of("pd_midpoint"),
            "| pd_midpoint | -5 to 5 | ps | 0.29 | -2.64 | 1.27 | -2.64 (ss) | schematic | case run | met |")
        self.assertEqual(
            line_of("random_jitter"),
            "| random_jitter (stretch) | at most 1 | ps rms | - | none | - | - | - | - | stretch |")

    def test_worst_temperature_in_both_orders(self):
        first = line_of("lock_range_low", case("order_a.values.csv"))
        second = line_of("lock_range_low", case("order_b.values.csv"))
        self.assertEqual(first, second)
        self.assertIn("| 382.1 / 332.4 | none / none | none / none | 382.1 (tt, -40 C) | layout "
                      "| case run | no figure |", first)


class Worst(unittest.TestCase):

    def pick(self, values, low, high):
        entries = [(value, None, False) for value in values]
        return (datasheet.worst(entries, low, high)[0],
                datasheet.worst(list(reversed(entries)), low, high)[0])

    def test_at_most(self):
        self.assertEqual(self.pick([332.4, 472.5], None, 440), (472.5, 472.5))

    def test_at_least(self):
        self.assertEqual(self.pick([1.364, 1.281], 1.25, None), (1.281, 1.281))

    def test_both_bounds(self):
        self.assertEqual(self.pick([-11.74, 16.61], -30, 30), (16.61, 16.61))
        self.assertEqual(self.pick([-25.0, 16.61], -30, 30), (-25.0, -25.0))

    def test_equal_margins(self):
        self.assertEqual(self.pick([-5.0, 5.0], -20, 20), (5.0, 5.0))

    def test_nothing_to_pick(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.worst([], None, 1)


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

class Inputs(unittest.TestCase):

    def test_garbled_lines(self):
        for name, words in (("garbled_number", "38x2.1"), ("garbled_place", "tt at 125"),
                            ("garbled_fields", "3 fields"), ("no_header", "no header")):
            with self.subTest(name=name):
                with self.assertRaisesRegex(datasheet.DatasheetError, words):
                    datasheet.read_values(case(f"{name}.values.csv"))

    def test_a_missing_run_file(self):
        configs, _ = small_rows()
        for kept, missing in (("figures.csv", "small.values.csv"), ("small.values.csv", "figures.csv")):
            with self.subTest(missing=missing), tempfile.TemporaryDirectory() as folder:
                shutil.copy(os.path.join(RUN, kept), folder)
                with self.assertRaisesRegex(datasheet.DatasheetError, missing):
                    datasheet.load_run(folder, configs)

    def test_files_of_two_runs(self):
        configs, _ = small_rows()
        with self.assertRaisesRegex(datasheet.DatasheetError, "different runs"):
            datasheet.load_run(case("mixed_run"), configs)

    def test_missing_pending_list(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.load_pending(case("no_such_pending"))

    def test_missing_rtl(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(datasheet.DatasheetError, "dll_ctrl.sv"):
                datasheet.check_ports(folder)

    def test_unknown_source(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "no source"):
            datasheet.source("nobench.figure")


# -----------------------------------------------------------------------------
# Whole datasheet and its plots
# -----------------------------------------------------------------------------

class Datasheet(unittest.TestCase):

    def write(self, folder, **plots):
        stand_in_plots(folder, **plots)
        out = os.path.join(folder, "datasheet.md")
        datasheet.write_datasheet(RUN, folder, out, ROOT, SIGNOFF)
        with open(out) as file:
            return file.read()

    def test_known_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            text = self.write(folder)
        self.assertTrue(text.startswith("<!-- Generated by doc/datasheet.py"))
        self.assertIn("| lock_range_low | at most 440 | ps | 332.4 / 382.1 |", text)
        self.assertIn("| relock | the carry case cannot be set up at ss, 125 C |", text)
        self.assertIn("| budget | the noise budget is not built yet |", text)
        self.assertIn("| ff_hot_low-edge_balance | 8.06 ps at ff, 1.71 V, 125 C |", text)
        self.assertNotIn("| crossings-ff_hot_low-edge_balance |", text)
        self.assertIn("| Area of one unit | 8,308 µm² |", text)
        self.assertIn("lies -4.31, -7.55 and 4.49 ps from one period at tt, ss and ff in turn", text)
        with open(os.path.join(ROOT, "rtl", "dll_ctrl.sv")) as handle:
            k_reset = datasheet.rtl_constant(handle.read(), "K_RESET", "dll_ctrl.sv")
        self.assertIn("| reg_k | 5 | %d |" % k_reset, text)
        self.assertIn("The figures of relock are therefore read from the bench's own log", text)
        self.assertIn("Figure 1. Code-to-delay curves of the extracted delay unit (case run).", text)

    def test_missing_plot(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(datasheet.DatasheetError, "jitter_by_source.png"):
                self.write(folder, skip=("jitter_by_source.png",))

    def test_plot_without_its_run(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(datasheet.DatasheetError, "does not name its run"):
                self.write(folder, unnamed=("lock_transient.png",))

    def test_file_that_is_no_png(self):
        with tempfile.TemporaryDirectory() as folder:
            stand_in_plots(folder)
            with open(os.path.join(folder, "unit_delay_curves.png"), "w") as file:
                file.write("not a picture")
            with self.assertRaisesRegex(datasheet.DatasheetError, "not a PNG"):
                datasheet.check_plots(folder)


# -----------------------------------------------------------------------------
# Copy of a run
# -----------------------------------------------------------------------------

class Copy(unittest.TestCase):

    def test_copy(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "run")
            datasheet.copy_run(case("signoff_run"), "case run", out, SIGNOFF, ROOT)
            run, values = datasheet.read_values(os.path.join(out, "small.values.csv"))
            self.assertEqual(run, "case run")
            self.assertEqual(values[("pd_midpoint", "tt", None, None)], 0.29)
            with open(os.path.join(out, "figures.csv")) as file:
                lines = file.read().splitlines()
        self.assertIn("# Generated by doc/datasheet.py copy", lines[3])
        self.assertEqual(lines[5:], ["figure,where,value",
                                     "model.relock_cycles,tt temp=-40,723",
                                     "dly_unit.area_um2,run,8308.0102"])

    def test_a_stopped_run_gives_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            good = os.path.join(folder, "good.log")
            stopped = os.path.join(folder, "stopped.log")
            with open(good, "w") as out:
                out.write("random_jitter_rms_ps = 0.18346\nsupply_ps_per_mv = -1.0377\n")
            with open(stopped, "w") as out:
                out.write("random_jitter_rms_ps = 0.22777\nbudget.py: a kick window ends where the "
                          "sensitivity is still 0.37 of its peak\n")
            self.assertEqual(datasheet.log_figures(good),
                             {"random_jitter_rms_ps": "0.18346", "supply_ps_per_mv": "-1.0377"})
            self.assertIsNone(datasheet.log_figures(stopped))
            self.assertIsNone(datasheet.log_figures(os.path.join(folder, "none.log")))

    def test_missing_report(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(case("signoff_run"), os.path.join(folder, "signoff_run"))
            os.remove(os.path.join(folder, "signoff_run", "small", "report.json"))
            out = os.path.join(folder, "run")
            with self.assertRaisesRegex(datasheet.DatasheetError, "report.json"):
                datasheet.copy_run(os.path.join(folder, "signoff_run"), "case run", out, SIGNOFF, ROOT)
            self.assertFalse(os.path.exists(out))

    def test_missing_run(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(datasheet.DatasheetError, "values.csv"):
                datasheet.copy_run(folder, "case run", os.path.join(folder, "run"), SIGNOFF, ROOT)


if __name__ == "__main__":
    unittest.main()
