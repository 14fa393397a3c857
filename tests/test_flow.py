# ==============================================================================
# test_flow.py  Flow figures from known router and timer reports
# ==============================================================================

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from talro import flow_report

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return str(CASES / name)


def slack_text(corner, setup, hold):
    return f"corner         = {corner}\nsetup_slack_ns = {setup:.4f}\nhold_slack_ns  = {hold:.4f}\n"


def command(drc, log, slacks):
    output, error = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(error):
        status = flow_report.main(["--drc", drc, "--route-log", log, *slacks])
    return status, output.getvalue(), error.getvalue()


class Folder(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

class Routing(Folder):

    def test_known_markers(self):
        self.assertEqual(flow_report.route_markers(Path(case("flow_route_drc.rpt")).read_text()), 4)

    def test_markers_and_antennas_add(self):
        # Four router markers and two antenna nets after the last repair. The
        # earlier counts in the log (11 markers, 3 nets) must not be taken.
        status, output, _ = command(case("flow_route_drc.rpt"), case("flow_route.log"),
                                    [case("flow_slack_slow.txt"), case("flow_slack_fast.txt")])
        self.assertEqual(status, 0)
        self.assertIn("violations = 6\n", output)

    def test_clean_route(self):
        empty = self.write("5_route_drc.rpt", "")
        status, output, _ = command(empty, case("flow_route_clean.log"),
                                    [case("flow_slack_slow.txt"), case("flow_slack_fast.txt")])
        self.assertEqual(status, 0)
        self.assertIn("violations = 0\n", output)

    def test_truncated_marker(self):
        with self.assertRaises(flow_report.FlowReportError):
            flow_report.route_markers(Path(case("flow_route_drc_garbled.rpt")).read_text())

    def test_marker_without_box(self):
        lines = Path(case("flow_route_drc.rpt")).read_text().splitlines()
        del lines[2]
        with self.assertRaises(flow_report.FlowReportError):
            flow_report.route_markers("\n".join(lines + lines[:1]) + "\n")

    def test_report_and_log_disagree(self):
        # The clean log's router ends at 0, against four markers.
        status, output, error = command(case("flow_route_drc.rpt"), case("flow_route_clean.log"),
                                        [case("flow_slack_slow.txt"), case("flow_slack_fast.txt")])
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertIn("markers", error)

    def test_log_without_router(self):
        text = "".join(line for line in Path(case("flow_route_clean.log")).read_text().splitlines(True)
                       if "DRT-0199" not in line)
        with self.assertRaises(flow_report.FlowReportError):
            flow_report.route_log_counts(text)

    def test_log_without_antenna_check(self):
        text = "".join(line for line in Path(case("flow_route_clean.log")).read_text().splitlines(True)
                       if "ANT-0002" not in line)
        with self.assertRaises(flow_report.FlowReportError):
            flow_report.route_log_counts(text)

    def test_missing_report(self):
        missing = os.path.join(self.folder.name, "5_route_drc.rpt")
        status, output, error = command(missing, case("flow_route_clean.log"),
                                        [case("flow_slack_slow.txt"), case("flow_slack_fast.txt")])
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertIn("5_route_drc.rpt", error)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

class Timing(Folder):

    def run_clean(self, slacks):
        empty = self.write("5_route_drc.rpt", "")
        return command(empty, case("flow_route_clean.log"), slacks)

    def test_known_corners(self):
        # Setup is worst at slow and hold at fast in this routed run.
        status, output, _ = self.run_clean([case("flow_slack_slow.txt"), case("flow_slack_fast.txt")])
        self.assertEqual(status, 0)
        self.assertEqual(output, "violations = 0\nsetup_slack_ns = 0.4832\nhold_slack_ns = 0.0754\n")

    def test_worst_in_both_orders(self):
        first  = self.write("a.txt", slack_text("slow", -0.3000, 0.2000))
        second = self.write("b.txt", slack_text("fast", 0.1000, -0.0500))
        for slacks in ([first, second], [second, first]):
            status, output, _ = self.run_clean(slacks)
            self.assertEqual(status, 0)
            self.assertIn("setup_slack_ns = -0.3000\n", output)
            self.assertIn("hold_slack_ns = -0.0500\n", output)

    def test_worst_at_either_corner(self):
        for slow, fast in (((0.9, 0.3), (0.2, 0.7)), ((0.2, 0.7), (0.9, 0.3))):
            reports = [flow_report.corner_slack(slack_text("slow", *slow)),
                       flow_report.corner_slack(slack_text("fast", *fast))]
            for order in (reports, reports[::-1]):
                self.assertEqual(flow_report.worst_slack(order), (0.2, 0.3))

    def test_garbled_report(self):
        status, output, error = self.run_clean([case("flow_slack_garbled.txt"), case("flow_slack_fast.txt")])
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertIn("flow_slack_garbled.txt", error)

    def test_unconstrained_slack(self):
        status, output, _ = self.run_clean([case("flow_slack_slow.txt"), case("flow_slack_unconstrained.txt")])
        self.assertEqual(status, 1)
        self.assertEqual(output, "")

    def test_missing_corner(self):
        status, output, _ = self.run_clean([case("flow_slack_slow.txt")])
        self.assertEqual(status, 1)
        self.assertEqual(output, "")

    def test_one_corner_twice(self):
        status, _, _ = self.run_clean([case("flow_slack_slow.txt"), case("flow_slack_slow.txt")])
        self.assertEqual(status, 1)

    def test_missing_report(self):
        missing = os.path.join(self.folder.name, "slack_fast.txt")
        status, output, _ = self.run_clean([case("flow_slack_slow.txt"), missing])
        self.assertEqual(status, 1)
        self.assertEqual(output, "")

    def test_unknown_line(self):
        text = slack_text("slow", 0.5, 0.2) + "tns_ns = 0\n"
        with self.assertRaises(flow_report.FlowReportError):
            flow_report.corner_slack(text)


if __name__ == "__main__":
    unittest.main()
