"""Tests of crossings/run.py: figures read from run folders, limits, worst picks, failures and the record."""

import os
import shutil
import sys
import tempfile
import time
import tomllib
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "crossings"))
import run as crossings  # noqa: E402

CASES = os.path.join(HERE, "cases")
SPEC = os.path.join(CASES, "crossings_spec", "blk_case")
CORNERS = ["ss_cold_vb_high", "ff_hot_vb_low", "ss_rc_fast", "ff_rc_slow"]


def case_rows():
    return crossings.load_rows([os.path.join(CASES, "crossings_limits.toml")])


def case_run(corner="ss_cold_vb_high", figures=None, at=None, made=True):
    at = {"vo0": "1.0"} if at is None else at
    params = {"vs": 0.15}
    params.update(at)
    run = crossings.Run(bench="blk_case", corner=corner, at=dict(at), params=params,
                        folder="build/crossings/blk_case", command=["signoff", "sim", "x", "blk_case"], minutes=1)
    run.made = made
    run.figures = {name: list(values) for name, values in (figures or {}).items()}
    return run


class ReadRunTest(unittest.TestCase):
    def test_figures_of_a_good_run(self):
        print("reading the figures of a good run folder")
        figures, problems, conditions = crossings.read_run_folder(os.path.join(SPEC, "ss_cold_vb_high"))
        # the log pauses at a 'stop when' and resumes: no problem
        self.assertEqual(problems, [])
        self.assertEqual(figures["tes_us"], [2.645148])
        self.assertEqual(figures["trip_fall_mv"], [-12.5])
        self.assertEqual(figures["t10"], [2.645148e-06])
        # a name printed twice keeps both values, in order
        self.assertEqual(figures["sx"], [1e-9, 3e-9])
        # cpu_s comes from the post script's log
        self.assertEqual(figures["cpu_s"], [57.7611])
        self.assertEqual(conditions, "ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs")
        self.assertNotIn("Total", figures)
        self.assertNotIn("TEMP", figures)

    def test_garbled_log_fails(self):
        print("a truncated log with a nan figure")
        figures, problems, _ = crossings.read_run_folder(os.path.join(SPEC, "ff_hot_vb_low"))
        self.assertEqual(figures, {"trip_fall_mv": [-4.1]})
        self.assertTrue(any("tes_us = nan" in item for item in problems), problems)
        run = case_run("ff_hot_vb_low", figures)
        run.problems = problems
        crossings.judge(run, case_rows())
        self.assertIn("figure tes_us missing (rows case_tes)", run.problems)
        self.assertIn("figure t_window_us missing (rows case_window, case_window_stretch)", run.problems)
        self.assertIn("figure cpu_s missing", run.problems)

    def test_stopped_run_fails(self):
        print("a run that ngspice stopped")
        figures, problems, _ = crossings.read_run_folder(os.path.join(SPEC, "ss_rc_fast"))
        self.assertEqual(figures, {"cpu_s": [2039.12]})
        text = " | ".join(problems)
        self.assertIn("Timestep too small", text)
        self.assertIn("aborted", text)
        self.assertIn("ngspice error: Error: measure", text)
        self.assertIn("measure failed", text)

    def test_log_without_figures_fails(self):
        print("a log with no figure")
        figures, problems, _ = crossings.read_run_folder(os.path.join(SPEC, "ff_rc_slow"))
        self.assertEqual(figures, {})
        self.assertIn("no figure printed ('name = number')", problems)

    def test_missing_log_fails(self):
        print("a run folder without run.log")
        folder = tempfile.mkdtemp()
        try:
            figures, problems, _ = crossings.read_run_folder(folder)
        finally:
            shutil.rmtree(folder)
        self.assertEqual(figures, {})
        self.assertEqual(len(problems), 1)
        self.assertIn("no run.log", problems[0])

    def test_binary_junk_fails(self):
        print("a log of binary junk")
        folder = tempfile.mkdtemp()
        try:
            with open(os.path.join(folder, "run.log"), "wb") as handle:
                handle.write(bytes(range(256)) * 4)
            figures, problems, _ = crossings.read_run_folder(folder)
        finally:
            shutil.rmtree(folder)
        self.assertEqual(figures, {})
        self.assertIn("no figure printed ('name = number')", problems)


