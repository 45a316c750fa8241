"""Tests for the reading of bounce margin runs in crossings/bounce_margin.py."""
import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "crossings" / "bounce_margin.py"
spec = importlib.util.spec_from_file_location("bounce_margin", SCRIPT)
bounce_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bounce_margin)


def record(figures, trials=(), error=""):
    return {"folder": "build/x", "figures": figures, "trials": list(trials), "error": error,
            "wall_s": 1, "cpu_s": 1, "check": None, "fine": None}


class ResultTest(unittest.TestCase):
    def test_overdrive_figure(self):
        text, value = bounce_margin.search_result(
            record({"least_overdrive_mv": 1.875, "least_overdrive_step_mv": 0.625}), "overdrive")
        self.assertEqual(value, 1.875)
        self.assertTrue(text.startswith("1.88"))

    def test_bound_not_reached(self):
        text, value = bounce_margin.search_result(record({"largest_bounce_beyond_mv": 600}), "bounce")
        self.assertEqual((text, value), (">600", 600))

    def test_error_has_no_value(self):
        text, value = bounce_margin.search_result(record({}, error="signoff sim exit 1"), "bounce")
        self.assertEqual((text, value), ("signoff sim exit 1", None))

    def test_missing_figure_has_no_value(self):
        self.assertIsNone(bounce_margin.search_result(record({"trials": 3}), "overdrive")[1])

    def test_denser_search_replaces_figure(self):
        coarse = record({"largest_bounce_mv": 396, "largest_bounce_step_mv": 7})
        coarse["fine"] = record({"largest_bounce_mv": 340, "largest_bounce_step_mv": 7})
        self.assertEqual(bounce_margin.search_result(coarse, "bounce")[1], 340)


class FailureTest(unittest.TestCase):
    trials = [
        "trial 1: overdrive 10 mV bounce 150 mV passes",
        "trial 2: overdrive 10 mV bounce 600 mV fails in run 9 with 0 extra and 48 missed",
        "trial 3: overdrive 10 mV bounce 375 mV fails in run 12 with 10 extra and 10 missed",
        "trial 4: overdrive 10 mV bounce 262.5 mV passes",
    ]

    def test_smallest_failing_bounce_in_either_order(self):
        for trials in (self.trials, list(reversed(self.trials))):
            failure = bounce_margin.nearest_failure(record({}, trials), "bounce")
            self.assertEqual(failure["value"], 375)
            self.assertEqual((failure["kind"], failure["shape"]),
                             ("both rails up", "a step held from the falling decision"))
            self.assertEqual((failure["extra"], failure["missed"]), (10, 10))

    def test_largest_failing_overdrive(self):
        trials = ["trial 1: overdrive 1.25 mV bounce 150 mV fails in run 1 with 2 extra and 0 missed",
                  "trial 2: overdrive 2.5 mV bounce 150 mV fails in run 3 with 2 extra and 0 missed"]
        failure = bounce_margin.nearest_failure(record({}, trials), "overdrive")
        self.assertEqual((failure["value"], failure["kind"]), (2.5, "VDDA down"))

    def test_garbled_trial_fails(self):
        trials = ["trial 1: overdrive ten mV bounce 150 mV fails in run 1 with 2 extra and 0 missed"]
        with self.assertRaises(ValueError):
            bounce_margin.nearest_failure(record({}, trials), "overdrive")


class ReportTest(unittest.TestCase):
    def test_report_without_records_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            env = dict(os.environ)
            code = ("import importlib.util, sys, pathlib; s = importlib.util.spec_from_file_location('b', sys.argv[1]); "
                    "m = importlib.util.module_from_spec(s); s.loader.exec_module(m); "
                    "m.RECORDS = pathlib.Path(sys.argv[2]) / 'records.json'; sys.argv = ['x', '--report']; m.main()")
            result = subprocess.run([sys.executable, "-c", code, str(SCRIPT), folder], env=env,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("missing", result.stderr)


if __name__ == "__main__":
    unittest.main()
