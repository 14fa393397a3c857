# ==============================================================================
# test_channel.py  Channel bench figures from known measurements
# ==============================================================================

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

from talro import channel
from talro.constants import Design
from tests.synthetic import SyntheticRing

DESIGN = Design(period_ps=6250, step_a=17, step_b=50, tot_offset=3.0)
SUPPLY = 1.2
HITS   = [(5973.0, 5200.0), (4925.0, 10000.0), (3875.0, 2000.0),
          (2787.0, 8400.0), (1724.0, 3600.0), (660.0, 6800.0)]


# ------------------------------------------------------------------------------
# Bench output as the deck writes it
# ------------------------------------------------------------------------------

def _levels(index, stamp, invert=False):
    lines = []
    banks = (("toa", stamp.toa_taps, stamp.toa_count),
             ("cal", stamp.cal_taps, stamp.cal_count),
             ("tot", stamp.tot_taps, stamp.tot_count))
    for name, taps, count in banks:
        for bit, value in enumerate(taps):
            lines.append((f"{name}_tap{bit}", value))
        for bit, value in enumerate(count):
            lines.append((f"{name}_count{bit}", value))
    lines += [("valid", stamp.valid), ("tot_valid", stamp.tot_valid)]
    return [f"level {index} {port} {SUPPLY * (1 - value if invert else value):.4f}"
            for port, value in lines]


def bench_text(bin_ps=30.0, hits=HITS, idle_j=10e-6 * 1e-9,
               hit_j=5e-12, invert=False, drop=None):
    ring = SyntheticRing(bin_ps, DESIGN)
    lines = [f"vdd {SUPPLY / 2}", "armed at 4.5e-08 ramp 2e-08 start 0.0",
             f"idle 5e-08 7.5e-08 {idle_j * 25:.6e}"]
    for index, (toa, width) in enumerate(hits):
        rise = 100e-9 + index * 31.25e-9
        edge = rise + toa * 1e-12
        start, end = rise - 1e-9, rise - 1e-9 + 31.25e-9
        energy = hit_j + idle_j * 31.25
        lines.append(f"hit {index} rise {rise:.6e} fall {rise + width * 1e-12:.6e} "
                     f"edge {edge:.6e} take {edge + 18.5e-9:.6e} energy {energy:.6e} "
                     f"{start:.6e} {end:.6e}")
        lines.append(f"ring {index} {2 * 31 * bin_ps * 1e-12:.6e}")
        lines += _levels(index, ring.stamp(index, toa, width), invert)
    if drop is not None:
        lines = [line for line in lines if drop not in line]
    return "\n".join(lines) + "\n"


def run(text):
    record = channel.parse(text, "bench", hits=len(HITS))
    results = channel.evaluate(record, DESIGN)
    return channel.figures(record, results), results


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

class KnownAnswer(unittest.TestCase):

    def test_ideal_ring_decodes_every_hit(self):
        values, results = run(bench_text())
        self.assertEqual(values["bad_hits"], 0, channel.report(results))
        self.assertLess(values["toa_rms_lsb"], 0.6)
        self.assertLess(abs(values["toa_mean_lsb"]), 0.6)

    def test_tot_error_is_within_half_a_bank_t_interval(self):
        values, _ = run(bench_text(bin_ps=30.0))
        self.assertLess(values["tot_rms_ps"], 30.0)

    def test_armed_time(self):
        values, _ = run(bench_text())
        self.assertAlmostEqual(values["armed_ns"], 25.0, places=6)

    def test_power_adds_idle_and_hit_rate(self):
        # 10 uW idle, 5 pJ per hit at 1 MHz gives 15 uW.
        values, _ = run(bench_text(idle_j=10e-6 * 1e-9, hit_j=5e-12))
        self.assertAlmostEqual(values["quiescent_uw"], 10.0, places=3)
        self.assertAlmostEqual(values["hit_energy_pj"], 5.0, places=3)
        self.assertAlmostEqual(values["power_mw"], 0.015, places=6)

    def test_hit_energy_is_not_swapped_with_idle(self):
        values, _ = run(bench_text(idle_j=2e-6 * 1e-9, hit_j=20e-12))
        self.assertAlmostEqual(values["power_mw"], 0.022, places=6)

    def test_wrong_truth_is_counted_bad(self):
        # The edge moved one clock period later than the banks saw.
        shifted = [(toa + 6250.0, width) for toa, width in HITS]
        text = bench_text()
        record = channel.parse(text, "bench", hits=len(HITS))
        for hit, (toa, _) in zip(record.hits.values(), shifted):
            hit.edge = hit.rise + toa * 1e-12
        results = channel.evaluate(record, DESIGN)
        self.assertEqual(channel.figures(record, results)["bad_hits"], len(HITS))

    def test_inverted_outputs_fail(self):
        values, _ = run(bench_text(invert=True))
        self.assertEqual(values["bad_hits"], len(HITS))

    def test_unresolved_output_marks_its_hit(self):
        text = bench_text().replace("level 2 cal_tap7 ", "level 2 cal_tap7 0.61 #", 1)
        text = "\n".join(line.split(" #")[0] for line in text.splitlines())
        values, results = run(text)
        self.assertEqual(values["bad_hits"], 1)
        self.assertTrue(any("unresolved" in reason for reason in results[2].reasons))

    def test_codes_per_period_from_the_ring_period(self):
        values, _ = run(bench_text(bin_ps=25.0))
        self.assertAlmostEqual(values["codes_per_period"], 250.0, places=3)

    def test_start_latch_left_set_is_a_bad_start(self):
        text = bench_text().replace("start 0.0", "start 1.1")
        values, _ = run(text)
        self.assertEqual(values["bad_hits"], 1)


class BrokenInput(unittest.TestCase):

    def test_missing_hit(self):
        text = "\n".join(line for line in bench_text().splitlines()
                         if not line.startswith(("hit 5", "level 5")))
        with self.assertRaises(channel.ChannelError):
            run(text)

    def test_missing_port(self):
        with self.assertRaises(channel.ChannelError):
            run(bench_text(drop="level 3 tot_count4 "))

    def test_garbled_number(self):
        with self.assertRaises(channel.ChannelError):
            run(bench_text().replace("level 1 valid 1.2000", "level 1 valid 1.2x"))

    def test_unknown_line(self):
        with self.assertRaises(channel.ChannelError):
            run(bench_text() + "stray words\n")

    def test_missing_ring_period(self):
        with self.assertRaises(channel.ChannelError):
            run(bench_text(drop="ring 4 "))

    def test_garbled_ring_period(self):
        with self.assertRaises(channel.ChannelError):
            run(bench_text().replace("ring 1 ", "ring 1 -", 1))

    def test_missing_idle(self):
        with self.assertRaises(channel.ChannelError):
            run(bench_text(drop="idle "))

    def test_command_fails_without_file(self):
        with tempfile.TemporaryDirectory() as folder:
            error = io.StringIO()
            with redirect_stderr(error), redirect_stdout(io.StringIO()):
                self.assertEqual(channel.main([folder]), 1)
            self.assertIn("channel.txt", error.getvalue())

    def test_command_prints_figures(self):
        from tests.test_long_hit import whole_text
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "channel.txt"), "w") as handle:
                handle.write(whole_text())
            output = io.StringIO()
            with redirect_stdout(output):
                self.assertEqual(channel.main([folder]), 0)
            self.assertIn("bad_hits = 0\n", output.getvalue())
            self.assertIn("long_wrong_hits = 0\n", output.getvalue())
            self.assertTrue(os.path.exists(os.path.join(folder, "stamps.txt")))


if __name__ == "__main__":
    unittest.main()