class LimitsTest(unittest.TestCase):
    def setUp(self):
        self.rows = case_rows()

    def test_inside_passes(self):
        print("figures inside every row")
        run = case_run(figures={"tes_us": [2.6], "trip_fall_mv": [-12.5], "t_window_us": [250], "cpu_s": [1]})
        crossings.judge(run, self.rows)
        self.assertEqual(run.problems, [])
        self.assertEqual(run.misses, [])
        self.assertEqual(run.stretch_misses, [])

    def test_outside_is_marked(self):
        print("a figure outside its row, each side")
        run = case_run(figures={"tes_us": [3.3], "trip_fall_mv": [-31], "t_window_us": [250], "cpu_s": [1]})
        crossings.judge(run, self.rows)
        self.assertEqual(run.misses, ["tes_us = 3.3 outside case_tes, 1.4 to 3.2 us",
                                      "trip_fall_mv = -31 outside case_trip, at least -30 mV"])
        self.assertEqual(crossings.cell_text(run, "tes_us", self.rows), "**3.3** out")
        run = case_run(figures={"tes_us": [1.3], "trip_fall_mv": [-29], "t_window_us": [250], "cpu_s": [1]})
        crossings.judge(run, self.rows)
        self.assertEqual(run.misses, ["tes_us = 1.3 outside case_tes, 1.4 to 3.2 us"])
        self.assertEqual(crossings.cell_text(run, "trip_fall_mv", self.rows), "-29")

    def test_each_value_of_a_repeated_name_is_judged(self):
        run = case_run(figures={"tes_us": [2.0, 3.5], "trip_fall_mv": [0], "t_window_us": [1], "cpu_s": [1]})
        crossings.judge(run, self.rows)
        self.assertEqual(len(run.misses), 1)
        self.assertEqual(crossings.cell_text(run, "tes_us", self.rows), "2, **3.5** out")

    def test_row_of_other_corners_is_not_applied(self):
        print("a row of the typical corner alone")
        # case_tes_typical (at most 2.0 us, tt only) must not judge a crossing
        run = case_run(figures={"tes_us": [2.6], "trip_fall_mv": [0], "t_window_us": [1], "cpu_s": [1]})
        crossings.judge(run, self.rows)
        self.assertEqual(run.misses, [])
        run = case_run(corner="tt", figures={"tes_us": [2.6], "trip_fall_mv": [0], "t_window_us": [1], "cpu_s": [1]})
        crossings.judge(run, self.rows)
        self.assertEqual(run.misses, ["tes_us = 2.6 outside case_tes_typical, at most 2 us"])

    def test_row_at_a_parameter(self):
        print("a row at vo0 0.8 V only")
        figures = {"tes_us": [2.6], "trip_fall_mv": [0], "t_window_us": [350], "cpu_s": [1]}
        low = case_run(figures=figures, at={"vo0": "0.8"})
        crossings.judge(low, self.rows)
        self.assertEqual(low.misses, ["t_window_us = 350 outside case_window_low, at most 300 us"])
        high = case_run(figures=figures, at={"vo0": "1.0"})
        crossings.judge(high, self.rows)
        self.assertEqual(high.misses, [])
        # a run that does not set vo0 is held to the row
        unset = case_run(figures=figures, at={})
        crossings.judge(unset, self.rows)
        self.assertEqual(unset.misses, ["t_window_us = 350 outside case_window_low, at most 300 us"])

    def test_stretch_miss_is_kept_apart(self):
        print("a stretch row missed")
        run = case_run(figures={"tes_us": [2.6], "trip_fall_mv": [0], "t_window_us": [700], "cpu_s": [1]})
        crossings.judge(run, self.rows)
        self.assertEqual(run.misses, [])
        self.assertEqual(run.problems, [])
        self.assertEqual(run.stretch_misses, ["t_window_us = 700 outside case_window_stretch, at most 400 us"])
        self.assertEqual(crossings.cell_text(run, "t_window_us", self.rows), "700 stretch")
        run = case_run(figures={"tes_us": [2.6], "trip_fall_mv": [0], "t_window_us": [1200], "cpu_s": [1]})
        crossings.judge(run, self.rows)
        self.assertEqual(run.misses, ["t_window_us = 1200 outside case_window, at most 1000 us"])
        self.assertEqual(crossings.cell_text(run, "t_window_us", self.rows), "**1200** out")

    def test_bounds_are_inclusive(self):
        run = case_run(figures={"tes_us": [3.2], "trip_fall_mv": [-30], "t_window_us": [1000], "cpu_s": [1]})
        crossings.judge(run, self.rows)
        self.assertEqual(run.misses, [])


