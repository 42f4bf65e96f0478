#!/usr/bin/env python3
"""Tests of flow/figures.py on reports of a flow run kept in tests/cases/flow_*."""

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def run(timing="flow_timing_ref.log", route="flow_route_ref.json", power="flow_power_ref.log",
        finish="flow_finish_ref.json"):
    paths = [case(name) for name in (timing, route, power, finish)]
    return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "figures.py"), *paths],
                          capture_output=True, text=True)


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


class KnownAnswer(unittest.TestCase):
    def test_figures(self):
        result = run()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = printed(result.stdout)
        self.assertEqual(set(values), {"setup_slack_ns", "hold_slack_ns", "route_violations", "logic_ua"})
        # worst of the two corners: setup at slow, hold at fast
        self.assertAlmostEqual(values["setup_slack_ns"], 294.216, places=3)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.1064, places=4)
        self.assertEqual(values["route_violations"], 0)
        # 3.1204 uW from 1.8 V
        self.assertAlmostEqual(values["logic_ua"], 1.7336, places=3)

    def test_counts(self):
        result = run()
        self.assertIn("cells 1533, taps 319, flops 216, gates 12, clock buffers 44", result.stdout)

    def test_diode_pins_need_no_activity(self):
        with open(case("flow_power_ref.log")) as handle:
            self.assertAlmostEqual(figures.total_power(handle.read()), 3.1204e-6, delta=1e-10)


class BadReports(unittest.TestCase):
    def assert_fails(self, message, **paths):
        result = run(**paths)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(message, result.stderr)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_power_report(self):
        self.assert_fails("No such file", power="flow_power_absent.log")

    def test_garbled_total(self):
        self.assert_fails("Total rows", power="flow_power_garbled.log")

    def test_pin_without_activity(self):
        self.assert_fails("tick_gate/CLK", power="flow_power_unannotated.log")

    def test_missing_corner(self):
        self.assert_fails("no hold slack for corner fast", timing="flow_timing_missing.log")

    def test_empty_timing_graph(self):
        self.assert_fails("hold slack at fast", timing="flow_timing_empty.log")

    def test_missing_route_count(self):
        self.assert_fails("detailed-route violations", route="flow_route_missing.json")

    def test_route_log_in_place_of_metrics(self):
        self.assert_fails("flow_timing_ref.log", route="flow_timing_ref.log")


class RunFolder(unittest.TestCase):
    def test_refuses_the_repository(self):
        env = dict(os.environ, SIGNOFF_DIR=os.path.join(ROOT, "rtl"), FLOW_HOME="/nonexistent")
        result = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh")], env=env,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("inside the repository", result.stderr)


if __name__ == "__main__":
    unittest.main()
