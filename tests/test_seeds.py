"""Tests of tools/seeds.py on small run folders with known figures."""

import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import seeds  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TRIM = ["--figures", "err_mv,converged,delta_mv,kept_code", "--max", "err_mv=3", "--min", "converged=1",
        "--magnitude", "err_mv"]


def run(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = seeds.main(list(arguments))
    return status, out.getvalue(), err.getvalue()


class SeedsTest(unittest.TestCase):

    def test_statistics_known_answer(self):
        least, greatest, mean, sigma = seeds.statistics([-1.0, -6.0, 1.0])
        self.assertEqual((least, greatest), (-6.0, 1.0))
        self.assertAlmostEqual(mean, -2.0)
        self.assertAlmostEqual(sigma, 3.605551, places=5)

    def test_statistics_any_order(self):
        for values in ([-1.0, -6.0, 1.0], [1.0, -1.0, -6.0], [-6.0, 1.0, -1.0]):
            self.assertAlmostEqual(seeds.statistics(values)[3], 3.605551, places=5)

    def test_run_lists_every_miss(self):
        status, out, _ = run(os.path.join(CASES, "seeds_run"), "trim", *TRIM)
        self.assertEqual(status, 1)
        self.assertIn("delta_mv: least -6, greatest 1, mean -2, sigma 3.606", out)
        self.assertIn("err_mv: worst magnitude 4", out)
        self.assertIn("miss: tt sample 2: err_mv = 4 above 3", out)
        self.assertIn("miss: tt sample 3: converged = 0 below 1; no value for kept_code", out)
        self.assertNotIn("sample 1:", out)
        self.assertIn("misses = 2", out)

    def test_swept_run_folders(self):
        # A row swept with at = {...} names its folders CORNER_PARAMETER_VALUE_sample_N.
        status, out, _ = run(os.path.join(CASES, "seeds_swept"), "powerup", "--figures",
                             "ready_ms,ready_error_mv", "--max", "ready_ms=10", "--max", "ready_error_mv=1")
        self.assertEqual(status, 1)
        self.assertIn("corner slow_tramp_1e-06: 2 samples", out)
        self.assertIn("corner slow_tramp_0.001: 1 samples", out)
        self.assertIn("ready_ms: least 0.6, greatest 13.4, mean 7, sigma 9.051", out)
        self.assertIn("miss: slow_tramp_1e-06 sample 2: ready_error_mv = 1.4 above 1; ready_ms = 13.4 above 10", out)
        self.assertIn("misses = 1", out)

    def test_no_miss_passes(self):
        status, out, _ = run(os.path.join(CASES, "seeds_run"), "trim", "--figures", "delta_mv")
        self.assertEqual(status, 0)
        self.assertIn("misses = 0", out)

    def test_garbled_value_fails(self):
        status, out, err = run(os.path.join(CASES, "seeds_garbled"), "trim", *TRIM)
        self.assertEqual(status, 1)
        self.assertIn("not a number", err)
        self.assertEqual(out, "")

    def test_missing_samples_fail(self):
        for folder in ("seeds_empty", "no_such_run"):
            status, out, err = run(os.path.join(CASES, folder), "trim", *TRIM)
            self.assertEqual(status, 1)
            self.assertEqual(out, "")
            self.assertTrue(err)


if __name__ == "__main__":
    unittest.main()