class WorstTest(unittest.TestCase):
    def setUp(self):
        rows = {row.name: row for row in case_rows()}
        self.upper = [rows["case_window"]]
        self.lower = [rows["case_trip"]]
        self.both = [rows["case_tes"]]

    def check_both_orders(self, values, rows, expected):
        judged = [(value, rows) for value in values]
        self.assertEqual(crossings.worst(judged), expected)
        self.assertEqual(crossings.worst(list(reversed(judged))), expected)

    def test_upper_bound_picks_the_greatest(self):
        print("worst against a maximum, both orders")
        self.check_both_orders([400, 700], self.upper, 700)

    def test_lower_bound_picks_the_least(self):
        print("worst against a minimum, both orders")
        self.check_both_orders([-12.5, -4.1], self.lower, -12.5)

    def test_two_bounds_pick_the_nearest(self):
        print("worst between two bounds, both orders")
        # 1.5 is 0.1 us from 1.4; 3.0 is 0.2 us from 3.2
        self.check_both_orders([1.5, 3.0], self.both, 1.5)
        self.check_both_orders([1.7, 3.15], self.both, 3.15)
        # outside beats inside
        self.check_both_orders([3.3, 1.45], self.both, 3.3)

    def test_rows_per_value(self):
        rows = {row.name: row for row in case_rows()}
        judged = [(350, [rows["case_window"], rows["case_window_low"]]), (900, [rows["case_window"]])]
        self.assertEqual(crossings.worst(judged), 350)
        self.assertEqual(crossings.worst(list(reversed(judged))), 350)

    def test_no_limit_no_worst(self):
        self.assertIsNone(crossings.worst([(1.0, []), (2.0, [])]))
        self.assertIsNone(crossings.worst([]))


class CommandTest(unittest.TestCase):
    def test_time_out_ends_the_command(self):
        print("a command past its time-out")
        start = time.monotonic()
        status, _, _, wall = crossings.run_command(["sleep", "20"], 0.5, cwd=HERE)
        self.assertIsNone(status)
        self.assertLess(time.monotonic() - start, 10)
        self.assertGreaterEqual(wall, 0.5)
        run = case_run(made=False)
        crossings.collect(run, status, "", "", 0.5)
        self.assertTrue(run.made)
        self.assertIn("time-out: the command was ended after 0 s", run.problems)

    def test_exit_status_is_kept(self):
        status, stdout, _, _ = crossings.run_command(["sh", "-c", "echo out; exit 3"], 10, cwd=HERE)
        self.assertEqual((status, stdout), (3, "out\n"))

    def test_collect_reads_the_named_folder(self):
        print("figures from the run folder that the command names")
        folder = os.path.relpath(os.path.join(CASES, "crossings_spec"), ROOT)
        stdout = (f"blk_case ss_cold_vb_high: tes_us=2.6451\n"
                  f"Not a sign-off. Schematic of dly_es; runs in {folder}\n")
        run = case_run(made=False)
        run.bench = "blk_other"
        crossings.collect(run, 0, stdout, "", 60)
        self.assertIn(f"0 run folders of blk_other under {folder}, one expected", run.problems)
        # four corner folders under blk_case: the one run that was asked for must be alone
        run = case_run(made=False)
        crossings.collect(run, 0, stdout, "", 60)
        self.assertIn(f"4 run folders of blk_case under {folder}, one expected", run.problems)
        self.assertEqual(run.netlists, "Schematic of dly_es")

    def test_collect_one_folder(self):
        folder = tempfile.mkdtemp(dir=os.path.join(ROOT, "tests"))
        try:
            target = os.path.join(folder, "blk_case", "ss_cold_vb_high")
            shutil.copytree(os.path.join(SPEC, "ss_cold_vb_high"), target)
            stdout = f"Not a sign-off. Schematic of dly_es; runs in {os.path.relpath(folder, ROOT)}\n"
            run = case_run(made=False)
            crossings.collect(run, 0, stdout, "", 60)
            crossings.judge(run, case_rows())
        finally:
            shutil.rmtree(folder)
        self.assertEqual(run.problems, [])
        self.assertEqual(run.figures["cpu_s"], [57.7611])
        self.assertEqual(run.conditions, "ss, 2 v, 0 c, res wcs, cap wcs, hbt wcs")

    def test_failed_status_and_no_folder(self):
        print("signoff sim failed and named no folder")
        run = case_run(made=False)
        crossings.collect(run, 1, "blk_case ss_cold_vb_high: ngspice: Error: unknown subckt\n", "", 60)
        self.assertEqual(run.problems, [
            "signoff sim exited with status 1: blk_case ss_cold_vb_high: ngspice: Error: unknown subckt",
            "signoff sim named no run folder"])


