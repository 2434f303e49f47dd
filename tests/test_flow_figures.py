import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import flow_figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SLACK = os.path.join(CASES, "flow_slack.txt")
ROUTE = os.path.join(CASES, "flow_route.json")


def run(slack, route):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = flow_figures.main([slack, route])
    return status, out.getvalue(), err.getvalue()


class FlowFiguresTest(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.scratch.cleanup()

    def scratch_file(self, name, text):
        path = os.path.join(self.scratch.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def assertRefused(self, slack, route, message):
        status, out, err = run(slack, route)
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn(message, err)

    def test_known_figures(self):
        status, out, _ = run(SLACK, ROUTE)
        self.assertEqual(status, 0)
        self.assertIn("slack_slow_ns = 1.3886\n", out)
        self.assertIn("slack_fast_ns = -0.2500\n", out)
        self.assertIn("route_violations = 3\n", out)

    def test_worst_check_in_either_order(self):
        # Hold is the worse at slow and setup at fast; reversing the lines changes neither.
        with open(SLACK) as handle:
            lines = handle.read().splitlines()
        reversed_log = self.scratch_file("reversed.txt", "\n".join(reversed(lines)) + "\n")
        self.assertEqual(flow_figures.slacks(reversed_log), {"slow": 1.3886232556869234, "fast": -0.25})

    def test_missing_check_fails(self):
        log = self.scratch_file("slack.txt", "worst slow setup 70.6\nworst slow hold 1.3\nworst fast setup 76.8\n")
        self.assertRefused(log, ROUTE, "no slack for fast hold")

    def test_garbled_slack_fails(self):
        log = self.scratch_file("slack.txt", "worst slow setup 70.6\nworst slow hold INF\n"
                                "worst fast setup 76.8\nworst fast hold 0.1\n")
        self.assertRefused(log, ROUTE, "slow hold slack is INF")
        log = self.scratch_file("slack.txt", "worst slow setup 1e+30\nworst slow hold 1.3\n"
                                "worst fast setup 76.8\nworst fast hold 0.1\n")
        self.assertRefused(log, ROUTE, "no constrained path")
        log = self.scratch_file("slack.txt", "worst slow setup 70.6\nworst slow hold 1.3ns\n"
                                "worst fast setup 76.8\nworst fast hold 0.1\n")
        self.assertRefused(log, ROUTE, "not a number")

    def test_repeated_slack_fails(self):
        log = self.scratch_file("slack.txt", "worst slow setup 70.6\nworst slow hold 1.3\nworst slow hold 0.2\n"
                                "worst fast setup 76.8\nworst fast hold 0.1\n")
        self.assertRefused(log, ROUTE, "slow hold given twice")

    def test_missing_inputs_fail(self):
        self.assertRefused(os.path.join(self.scratch.name, "none.txt"), ROUTE, "missing")
        self.assertRefused(SLACK, os.path.join(self.scratch.name, "none.json"), "missing")

    def test_route_without_count_fails(self):
        route = self.scratch_file("route.json", '{"detailedroute__route__drc_errors__iter:0": 4}\n')
        self.assertRefused(SLACK, route, "no count")
        route = self.scratch_file("route.json", '{"detailedroute__route__drc_errors": "0"}\n')
        self.assertRefused(SLACK, route, "no count")
        route = self.scratch_file("route.json", '{"detailedroute__route__drc_errors": 0,\n')
        self.assertRefused(SLACK, route, "not JSON")


if __name__ == "__main__":
    unittest.main()
