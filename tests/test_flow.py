"""Tests of rtl/flow.py: the router's final count and the timer's slack, read from real logs."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "rtl"))
import flow  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class RouteViolationsTest(unittest.TestCase):
    def test_clean_route_after_three_iterations(self):
        print("checking a route whose count falls 25, 2, 1, 0")
        self.assertEqual(flow.route_violations(read("flow_route_clean.log"), ""), 0)

    def test_route_stopped_with_two_violations(self):
        print("checking a route stopped after one iteration with two violations")
        self.assertEqual(flow.route_violations(read("flow_route_two.log"), read("flow_route_two_drc.rpt")), 2)

    def test_report_that_disagrees_fails(self):
        print("checking a DRC report that lists fewer violations than the log counts")
        report = read("flow_route_two_drc.rpt").split("violation type:", 2)
        with self.assertRaises(flow.FlowError):
            flow.route_violations(read("flow_route_two.log"), "violation type:" + report[1])
        with self.assertRaises(flow.FlowError):
            flow.route_violations(read("flow_route_clean.log"), read("flow_route_two_drc.rpt"))

    def test_missing_or_garbled_count_fails(self):
        print("checking logs without a readable final count")
        text = read("flow_route_clean.log")
        with self.assertRaises(flow.FlowError):
            flow.route_violations("", "")
        with self.assertRaises(flow.FlowError):
            flow.route_violations(text.replace("Number of violations = 0.", "Number of violations = ."), "")
        # a crash in the last iteration leaves a count without the router's closing line
        with self.assertRaises(flow.FlowError):
            flow.route_violations(text.replace("[INFO DRT-0198] Complete detail routing.", ""), "")


class SlackTest(unittest.TestCase):
    def setUp(self):
        self.text = read("flow_slack.log")

    def test_known_slacks(self):
        print("checking the slack of the routed ctl at both corners")
        found = flow.slacks(self.text)
        self.assertEqual(found, {("slow", "max"): 3.5896, ("slow", "min"): None,
                                 ("fast", "max"): 6.2058, ("fast", "min"): None})
        self.assertEqual(flow.worst_slack(found), 3.5896)

    def test_worst_in_both_orders_and_negative(self):
        print("checking the worst slack with the corners' values swapped and negative")
        swapped = self.text.replace("3.5896   slack", "X   slack").replace("6.2058   slack", "3.5896   slack")
        swapped = swapped.replace("X   slack", "6.2058   slack")
        found = flow.slacks(swapped)
        self.assertEqual(found[("fast", "max")], 3.5896)
        self.assertEqual(flow.worst_slack(found), 3.5896)
        violated = self.text.replace("6.2058   slack (MET)", "-0.0125   slack (VIOLATED)")
        self.assertEqual(flow.worst_slack(flow.slacks(violated)), -0.0125)

    def test_hold_slack_counts_when_present(self):
        print("checking a hold slack below the setup slacks")
        block = "== fast min\nNo paths found.\n"
        self.assertIn(block, self.text)
        with_hold = self.text.replace(block, "== fast min\n                                        0.0210   slack (MET)\n")
        self.assertEqual(flow.worst_slack(flow.slacks(with_hold)), 0.021)

    def test_missing_or_garbled_report_fails(self):
        print("checking reports that cannot be read")
        broken = [
            "",
            self.text.replace("== fast max\n", ""),
            self.text.replace("3.5896   slack (MET)", "3,5896   slack (MET)"),
            self.text.replace("3.5896   slack (MET)", "No paths found."),
            self.text.replace("cuts taken into the netlist: 22", "cuts taken into the netlist: 0"),
            self.text.replace("== setup done\n", ""),
            self.text.replace("== setup\n", "== setup\nWarning: There are 2 combinational loops in the design.\n"),
            self.text + "== slow max\nNo paths found.\n",
        ]
        for text in broken:
            with self.assertRaises(flow.FlowError):
                flow.slacks(text)


if __name__ == "__main__":
    unittest.main()
