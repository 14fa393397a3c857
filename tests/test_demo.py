# ==============================================================================
# test_demo.py  One-hit demonstration from known measurements
# ==============================================================================

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

from talro import demo
from tests.test_channel import HITS, bench_text


def command(text):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "channel.txt"), "w") as handle:
                handle.write(text)
        output, error = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(error):
            status = demo.main([folder])
        return status, output.getvalue(), error.getvalue()


class KnownAnswer(unittest.TestCase):

    def test_good_hit_is_decoded(self):
        status, output, _ = command(bench_text(hits=HITS[:1]))
        self.assertEqual(status, 0)
        lines = output.splitlines()
        self.assertTrue(lines[0].startswith("hit   toa true"))
        self.assertEqual(lines[2].split()[0:2], ["0", "5973.0"])
        self.assertEqual(lines[2].split()[-1], "ok")
        self.assertEqual(lines[3], "bad_hits = 0")

    def test_inverted_outputs_are_a_bad_hit(self):
        status, output, _ = command(bench_text(hits=HITS[:1], invert=True))
        self.assertEqual(status, 0)
        self.assertIn("bad_hits = 1\n", output)


class BrokenInput(unittest.TestCase):

    def test_missing_file(self):
        status, _, error = command(None)
        self.assertEqual(status, 1)
        self.assertIn("channel.txt", error)

    def test_garbled_level(self):
        text = bench_text(hits=HITS[:1]).replace("level 0 valid 1.2000", "level 0 valid 1.2x")
        self.assertEqual(command(text)[0], 1)

    def test_missing_port(self):
        self.assertEqual(command(bench_text(hits=HITS[:1], drop="level 0 toa_count3 "))[0], 1)

    def test_missing_start_up(self):
        self.assertEqual(command(bench_text(hits=HITS[:1], drop="armed "))[0], 1)

    def test_two_hits(self):
        self.assertEqual(command(bench_text(hits=HITS[:2]))[0], 1)


if __name__ == "__main__":
    unittest.main()
