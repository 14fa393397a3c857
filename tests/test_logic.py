# ==============================================================================
# test_logic.py  Corner table and result lines of the logic testbenches
# ==============================================================================

import io
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

from talro import logic
from talro.logic import LogicError

TABLE = """\
# timing in ps
corner   stage_rise  ripple0
typical        30.2      250
slow           48.0      420   # comment
"""

BENCH_OUTPUT = """\
typical: a0 count 14, ring period 1900.3 ps
failed: count alone: st_pass 0 for count 14 in window 14 to 14
failed: low at count: st_pass 0 for count 14 in window 14 to 16
failures = 2
bench.sv:10: $finish called at 100 (1fs)
"""

# A stand-in for the testbench, which prints a fixed result for any corner.
STAND_IN = """\
module stand_in;
    initial begin
        $display("failed: %s", "first");
        $display("failed: %s", "second");
        $display("failures = %0d", 2);
        $finish;
    end
endmodule
"""

# ------------------------------------------------------------------------------
# Corner table
# ------------------------------------------------------------------------------


class CornerTable(unittest.TestCase):

    def test_known_table(self):
        self.assertEqual(logic.read_corners(TABLE), [
            ("typical", ["+stage_rise=30.2", "+ripple0=250"]),
            ("slow", ["+stage_rise=48.0", "+ripple0=420"]),
        ])

    def test_repository_table(self):
        corners = logic.read_corners(logic.CORNERS.read_text())
        self.assertEqual([name for name, _ in corners], ["typical", "slow", "fast"])

    def test_missing_column(self):
        with self.assertRaisesRegex(LogicError, "columns"):
            logic.read_corners(TABLE.replace("420", ""))

    def test_word_for_number(self):
        with self.assertRaisesRegex(LogicError, "not a number"):
            logic.read_corners(TABLE.replace("420", "fast"))

    def test_missing_header(self):
        with self.assertRaisesRegex(LogicError, "header"):
            logic.read_corners("typical 30.2 250\n")

    def test_corner_twice(self):
        with self.assertRaisesRegex(LogicError, "twice"):
            logic.read_corners(TABLE.replace("slow", "typical"))

    def test_no_corner(self):
        with self.assertRaisesRegex(LogicError, "no corner"):
            logic.read_corners("corner stage_rise\n")


# ------------------------------------------------------------------------------
# Result lines
# ------------------------------------------------------------------------------


class ResultLines(unittest.TestCase):

    def test_known_output(self):
        failures, lines = logic.figure_with_report(BENCH_OUTPUT, "failures", "failed:")
        self.assertEqual(failures, 2)
        self.assertEqual(len(lines), 2)

    def test_missing_figure(self):
        text = BENCH_OUTPUT.replace("failures = 2\n", "")
        with self.assertRaisesRegex(LogicError, "no 'failures = N'"):
            logic.read_figure(text, "failures")

    def test_garbled_figure(self):
        for garbled in ("failures = two", "failures = -2", "failures = 2 3", "failures ="):
            with self.subTest(garbled=garbled):
                with self.assertRaises(LogicError):
                    logic.read_figure(BENCH_OUTPUT.replace("failures = 2", garbled),
                                      "failures")

    def test_figure_twice(self):
        with self.assertRaisesRegex(LogicError, "2 'failures' lines"):
            logic.read_figure(BENCH_OUTPUT + "failures = 0\n", "failures")

    def test_figure_against_report(self):
        text = BENCH_OUTPUT.replace("failures = 2", "failures = 3")
        with self.assertRaisesRegex(LogicError, "2 'failed:' lines"):
            logic.figure_with_report(text, "failures", "failed:")


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------


class IcarusRuns(unittest.TestCase):

    def run_bench(self, source, table=TABLE):
        with tempfile.TemporaryDirectory() as folder:
            bench = Path(folder) / "stand_in.sv"
            bench.write_text(source)
            corners = Path(folder) / "corners.txt"
            corners.write_text(table)
            output = io.StringIO()
            with redirect_stdout(output):
                logic.logic_bench(folder, corners_path=corners, sources=(bench,))
            return output.getvalue()

    def test_sum_over_corners(self):
        output = self.run_bench(STAND_IN)
        self.assertIn("typical: failed: first\n", output)
        self.assertIn("slow: failed: second\n", output)
        self.assertTrue(output.endswith("failures = 4\n"))

    def test_compile_error(self):
        with self.assertRaisesRegex(LogicError, "iverilog"):
            self.run_bench(STAND_IN.replace("endmodule", ""))

    def test_crash(self):
        with self.assertRaisesRegex(LogicError, "exited with"):
            self.run_bench(STAND_IN.replace("$finish;", "$fatal(1);"))

    def test_no_result(self):
        with self.assertRaisesRegex(LogicError, "no 'failures = N'"):
            self.run_bench(STAND_IN.replace('$display("failures = %0d", 2);', ""))

    def test_reset_known_output(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = Path(folder) / "stand_in.sv"
            bench.write_text(STAND_IN.replace("failed", "unknown")
                                     .replace("failures", "unknown_outputs"))
            output = io.StringIO()
            with redirect_stdout(output):
                logic.logic_reset(folder, sources=(bench,))
        self.assertEqual(output.getvalue(),
                         "unknown: first\nunknown: second\nunknown_outputs = 2\n")

    def test_missing_source(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(LogicError, "missing source"):
                logic.logic_bench(folder, sources=(Path(folder) / "absent.sv",))

    def test_missing_table(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(LogicError, "corner table"):
                logic.logic_bench(folder, corners_path=Path(folder) / "absent.txt")

    def test_command_prints_no_figure_on_error(self):
        with tempfile.TemporaryDirectory() as folder:
            corners = Path(folder) / "corners.txt"
            corners.write_text(TABLE.replace("420", ""))
            output, error = io.StringIO(), io.StringIO()
            with mock.patch.object(logic, "CORNERS", corners), \
                 redirect_stdout(output), redirect_stderr(error):
                status = logic.main(["bench", "--folder", folder])
        self.assertEqual(status, 1)
        self.assertNotIn("failures =", output.getvalue())
        self.assertIn("columns", error.getvalue())
