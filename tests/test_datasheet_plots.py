import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import datasheet_plots  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


class RunFolder(unittest.TestCase):
    def test_one_folder_among_runs(self):
        with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            os.makedirs(os.path.join(second, "spec", "psrr", "tt"))
            found = datasheet_plots.run_folder([first, second], "psrr", "tt")
            self.assertEqual(found, os.path.join(second, "spec", "psrr", "tt"))

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as run:
            with self.assertRaises(ValueError):
                datasheet_plots.run_folder([run], "psrr", "tt")

    def test_folder_in_two_runs_fails(self):
        with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            for run in (first, second):
                os.makedirs(os.path.join(run, "spec", "psrr", "tt"))
            with self.assertRaises(ValueError):
                datasheet_plots.run_folder([first, second], "psrr", "tt")


class Curves(unittest.TestCase):
    def test_filter_curve_from_a_run(self):
        with tempfile.TemporaryDirectory() as run, tempfile.TemporaryDirectory() as out:
            for corner in datasheet_plots.CORNERS:
                folder = os.path.join(run, "spec", "filter", corner)
                os.makedirs(folder)
                with open(os.path.join(folder, "filter.txt"), "w") as handle:
                    handle.write(open(os.path.join(CASES, "measure_f3db.txt")).read())
            datasheet_plots.filter_transfer([run], out)
            self.assertTrue(os.path.getsize(os.path.join(out, "filter.png")) > 0)

    def test_garbled_curve_fails(self):
        with tempfile.TemporaryDirectory() as run, tempfile.TemporaryDirectory() as out:
            for corner in datasheet_plots.CORNERS:
                folder = os.path.join(run, "spec", "filter", corner)
                os.makedirs(folder)
                with open(os.path.join(folder, "filter.txt"), "w") as handle:
                    handle.write(open(os.path.join(CASES, "measure_bad_text.txt")).read())
            with self.assertRaises(ValueError):
                datasheet_plots.filter_transfer([run], out)

    def test_missing_runs_fail_the_command(self):
        with tempfile.TemporaryDirectory() as run, tempfile.TemporaryDirectory() as out:
            status = datasheet_plots.main(["--runs", run, "--trim", run, "--drift", run, "--out", out])
            self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
