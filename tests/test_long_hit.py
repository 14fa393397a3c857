# ==============================================================================
# test_long_hit.py  Hits around re-arm from known measurements
# ==============================================================================

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

from talro import channel
from talro.channel import ChannelError, parse
from tests.synthetic import SyntheticRing
from tests.test_channel import DESIGN, SUPPLY, _levels
from tests.test_channel import bench_text as six_text

# (TOA ps, width ps, re-arm after the rise in ns, tot_valid, TOT stamp width ps)
GOOD = [(4950.0, 5000.0, 18.7, 1, 5000.0),
        (200.0, 25000.0, 13.8, 0, 5000.0),
        (3150.0, 3000.0, 17.0, 1, 3000.0)]

# hits 8 to 10 of the deck, falling 8.21 to 8.30 ns after bank A's edge
LATE = [(1980.0, 10280.0, 21.3, 1, 10280.0),
        (1540.0, 9840.0, 20.9, 1, 9840.0),
        (1550.0, 9760.0, 20.9, 1, 9760.0)]


def bench_text(hits=GOOD, drop=None, first=0, start=60e-9):
    ring = SyntheticRing(30.0, DESIGN)
    lines = [f"vdd {SUPPLY / 2}"]
    for index, (toa, width, rearm_ns, tot_valid, tot_width) in enumerate(hits, start=first):
        rise = start + (index - first) * 36e-9
        edge = rise + toa * 1e-12
        lines.append(f"hit {index} rise {rise:.6e} fall {rise + width * 1e-12:.6e} "
                     f"edge {edge:.6e} take {edge + 18.5e-9:.6e} energy 1.6e-11 "
                     f"{rise - 1e-9:.6e} {rise + 30.25e-9:.6e}")
        lines.append(f"rearm {index} {rise + rearm_ns * 1e-9:.6e}")
        lines += _levels(index, ring.stamp(index, toa, tot_width, tot_valid=tot_valid))
    if drop is not None:
        lines = [line for line in lines if drop not in line]
    return "\n".join(lines) + "\n"


def wrong(text):
    rows = channel.evaluate_long(parse(text, "bench", hits=3, startup=False), DESIGN)
    return [row[0] for row in rows if row[3]]


def whole_text(late=LATE):
    # The six hits of the channel deck, then hits 6 and 7 around re-arm and
    # the late falls 8 to 10, each hit with its re-arm time.
    lines = six_text().splitlines()
    for index in range(6):
        rise = 100e-9 + index * 31.25e-9
        lines.append(f"rearm {index} {rise + 18e-9:.6e}")
    for line in bench_text(GOOD[1:]).splitlines()[1:]:
        words = line.split()
        words[1] = str(int(words[1]) + 6)
        if words[0] == "hit":
            for place in (3, 5, 7, 9, 12, 13):
                words[place] = f"{float(words[place]) + 300e-9:.6e}"
        elif words[0] == "rearm":
            words[2] = f"{float(words[2]) + 300e-9:.6e}"
        lines.append(" ".join(words))
    lines += bench_text(late, first=8, start=500e-9).splitlines()[1:]
    return "\n".join(lines) + "\n"


class KnownAnswer(unittest.TestCase):

    def test_long_hit_with_tot_valid_low_is_right(self):
        self.assertEqual(wrong(bench_text()), [])

    def test_stale_tot_with_tot_valid_high_is_wrong(self):
        # The long hit read out with bank T still holding hit 0's stamp.
        hits = list(GOOD)
        hits[1] = (200.0, 25000.0, 13.8, 1, 5000.0)
        self.assertEqual(wrong(bench_text(hits)), [1])

    def test_short_hit_with_tot_valid_low_is_wrong(self):
        hits = list(GOOD)
        hits[2] = (3150.0, 3000.0, 17.0, 0, 3000.0)
        self.assertEqual(wrong(bench_text(hits)), [2])

    def test_tot_twice_too_long_is_wrong(self):
        hits = list(GOOD)
        hits[0] = (4950.0, 5000.0, 18.7, 1, 10000.0)
        self.assertEqual(wrong(bench_text(hits)), [0])

    def test_toa_from_the_wrong_edge_is_wrong(self):
        text = bench_text()
        record = parse(text, "bench", hits=3, startup=False)
        record.hits[2].edge += 6.25e-9
        rows = channel.evaluate_long(record, DESIGN)
        self.assertEqual([row[0] for row in rows if row[3]], [2])


