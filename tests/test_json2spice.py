"""Tests of rtl/json2spice.py: port order, supply pins and refusals."""

import json
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "rtl"))
import json2spice  # noqa: E402

CASES = os.path.join(HERE, "cases")


class Json2SpiceTest(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(CASES, "json2spice_small.json")) as handle:
            self.netlist = json.load(handle)
        self.kit = json2spice.read_kit_ports(os.path.join(CASES, "kit_cells_small.spice"))

    def test_kit_port_order_and_supplies(self):
        text = json2spice.convert(self.netlist, self.kit, "ctl", "voutc", "gnd", "title")
        lines = text.splitlines()
        print("checking the netlist of two cells")
        self.assertEqual(lines[1], ".subckt ctl a b y voutc gnd")
        # Y first, then inputs, then VDD and VSS, as the kit's subcircuits order them
        self.assertIn("X1 nor_out a b voutc gnd sg13g2_nor2_1", lines)
        self.assertIn("X0 y nor_out voutc gnd sg13g2_inv_1", lines)
        self.assertEqual(lines[-1], ".ends ctl")

    def test_merged_output_port_gets_a_buffer(self):
        print("checking a port that Yosys merged onto another")
        self.netlist["modules"]["ctl"]["ports"]["y2"] = {"direction": "output", "bits": [4]}
        kit = dict(self.kit, sg13g2_buf_1=["X", "A", "VDD", "VSS"])
        lines = json2spice.convert(self.netlist, kit, "ctl", "voutc", "gnd", "title").splitlines()
        self.assertEqual(lines[1], ".subckt ctl a b y y2 voutc gnd")
        self.assertIn("Xalias0 y2 y voutc gnd sg13g2_buf_1", lines)

    def test_wire_loads_follow_fanout(self):
        print("checking the estimated wire loads")
        self.netlist["modules"]["ctl"]["cells"]["u_inv2"] = {
            "type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [5], "Y": [6]}}
        lines = json2spice.convert(self.netlist, self.kit, "ctl", "voutc", "gnd", "title").splitlines()
        loads = {line.split()[1]: line.split()[-1] for line in lines if line.startswith("XCw")}
        # nor_out reaches two inputs, y none inside; the input ports carry no load here
        self.assertEqual(loads, {"nor_out": "c=4f", "y": "c=2f", "n6": "c=2f"})
        self.assertLess(lines.index("X0 y nor_out voutc gnd sg13g2_inv_1"), lines.index("XCw0 n6 gnd cparasitic c=2f"))

    def test_cell_without_directions_fails(self):
        del self.netlist["modules"]["ctl"]["cells"]["u_inv"]["port_directions"]
        with self.assertRaises(ValueError):
            json2spice.convert(self.netlist, self.kit, "ctl", "voutc", "gnd", "title")

    def test_merged_input_port_fails(self):
        self.netlist["modules"]["ctl"]["ports"]["a2"] = {"direction": "input", "bits": [2]}
        kit = dict(self.kit, sg13g2_buf_1=["X", "A", "VDD", "VSS"])
        with self.assertRaises(ValueError):
            json2spice.convert(self.netlist, kit, "ctl", "voutc", "gnd", "title")

    def test_unknown_cell_fails(self):
        self.netlist["modules"]["ctl"]["cells"]["u_inv"]["type"] = "sg13g2_nokit_1"
        with self.assertRaises(ValueError):
            json2spice.convert(self.netlist, self.kit, "ctl", "voutc", "gnd", "title")

    def test_constant_bit_fails(self):
        self.netlist["modules"]["ctl"]["cells"]["u_nor"]["connections"]["B"] = ["0"]
        with self.assertRaises(ValueError):
            json2spice.convert(self.netlist, self.kit, "ctl", "voutc", "gnd", "title")

    def test_unconnected_pin_fails(self):
        del self.netlist["modules"]["ctl"]["cells"]["u_nor"]["connections"]["B"]
        with self.assertRaises(ValueError):
            json2spice.convert(self.netlist, self.kit, "ctl", "voutc", "gnd", "title")

    def test_garbled_json_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = os.path.join(folder, "broken.json")
            with open(broken, "w") as handle:
                handle.write('{"modules": {"ctl": ')
            result = subprocess.run(
                [sys.executable, os.path.join(ROOT, "rtl", "json2spice.py"), broken,
                 os.path.join(CASES, "kit_cells_small.spice"), "--top", "ctl",
                 "-o", os.path.join(folder, "out.spice")],
                capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))


if __name__ == "__main__":
    unittest.main()
