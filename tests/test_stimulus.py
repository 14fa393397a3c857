# ==============================================================================
# test_stimulus.py  Tests of the bench hit stimulus
# ==============================================================================

import unittest

import numpy as np

from talro import stimulus


class TestHits(unittest.TestCase):

    def test_hit_times(self):
        hit_list = stimulus.hits(start_ns=100.0)
        self.assertEqual(len(hit_list), 6)
        hit = hit_list[3]
        self.assertAlmostEqual(hit.rise_ns, 100.0 + 3 * 31.25 + 3.463, places=9)
        self.assertAlmostEqual(hit.fall_ns, hit.rise_ns + 8.4, places=9)
        self.assertAlmostEqual(hit.tot_ns, 8.4, places=9)

    def test_toa_runs_to_next_edge(self):
        toa = [hit.toa_ns for hit in stimulus.hits()]
        np.testing.assert_allclose(toa, [5.973, 4.925, 3.875, 2.787, 1.724, 0.660], atol=1e-9)

    def test_one_hit_every_five_periods(self):
        hit_list = stimulus.hits()
        for hit in hit_list:
            edge = hit.rise_ns + hit.toa_ns
            self.assertAlmostEqual(edge, (5 * hit.index + 1) * 6.25, places=9)
        for hit, following in zip(hit_list, hit_list[1:]):
            self.assertLess(hit.fall_ns, following.rise_ns)


class TestWaveform(unittest.TestCase):

    def test_points(self):
        hit_list = stimulus.hits(start_ns=50.0)[:1]
        points = stimulus.hit_points(hit_list, edge_ns=0.1)
        expected = [(0.0, 0.0), (50.227, 0.0), (50.327, 1.2), (55.427, 1.2), (55.527, 0.0)]
        np.testing.assert_allclose(points, expected, atol=1e-9)

    def test_pwl_text(self):
        text = stimulus.pwl_text([(0.0, 0.0), (1.5, 1.2)])
        self.assertEqual(text, "PWL(0.0000n 0 1.5000n 1.2)")

    def test_bad_edges(self):
        with self.assertRaises(ValueError):
            stimulus.hit_points(stimulus.hits(start_ns=50.0), edge_ns=0.0)
        with self.assertRaises(ValueError):
            stimulus.hit_points(stimulus.hits(start_ns=0.0), edge_ns=1.0)


class TestCoverage(unittest.TestCase):

    def test_gap_both_orders(self):
        self.assertAlmostEqual(stimulus.largest_circular_gap([0.1, 0.2, 0.9]), 0.7)
        self.assertAlmostEqual(stimulus.largest_circular_gap([0.9, 0.2, 0.1]), 0.7)
        self.assertAlmostEqual(stimulus.largest_circular_gap([0.5, 0.05, 0.95]), 0.45)
        self.assertAlmostEqual(stimulus.largest_circular_gap([0.95, 0.05, 0.5]), 0.45)
        with self.assertRaises(ValueError):
            stimulus.largest_circular_gap([])

    def test_positions(self):
        positions = stimulus.bin_positions(40.0)
        np.testing.assert_allclose(positions, [0.325, 0.125, 0.875, 0.675, 0.1, 0.5], atol=1e-9)
        with self.assertRaises(ValueError):
            stimulus.bin_positions(0.0)

    # Listed miss (signoff/pending): six delays in one period cannot keep every
    # gap under 0.6 bin over the whole range, and these leave up to 0.69 bin
    # between 20.1 and 22.2 ps.
    @unittest.expectedFailure
    def test_no_large_gap_from_20_to_65_ps(self):
        bins = 20.0 + 0.01 * np.arange(4501)
        gaps = np.array([stimulus.largest_gap(bin_ps) for bin_ps in bins])
        worst = int(np.argmax(gaps))
        self.assertLessEqual(gaps[worst], 0.6,
                             f"gap of {gaps[worst]:.3f} bin at {bins[worst]:.2f} ps")


if __name__ == "__main__":
    unittest.main()