class BrokenInput(unittest.TestCase):

    def test_missing_rearm(self):
        with self.assertRaises(ChannelError):
            wrong(bench_text(drop="rearm 1 "))

    def test_rearm_after_read_out(self):
        # A failed measure that kept an earlier value lies outside the hit.
        hits = list(GOOD)
        hits[1] = (200.0, 25000.0, 40.0, 0, 5000.0)
        with self.assertRaises(ChannelError):
            wrong(bench_text(hits))

    def test_garbled_rearm(self):
        with self.assertRaises(ChannelError):
            wrong(bench_text().replace("rearm 2 ", "rearm 2 x", 1))

    def test_missing_hit(self):
        text = "\n".join(line for line in bench_text().splitlines()
                         if not line.startswith(("hit 2", "level 2", "rearm 2")))
        with self.assertRaises(ChannelError):
            wrong(text)

    def test_command_fails_without_rearm(self):
        text = "\n".join(line for line in whole_text().splitlines()
                         if not line.startswith("rearm 6 "))
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "channel.txt"), "w") as handle:
                handle.write(text + "\n")
            error = io.StringIO()
            with redirect_stderr(error), redirect_stdout(io.StringIO()):
                self.assertEqual(channel.main([folder]), 1)
            self.assertIn("re-arm", error.getvalue())

    def test_command_counts_a_stale_tot(self):
        text = whole_text()
        words = [line for line in text.splitlines() if line.startswith("level 7 tot_valid ")]
        self.assertEqual(len(words), 1)
        text = text.replace("level 7 tot_valid 1.2000", "level 7 tot_valid 0.0000")
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "channel.txt"), "w") as handle:
                handle.write(text)
            output = io.StringIO()
            with redirect_stdout(output):
                self.assertEqual(channel.main([folder]), 0)
            self.assertIn("long_wrong_hits = 1\n", output.getvalue())
            self.assertIn("bad_hits = 0\n", output.getvalue())


class LateFall(unittest.TestCase):

    def figures(self, late):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "channel.txt"), "w") as handle:
                handle.write(whole_text(late))
            output = io.StringIO()
            with redirect_stdout(output):
                self.assertEqual(channel.main([folder]), 0)
        return output.getvalue()

    def test_late_falls_decoded_right_are_good(self):
        output = self.figures(LATE)
        self.assertIn("bad_hits = 0\n", output)
        self.assertIn("long_wrong_hits = 0\n", output)

    def test_stamp_of_a_stopped_ring_is_a_bad_hit(self):
        # Bank T sampled a ring that had stopped 470 ps before its clock.
        late = list(LATE)
        late[1] = (1540.0, 9840.0, 20.9, 1, 9370.0)
        self.assertIn("bad_hits = 1\n", self.figures(late))

    def test_tot_valid_low_is_a_bad_hit(self):
        late = list(LATE)
        late[2] = (1550.0, 9760.0, 20.9, 0, 9760.0)
        self.assertIn("bad_hits = 1\n", self.figures(late))

    def test_late_falls_stay_out_of_the_rms(self):
        # A 100 ps error in one late hit moves no figure of the six hits.
        late = list(LATE)
        late[0] = (1980.0, 10280.0, 21.3, 1, 10380.0)
        six = self.figures(LATE)
        moved = self.figures(late)
        rms = [line for line in six.splitlines() if line.startswith("tot_rms_ps")]
        self.assertEqual(len(rms), 1)
        self.assertIn(rms[0] + "\n", moved)
        self.assertIn("bad_hits = 0\n", moved)


if __name__ == "__main__":
    unittest.main()
