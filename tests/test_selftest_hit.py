# ==============================================================================
# test_selftest_hit.py  First hit after a self-test from known measurements
# ==============================================================================

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

from talro import selftest_hit
from tests.test_channel import bench_text


def one_hit(text):
    return "\n".join(line for line in text.splitlines()
                     if line.split()[0] == "vdd" or line.split()[1] == "0") + "\n"


def command(text):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "selftest_hit.txt"), "w") as handle:
                handle.write(text)
        output, error = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(error):
            status = selftest_hit.main([folder])
        return status, output.getvalue(), error.getvalue()


class KnownAnswer(unittest.TestCase):

    def test_good_hit(self):
        status, output, _ = command(one_hit(bench_text()))
        self.assertEqual(status, 0)
        self.assertIn("hit_wrong = 0\n", output)

    def test_hit_a_clock_period_late_is_wrong(self):
        # A counter left at the self-test's count reads whole ring periods
        # wrong; here the true edge is one clock period later than decoded.
        lines = one_hit(bench_text()).splitlines()
        words = lines[1].split()
        words[7] = f"{float(words[7]) + 6.25e-9:.6e}"
        lines[1] = " ".join(words)
        status, output, _ = command("\n".join(lines) + "\n")
        self.assertEqual(status, 0)
        self.assertIn("hit_wrong = 1\n", output)


class BrokenInput(unittest.TestCase):

    def test_missing_file(self):
        status, _, error = command(None)
        self.assertEqual(status, 1)
        self.assertIn("selftest_hit.txt", error)

    def test_missing_port(self):
        text = "\n".join(line for line in one_hit(bench_text()).splitlines()
                         if not line.startswith("level 0 cal_tap3 "))
        self.assertEqual(command(text + "\n")[0], 1)

    def test_two_hits(self):
        self.assertEqual(command(bench_text())[0], 1)


if __name__ == "__main__":
    unittest.main()
