# =============================================================================
# wire_cap_test.py   The Python benches' scaled netlist
# =============================================================================

import os
import re
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import dll_model


NETLIST = """* dly_unit, extracted
.subckt dly_unit in out VDD VSS
Cw0 VDD VSS 2.5695e-13
Cw1 VDD cout 2.91529e-15
Cw2 in VSS 5e-16
X0 out in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


class ScaledNetlist(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.netlist = os.path.join(self.folder.name, "cells.spice")
        with open(self.netlist, "w") as handle:
            handle.write(NETLIST)
        self.header = os.path.join(self.folder.name, "header.spice")

    def tearDown(self):
        self.folder.cleanup()

    def write_header(self, factor):
        with open(self.header, "w") as handle:
            handle.write(".temp 125\n.param vdd=1.71\n.param wire_cap=%s\n" % factor)

    def scaled(self, factor, header_factor=None):
        self.write_header(factor if header_factor is None else header_factor)
        with mock.patch.dict(os.environ, {"SIGNOFF_WIRE_CAP": str(factor), "SIGNOFF_HEADER": self.header}):
            path = dll_model.scaled_netlist(self.netlist, self.folder.name)
        with open(path) as handle:
            return handle.read()

    def value(self, text, name):
        return float(re.search(r"(?m)^%s \S+ \S+ (\S+)$" % name, text).group(1))

    def test_signal_capacitors_scaled_supply_kept(self):
        text = self.scaled(1.225)
        self.assertAlmostEqual(self.value(text, "Cw1"), 2.91529e-15 * 1.225, delta=1e-20)
        self.assertAlmostEqual(self.value(text, "Cw2"), 5e-16 * 1.225, delta=1e-21)
        self.assertAlmostEqual(self.value(text, "Cw0"), 2.5695e-13, delta=1e-19)
        self.assertIn("X0 out in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", text)

    def test_low_factor(self):
        self.assertAlmostEqual(self.value(self.scaled(0.899), "Cw2"), 5e-16 * 0.899, delta=1e-21)

    def test_no_factor_fails(self):
        self.write_header(1.0)
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_WIRE_CAP"}
        environment["SIGNOFF_HEADER"] = self.header
        with mock.patch.dict(os.environ, environment, clear=True):
            with self.assertRaisesRegex(dll_model.ModelError, "SIGNOFF_WIRE_CAP is not set"):
                dll_model.scaled_netlist(self.netlist, self.folder.name)

    def test_header_disagrees_fails(self):
        with self.assertRaisesRegex(dll_model.ModelError, "SIGNOFF_WIRE_CAP is 1.225"):
            self.scaled(1.225, header_factor=0.899)

    def test_missing_netlist_fails(self):
        os.remove(self.netlist)
        with self.assertRaisesRegex(dll_model.ModelError, "no netlist"):
            self.scaled(1.0)


if __name__ == "__main__":
    unittest.main()