class RecordTest(unittest.TestCase):
    def setUp(self):
        self.config = {
            "corner": [{"name": name, "process": name[:2], "vdd": 2.0, "temp": 0, "res": "wcs", "cap": "wcs",
                        "hbt": "wcs", "params": {"vs": 0.15}} for name in CORNERS],
            "library": {"cells": ["dly_es", "hcmp_n"]},
            "cell": [{"name": "hcmp_n", "layout": "build/layout/hcmp_n.gds"},
                     {"name": "sg13g2_inv_1", "schematic": ""}],
        }
        self.rows = case_rows()

    def test_partial_record_with_a_miss(self):
        print("writing a partial record")
        made = case_run(figures={"tes_us": [3.5], "trip_fall_mv": [-1], "t_window_us": [10], "cpu_s": [57.76]}, at={})
        crossings.judge(made, self.rows)
        runs = [made] + [case_run(corner, made=False, at={}) for corner in CORNERS[1:]]
        for corner in CORNERS:
            other = case_run(corner, made=False, at={})
            other.bench = "blk_other"
            runs.append(other)
        text = crossings.write_record(self.config, "crossings/case.toml", runs, self.rows, "abc1234")
        lines = text.splitlines()
        self.assertIn("crossings/run.py", lines[0])
        self.assertIn("This record is partial: it holds 1 of the 8 runs", text)
        self.assertIn("     - **3.5** out", lines)
        self.assertIn("     - not run", lines)
        self.assertIn("     - 57.8", lines)
        self.assertIn("- blk_case at ss_cold_vb_high: tes_us = 3.5 outside case_tes, 1.4 to 3.2 us", lines)
        self.assertIn("- blk_case at ff_hot_vb_low, ss_rc_fast, ff_rc_slow", lines)
        self.assertIn("- blk_other at ss_cold_vb_high, ff_hot_vb_low, ss_rc_fast, ff_rc_slow", lines)
        # a bench with no run gets no table
        self.assertNotIn("blk_other", lines)
        # cpu_s sits in the table of runs, not among the figures
        self.assertEqual(lines.count("   * - cpu_s"), 0)
        self.assertIn("extracted layouts of hcmp_n", text)
        self.assertIn("``abc1234``", text)

    def test_whole_clean_record(self):
        tes = [2.0, 2.9, 2.5, 2.2]
        runs = [case_run(corner, figures={"tes_us": [tes[index]], "trip_fall_mv": [-1], "t_window_us": [10],
                                          "cpu_s": [5]}) for index, corner in enumerate(CORNERS)]
        for run in runs:
            crossings.judge(run, self.rows)
        text = crossings.write_record(self.config, "crossings/case.toml", runs, self.rows)
        self.assertNotIn("partial", text)
        self.assertNotIn("Not run", text)
        self.assertIn("No run of the 4 made failed, and no figure missed a row's limit.", text)
        # the worst tES over the crossings is 2.9 us, 0.3 us from the 3.2 us bound
        self.assertIn("     - 2.9\n   * - trip_fall_mv", text)

    def test_failed_run_is_listed(self):
        run = case_run(figures={}, at={})
        run.problems = ["ngspice stopped: tran simulation(s) aborted"]
        crossings.judge(run, self.rows)
        runs = [run] + [case_run(corner, made=False, at={}) for corner in CORNERS[1:]]
        text = crossings.write_record(self.config, "crossings/case.toml", runs, self.rows)
        self.assertIn("- blk_case at ss_cold_vb_high: ngspice stopped: tran simulation(s) aborted", text)
        self.assertIn("- blk_case at ss_cold_vb_high: figure cpu_s missing", text)
        self.assertIn("- blk_case at ss_cold_vb_high: figure t_window_us missing (rows case_window, "
                      "case_window_stretch, case_window_low)", text)
        self.assertIn("     - missing", text)


