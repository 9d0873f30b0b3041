"""Tests of the Icarus reset test: the real ctl, a planted missing reset, and the runner's checks."""

import os
import shutil
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "rtl"))
import reset_test  # noqa: E402

BUILD = os.path.join(ROOT, "build", "reset_test")
LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


def synthesise(name, patch=None):
    """Netlist of a copy of rtl/ctl.sv under build/, with a patch applied to the copy."""
    folder = os.path.join(BUILD, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(os.path.join(folder, "rtl"))
    os.makedirs(os.path.join(folder, "out"))
    for source in ("ctl.sv", "synth.tcl"):
        shutil.copy(os.path.join(ROOT, "rtl", source), os.path.join(folder, "rtl"))
    if patch:
        with open(os.path.join(HERE, "faults", patch)) as handle:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=handle, check=True)
    subprocess.run(["yosys", "-q", "-c", "rtl/synth.tcl"], cwd=folder, check=True,
                   env=dict(os.environ, LIB=LIB, OUT="out", TMPDIR="/tmp"))
    return folder


def run_reset_test(folder):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "rtl", "reset_test.py"),
                             os.path.join(folder, "out", "ctl_netlist.v"), "--work", os.path.join(folder, "run")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"reset_test.py failed:\n{result.stdout}{result.stderr}")
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures, result.stdout


class ResetRunTest(unittest.TestCase):
    def test_real_netlist_resets_every_output(self):
        print("checking the synthesised ctl: no output unknown after reset")
        figures, _ = run_reset_test(synthesise("real"))
        self.assertEqual(figures["checked_outputs"], 13)
        self.assertEqual(figures["unknown_outputs"], 0)
        self.assertGreater(figures["unknown_before_reset"], 0)

    def test_missing_reset_is_caught(self):
        print("checking a copy whose assist latch misses its reset")
        figures, text = run_reset_test(synthesise("assist_no_reset", "ctl_assist_no_reset.patch"))
        self.assertEqual(figures["checked_outputs"], 13)
        # burst and zcd_sel are the assist latch itself; hold_run follows it while cld is high
        self.assertGreaterEqual(figures["unknown_outputs"], 2)
        self.assertIn("burst is unknown after reset", text)
        self.assertIn("zcd_sel is unknown after reset", text)


class ResetParseTest(unittest.TestCase):
    NETLIST = ("module other(a, y);\n  output y;\nendmodule\n"
               "module ctl(a, y, z, bus);\n  input a;\n  output y;\n  wire y;\n  output \\z.q ;\n"
               "  output [3:0] bus;\nendmodule\n")
    RUN = ("unknown_before_reset = 12\nunknown after reset: burst\nreset_checks = 133\n"
           "checked_outputs = 13\nunknown_outputs = 1\nunknown_latches = 1 of 11\nreset_tb: done\n")

    def test_count_outputs(self):
        print("checking the output count of a small netlist")
        self.assertEqual(reset_test.count_outputs(self.NETLIST), 6)
        with self.assertRaises(reset_test.ResetTestError):
            reset_test.count_outputs(self.NETLIST, "missing")

    def test_read_figures(self):
        print("checking the figures of a finished run")
        figures = reset_test.read_figures(self.RUN, 13)
        self.assertEqual((figures["unknown_outputs"], figures["checked_outputs"]), (1, 13))

    def test_broken_runs_fail(self):
        print("checking runs that must not give a count")
        broken = [
            ("", 13),
            (self.RUN.replace("reset_tb: done\n", ""), 13),
            (self.RUN.replace("unknown_outputs = 1\n", ""), 13),
            (self.RUN.replace("unknown_outputs = 1\n", "unknown_outputs = x\n"), 13),
            (self.RUN + "unknown_outputs = 0\n", 13),
            (self.RUN, 12),
            (self.RUN.replace("unknown_before_reset = 12", "unknown_before_reset = 0"), 13),
            (self.RUN.replace("checked_outputs = 13", "checked_outputs = 0"), 0),
        ]
        for text, outputs in broken:
            with self.assertRaises(reset_test.ResetTestError):
                reset_test.read_figures(text, outputs)


if __name__ == "__main__":
    unittest.main()
