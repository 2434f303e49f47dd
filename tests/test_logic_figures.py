import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import logic_figures  # noqa: E402

RUN = os.path.join(ROOT, "tests", "cases", "seq_run")


def run(folder, *cases):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = logic_figures.main([folder, *cases])
    return status, out.getvalue(), err.getvalue()


class LogicFiguresTest(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.mkdtemp()
        self.folder = os.path.join(self.scratch, "run")
        shutil.copytree(RUN, self.folder)

    def tearDown(self):
        shutil.rmtree(self.scratch)

    def write(self, name, text):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(text)

    def assertRefused(self, message, *cases):
        status, out, err = run(self.folder, *(cases or ("nominal", "dead")))
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn(message, err)

    def test_known_counts(self):
        status, out, _ = run(self.folder, "nominal", "dead")
        self.assertEqual(status, 0)
        self.assertIn("failures_icarus = 1\n", out)
        self.assertIn("failures_verilator = 2\n", out)
        self.assertIn("failures = 3\n", out)
        self.assertIn("unknown_outputs = 2\n", out)
        self.assertIn("cases = 2\n", out)

    def test_result_and_misses_listed(self):
        _, out, _ = run(self.folder, "nominal", "dead")
        self.assertIn("icarus    case dead ", out)
        self.assertIn("verilator   dead: code 0 read in normal mode", out)
        self.assertNotIn("Fatal", out)

    def test_case_order_does_not_matter(self):
        first = run(self.folder, "nominal", "dead")[1].splitlines()[-5:]
        second = run(self.folder, "dead", "nominal")[1].splitlines()[-5:]
        self.assertEqual(first, second)

    def test_crash_without_figure_fails(self):
        self.write("dead/verilator.log", "%Error: tupref_trim_tb.sv:12: syntax error\n")
        self.assertRefused("0 lines of failures")

    def test_nonzero_status_with_no_failure_fails(self):
        self.write("nominal/icarus.status", "139\n")
        self.assertRefused("exit status 139 with failures = 0")

    def test_zero_status_with_failures_fails(self):
        self.write("dead/icarus.status", "0\n")
        self.assertRefused("exit status 0 with failures = 1")

    def test_garbled_count_fails(self):
        self.write("nominal/icarus.log", "case nominal kept code 31\nfailures = none\n")
        self.assertRefused("not a count")

    def test_repeated_count_fails(self):
        self.write("nominal/icarus.log", "case nominal kept code 31\nfailures = 0\nfailures = 0\n")
        self.assertRefused("2 lines of failures")

    def test_missing_result_line_fails(self):
        self.write("nominal/verilator.log", "failures = 0\n")
        self.assertRefused("0 result lines for case nominal")

    def test_garbled_status_fails(self):
        self.write("nominal/verilator.status", "done\n")
        self.assertRefused("not an exit status")

    def test_missing_case_fails(self):
        self.assertRefused("missing", "nominal", "top_code")

    def test_missing_reset_log_fails(self):
        os.remove(os.path.join(self.folder, "reset.log"))
        self.assertRefused("reset.log: missing")

    def test_missing_folder_fails(self):
        status, out, err = run(os.path.join(self.scratch, "no_such_run"), "nominal")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("missing", err)


if __name__ == "__main__":
    unittest.main()