class ConfigurationTest(unittest.TestCase):
    def test_plan_of_the_crossings(self):
        print("the runs that the crossings configuration plans")
        path = os.path.join(ROOT, crossings.CONFIG)
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        corners = {corner["name"]: corner for corner in config["corner"]}
        self.assertEqual(set(corners), set(CORNERS))
        self.assertEqual((corners["ss_cold_vb_high"]["process"], corners["ss_cold_vb_high"]["temp"],
                          corners["ss_cold_vb_high"]["vdd"], corners["ss_cold_vb_high"]["res"],
                          corners["ss_cold_vb_high"]["params"]["vs"]), ("ss", 0, 2.0, "wcs", 0.15))
        self.assertEqual((corners["ff_hot_vb_low"]["process"], corners["ff_hot_vb_low"]["temp"],
                          corners["ff_hot_vb_low"]["vdd"], corners["ff_hot_vb_low"]["cap"],
                          corners["ff_hot_vb_low"]["params"]["vs"]), ("ff", 70, 1.6, "bcs", 0.5))
        self.assertEqual((corners["ss_rc_fast"]["process"], corners["ss_rc_fast"]["res"], corners["ss_rc_fast"]["vdd"]),
                         ("ss", "bcs", 1.6))
        self.assertEqual((corners["ff_rc_slow"]["process"], corners["ff_rc_slow"]["cap"], corners["ff_rc_slow"]["vdd"]),
                         ("ff", "wcs", 2.0))
        runs = crossings.plan(config, crossings.CONFIG, crossings.FOLDER)
        benches = [bench["name"] for bench in config["bench"]]
        self.assertEqual(len(runs), 4 * (len(benches) + 1))
        self.assertEqual(len({run.folder for run in runs}), len(runs))
        wake = [run for run in runs if run.bench == "wake"]
        self.assertEqual(sorted({run.at["vo0"] for run in wake}), ["0.8", "1.0"])
        self.assertIn("--at", wake[0].command)
        self.assertIn("load_step", benches)
        with open(os.path.join(ROOT, "signoff", "slcr.toml"), "rb") as handle:
            signoff_config = tomllib.load(handle)
        blocks = [bench["name"] for bench in signoff_config["bench"] if bench["name"].startswith("blk_")]
        self.assertEqual(sorted(name for name in benches if name.startswith("blk_")), sorted(blocks))
        self.assertEqual(config["library"], signoff_config["library"])
        self.assertEqual(config["cell"], signoff_config["cell"])

    def test_rows_of_the_project(self):
        rows = crossings.load_rows(sorted(os.path.join(ROOT, "signoff", name)
                                          for name in os.listdir(os.path.join(ROOT, "signoff"))
                                          if name.endswith(".toml")))
        by_name = {row.name: row for row in rows}
        self.assertEqual(by_name["tr_rise"].high, 25)
        self.assertEqual(by_name["cp_ld_trip_fall"].low, -30)
        self.assertEqual(by_name["wake"].at, {"vo0": [0.8, 1.0]})

    def test_unknown_bench_is_refused(self):
        self.assertEqual(crossings.main(["--bench", "no_such_bench", "--record", os.devnull]), 2)
        os.chdir(ROOT)


if __name__ == "__main__":
    unittest.main()
