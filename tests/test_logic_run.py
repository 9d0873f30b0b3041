"""Tests of the logic bench's reading of its testbench output."""

import importlib.util
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))

# load by path: crossings/run.py is imported as 'run' by another test
spec = importlib.util.spec_from_file_location("logic_run", os.path.join(HERE, "logic", "run.py"))
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case_text():
    with open(os.path.join(HERE, "cases", "logic_tb_output.txt")) as case:
        return case.read()


class ReadCountsTest(unittest.TestCase):
    def test_known_counts(self):
        print("failures and checks of a finished run")
        self.assertEqual(run.read_counts(case_text()), (3, 1207))

    def test_counts_in_either_order(self):
        text = case_text().replace("failures = 3\nchecks = 1207", "checks = 1207\nfailures = 3")
        self.assertEqual(run.read_counts(text), (3, 1207))

    def test_unfinished_run_fails(self):
        print("a run that stopped before its counts")
        text = case_text().split("failures =")[0]
        with self.assertRaises(ValueError):
            run.read_counts(text)

    def test_missing_checks_fails(self):
        text = case_text().replace("checks = 1207\n", "")
        with self.assertRaises(ValueError):
            run.read_counts(text)

    def test_garbled_count_fails(self):
        for garbled in ("failures = x3", "failures = 3.5", "failures = -3"):
            with self.subTest(garbled=garbled):
                with self.assertRaises(ValueError):
                    run.read_counts(case_text().replace("failures = 3", garbled))

    def test_count_printed_twice_fails(self):
        with self.assertRaises(ValueError):
            run.read_counts(case_text() + "failures = 0\n")

    def test_no_checks_fails(self):
        with self.assertRaises(ValueError):
            run.read_counts(case_text().replace("checks = 1207", "checks = 0"))


if __name__ == "__main__":
    unittest.main()
