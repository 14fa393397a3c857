# ==============================================================================
# test_decoder.py  Tests of the stamp decoder
# ==============================================================================

import os
import subprocess
import sys
import unittest
from dataclasses import replace
from pathlib import Path

import numpy as np

from talro import decoder, stimulus
from talro.constants import Design, PHASES, STAGES

# The hand-worked stamps use the architecture's first constants, not the
# circuit's measured ones, so every test names its design.
DESIGN = Design(period_ps=6250, step_a=5, step_b=36, tot_offset=0.0)
from tests.synthetic import SyntheticRing

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def bits(text):
    return tuple(int(character) for character in text)


def taps_from_flipped(flipped):
    # Tap bit i reads NOT n_i, so the stopped taps are 1 on odd i.
    return tuple(int(character) ^ (index % 2)
                 for index, character in enumerate(flipped))


def count_bits(chain_a, chain_b):
    return tuple((chain_a >> bit) & 1 for bit in range(5)) + \
        tuple((chain_b >> bit) & 1 for bit in range(5))


def decode(stamp, design=DESIGN):
    return decoder.decode_stamp(stamp, design)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "talro.decoder", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Banks A and B
# ------------------------------------------------------------------------------


class TestTaps(unittest.TestCase):

    def test_known_patterns(self):
        self.assertEqual(decoder.decode_taps(bits("0101010101010101010101010101010")), 61)
        self.assertEqual(decoder.decode_taps(bits("1101010101010101010101010101010")), 0)
        self.assertEqual(decoder.decode_taps(bits("1010101101010101010101010101010")), 6)
        self.assertEqual(decoder.decode_taps(bits("1010101010101010101010101010101")), 30)
        self.assertEqual(decoder.decode_taps(bits("0010101010101010101010101010101")), 31)
        self.assertEqual(decoder.decode_taps(bits("0101010101010101010101010101011")), 60)

    def test_every_thermometer_code(self):
        for ones in range(1, STAGES + 1):
            with self.subTest(ones=ones):
                flipped = "1" * ones + "0" * (STAGES - ones)
                self.assertEqual(decoder.decode_taps(taps_from_flipped(flipped)), ones - 1)
        for zeros in range(1, STAGES + 1):
            with self.subTest(zeros=zeros):
                flipped = "0" * zeros + "1" * (STAGES - zeros)
                self.assertEqual(decoder.decode_taps(taps_from_flipped(flipped)),
                                 (STAGES + zeros - 1) % PHASES)

    def test_ring_model_phases(self):
        ring = SyntheticRing(40.0, DESIGN)
        for phase in range(PHASES):
            with self.subTest(phase=phase):
                self.assertEqual(decoder.decode_taps(ring.taps((phase + 0.5) * 40.0)), phase)

    def test_bubbles_next_to_boundary(self):
        cases = {
            "1101" + "0" * 27:                 2,
            "1" * 9 + "01" + "0" * 20:         9,
            "0" * 12 + "10" + "1" * 17:        43,
            "0" * 29 + "10":                   60,
            "1" * 29 + "01":                   29,
            "101" + "1" * 28:                  31,
            "01" + "0" * 29:                   0,
            "0" + "1" * 29 + "0":              30,
            "1" + "0" * 29 + "1":              61,
        }
        for flipped, phase in cases.items():
            with self.subTest(flipped=flipped):
                self.assertEqual(decoder.decode_taps(taps_from_flipped(flipped)), phase)

    def test_broken_patterns(self):
        cases = [
            "1" * 5 + "0" * 5 + "1" + "0" * 20,
            "1111011" + "0" * 24,
            "10101" + "0" * 26,
            "1101" + "0" * 5 + "1" + "0" * 21,
            "0" * 10 + "1011" + "0" * 17,
            "01" * 15 + "0",
        ]
        for flipped in cases:
            with self.subTest(flipped=flipped):
                self.assertIsNone(decoder.decode_taps(taps_from_flipped(flipped)))

    def test_wrong_width(self):
        with self.assertRaises(ValueError):
            decoder.decode_taps((0,) * 30)


# ------------------------------------------------------------------------------
# Bank T
# ------------------------------------------------------------------------------


class TestTotTable(unittest.TestCase):

    def test_intervals(self):
        expected = [(t, t + 1, t + 1.0) for t in range(0, 30, 2)] + [(30, 30, 30.5)] + \
                   [(t, t + 1, t + 1.0) for t in range(31, 61, 2)] + [(61, 61, 61.5)]
        self.assertEqual(list(decoder.TOT_INTERVALS), expected)

    def test_single_bin_intervals(self):
        self.assertEqual(decoder.decode_tot_taps((1,) * 16), 30.5)
        self.assertEqual(decoder.decode_tot_taps((0,) * 16), 61.5)
        self.assertEqual(decoder.decode_tot_taps((1,) + (0,) * 15), 1.0)
        self.assertEqual(decoder.decode_tot_taps((0,) + (1,) * 15), 32.0)

    def test_every_pattern_from_ring_model(self):
        ring = SyntheticRing(10.0, DESIGN)
        seen = {}
        for step in range(PHASES * 4):
            time_ps = (step + 0.5) * 10.0 / 4
            phase = int(time_ps // 10.0)
            pattern = ring.tot_taps(time_ps)
            centre = decoder.decode_tot_taps(pattern)
            with self.subTest(phase=phase):
                self.assertIsNotNone(centre)
                self.assertLessEqual(abs(centre - time_ps / 10.0), 1.0)
            seen[pattern] = centre
        self.assertEqual(len(seen), 32)

    def test_broken_pattern(self):
        self.assertIsNone(decoder.decode_tot_taps((1, 1, 0, 1, 0, 0, 1) + (0,) * 9))
        with self.assertRaises(ValueError):
            decoder.decode_tot_taps((0,) * 31)


# ------------------------------------------------------------------------------
# Counter and chain choice
# ------------------------------------------------------------------------------


class TestChainChoice(unittest.TestCase):

    def test_farther_chain_both_orders(self):
        normal = Design(step_a=5, step_b=36)
        swapped = Design(step_a=36, step_b=5)
        self.assertEqual(decoder.farther_chain(10, normal), "b")
        self.assertEqual(decoder.farther_chain(10, swapped), "a")
        self.assertEqual(decoder.farther_chain(40, normal), "a")
        self.assertEqual(decoder.farther_chain(40, swapped), "b")

    def test_distance_is_circular(self):
        normal = Design(step_a=5, step_b=36)
        swapped = Design(step_a=36, step_b=5)
        self.assertEqual(decoder.farther_chain(60, normal), "b")
        self.assertEqual(decoder.farther_chain(60, swapped), "a")
        self.assertEqual(decoder.circular_distance(60, 5), 7)
        self.assertEqual(decoder.circular_distance(5, 60), 7)

    def test_code(self):
        self.assertEqual(decoder.bank_code(6, count_bits(2, 1), DESIGN), 68)
        self.assertEqual(decoder.bank_code(52, count_bits(4, 4), DESIGN), 238)
        self.assertEqual(decoder.bank_code(52, count_bits(31, 4), DESIGN), 238)
        self.assertEqual(decoder.bank_code(6, count_bits(17, 1), DESIGN), 68)
        self.assertEqual(decoder.bank_code(40, count_bits(3, 3), DESIGN), 164)
        self.assertEqual(decoder.bank_code(40, count_bits(3, 29), DESIGN), 164)

    def test_chain_bit_order(self):
        self.assertEqual(decoder.chain_counts(bits("1000001100")), (1, 6))
        with self.assertRaises(ValueError):
            decoder.chain_counts(bits("100000110"))


class TestAllPhases(unittest.TestCase):
    # The nearer chain reads random bits inside a 20 bin ripple window.

    designs = [Design(step_a=5, step_b=36), Design(step_a=36, step_b=5),
               Design(step_a=20, step_b=51), Design(step_a=58.5, step_b=27.5)]

    def test_codes(self):
        bin_ps = 30.0
        for design in self.designs:
            ring = SyntheticRing(bin_ps, design, ripple_bins=20, garble=True, seed=7)
            for period in range(9):
                for phase in range(PHASES):
                    code = PHASES * period + phase
                    time_ps = (code + 0.5) * bin_ps
                    with self.subTest(design=design, code=code):
                        taps_phase = decoder.decode_taps(ring.taps(time_ps))
                        self.assertEqual(taps_phase, phase)
                        self.assertEqual(
                            decoder.bank_code(taps_phase, ring.count(time_ps), design), code)

    def test_ripple_without_garble(self):
        bin_ps = 30.0
        for design in self.designs:
            ring = SyntheticRing(bin_ps, design, ripple_bins=12)
            for code in range(PHASES * 9):
                time_ps = (code + 0.5) * bin_ps
                phase = decoder.decode_taps(ring.taps(time_ps))
                with self.subTest(design=design, code=code):
                    self.assertEqual(decoder.bank_code(phase, ring.count(time_ps), design), code)

    def test_fixture_catches_steps_at_zero(self):
        naive = Design(step_a=0, step_b=0)
        for design in self.designs[:2]:
            ring = SyntheticRing(30.0, design)
            wrong = 0
            for phase in range(PHASES):
                code = PHASES * 3 + phase
                if decoder.bank_code(phase, ring.count((code + 0.5) * 30.0), naive) != code:
                    wrong += 1
            with self.subTest(design=design):
                self.assertGreater(wrong, 0)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------


class TestCalibration(unittest.TestCase):
    # Expected rms is the square root of 1/12 + f(1 - f) r(1 + r), averaged over
    # the six bench hits.

    def toa_rms(self, steps_per_period):
        bin_ps = DESIGN.period_ps / steps_per_period
        ring = SyntheticRing(bin_ps, DESIGN)
        errors = []
        positions = 200
        for hit in stimulus.hits():
            for position in range(positions):
                toa_ps = hit.toa_ns * 1000 + (position + 0.5) / positions * bin_ps
                result = decode(ring.stamp(hit.index, toa_ps, hit.tot_ns * 1000), DESIGN)
                self.assertTrue(result.hit_ok, result)
                errors.append((result.toa_ps - toa_ps) / bin_ps)
        return float(np.sqrt(np.mean(np.square(errors))))

    def test_whole_bins(self):
        self.assertAlmostEqual(self.toa_rms(200), 0.29, delta=0.02)

    def test_half_bins(self):
        self.assertAlmostEqual(self.toa_rms(200.5), 0.54, delta=0.02)


# ------------------------------------------------------------------------------
# Known stamps
# ------------------------------------------------------------------------------


class TestKnownStamps(unittest.TestCase):

    def setUp(self):
        self.stamps = decoder.load_stamps(CASES / "known.stamps")

    def test_known_answer(self):
        first, second = decoder.decode_stamps(self.stamps, DESIGN)
        self.assertEqual((first.n_toa, first.n_cal, first.n_tot), (68, 318, 145.0))
        self.assertAlmostEqual(first.bin_ps, 25.0, places=9)
        self.assertAlmostEqual(first.toa_ps, 1712.5, places=6)
        self.assertAlmostEqual(first.tot_ps, 3625.0, places=6)
        self.assertEqual(first.flags, ())
        self.assertEqual((second.n_toa, second.n_cal, second.n_tot), (238, 488, 209.0))
        self.assertAlmostEqual(second.toa_ps, 5962.5, places=6)
        self.assertAlmostEqual(second.tot_ps, 5225.0, places=6)
        self.assertTrue(second.hit_ok and second.tot_ok)

    def test_matches_ring_model(self):
        ring = SyntheticRing(25.0, DESIGN)
        self.assertEqual(ring.stamp(0, 1724.0, 3610.0), self.stamps[0])
        self.assertEqual(ring.stamp(1, 5973.0, 5210.0), self.stamps[1])

    def test_tot_offset(self):
        design = Design(step_a=5, step_b=36, tot_offset=2.5)
        result = decode(self.stamps[0], design)
        self.assertAlmostEqual(result.tot_ps, 3562.5, places=6)

    def test_banks_exchanged(self):
        stamp = replace(self.stamps[0],
                        toa_taps=self.stamps[0].cal_taps, toa_count=self.stamps[0].cal_count,
                        cal_taps=self.stamps[0].toa_taps, cal_count=self.stamps[0].toa_count)
        result = decode(stamp, DESIGN)
        self.assertIn("cal_order", result.flags)
        self.assertFalse(result.hit_ok)
        self.assertFalse(result.tot_ok)
        self.assertIsNone(result.toa_ps)

    def test_format_round_trip(self):
        text = "\n".join(decoder.format_stamp(stamp) for stamp in self.stamps)
        self.assertEqual(decoder.read_stamps(text), self.stamps)


# ------------------------------------------------------------------------------
# Flags
# ------------------------------------------------------------------------------


class TestFlags(unittest.TestCase):

    def setUp(self):
        self.stamp = decoder.load_stamps(CASES / "known.stamps")[0]

    def test_bubble_decodes(self):
        taps = list(self.stamp.toa_taps)
        taps[6] ^= 1
        taps[7] ^= 1
        result = decode(replace(self.stamp, toa_taps=tuple(taps)))
        self.assertEqual(result.flags, ())
        self.assertEqual(result.n_toa, 68)

    def test_broken_pattern_flagged(self):
        for bank in ("toa", "cal"):
            taps = list(getattr(self.stamp, f"{bank}_taps"))
            taps[20] ^= 1
            result = decode(replace(self.stamp, **{f"{bank}_taps": tuple(taps)}))
            with self.subTest(bank=bank):
                self.assertIn(f"{bank}_pattern", result.flags)
                self.assertFalse(result.hit_ok)
                self.assertIsNone(result.toa_ps)

    def test_broken_tot_pattern(self):
        taps = list(self.stamp.tot_taps)
        taps[3] ^= 1
        result = decode(replace(self.stamp, tot_taps=tuple(taps)))
        self.assertEqual(result.flags, ("tot_pattern",))
        self.assertTrue(result.hit_ok)
        self.assertFalse(result.tot_ok)
        self.assertIsNone(result.tot_ps)
        self.assertAlmostEqual(result.toa_ps, 1712.5, places=6)

    def test_negative_code(self):
        taps = taps_from_flipped("0" * 9 + "1" * 22)
        result = decode(replace(self.stamp, toa_taps=taps,
                                              toa_count=count_bits(0, 0)))
        self.assertEqual(result.n_toa, -23)
        self.assertIn("toa_count", result.flags)
        self.assertFalse(result.hit_ok)

    def test_stopped_ring_before_the_first_transition(self):
        result = decode(replace(self.stamp, toa_taps=taps_from_flipped("0" * STAGES),
                                toa_count=count_bits(0, 0)))
        self.assertEqual(result.n_toa, -1)
        self.assertTrue(result.hit_ok)
        self.assertAlmostEqual(result.toa_ps, -0.5 * result.bin_ps)

    def test_stopped_ring_with_a_count_is_misread(self):
        # chain B is read at phase 61 and gives -1, chain A has counted
        result = decode(replace(self.stamp, toa_taps=taps_from_flipped("0" * STAGES),
                                toa_count=count_bits(1, 0)))
        self.assertIn("toa_count", result.flags)
        self.assertFalse(result.hit_ok)

    def test_negative_tot_code(self):
        result = decode(replace(self.stamp, tot_count=count_bits(0, 0)))
        self.assertEqual(result.flags, ("tot_count",))
        self.assertTrue(result.hit_ok)
        self.assertFalse(result.tot_ok)

    def test_equal_codes(self):
        result = decode(replace(self.stamp, cal_taps=self.stamp.toa_taps,
                                              cal_count=self.stamp.toa_count), DESIGN)
        self.assertIn("cal_order", result.flags)
        self.assertFalse(result.hit_ok)

    def test_valid_low(self):
        result = decode(replace(self.stamp, valid=0), DESIGN)
        self.assertEqual(result.flags, ("no_cal",))
        self.assertFalse(result.hit_ok)
        self.assertIsNone(result.bin_ps)
        self.assertIsNone(result.tot_ps)

    def test_tot_valid_low(self):
        result = decode(replace(self.stamp, tot_valid=0), DESIGN)
        self.assertEqual(result.flags, ("no_tot",))
        self.assertTrue(result.hit_ok)
        self.assertFalse(result.tot_ok)
        self.assertIsNone(result.n_tot)
        self.assertIsNone(result.tot_ps)
        self.assertAlmostEqual(result.toa_ps, 1712.5, places=6)


# ------------------------------------------------------------------------------
# Stamp files
# ------------------------------------------------------------------------------


class TestStampFiles(unittest.TestCase):

    garbled = {
        "wrong_width.stamps":    ("hit 1", "cal"),
        "bad_character.stamps":  ("hit 0", "tot"),
        "missing_bank.stamps":   ("hit 1", "tot"),
        "missing_count.stamps":  ("hit 0", "toa"),
        "missing_hit.stamps":    ("hit 1", None),
        "repeated_hit.stamps":   ("hit 0", None),
        "bad_valid.stamps":      ("hit 1", "valid"),
        "missing_valid.stamps":  ("hit 0", "tot_valid"),
    }

    def test_garbled_files_raise(self):
        for name, (hit, field) in self.garbled.items():
            with self.subTest(name=name):
                with self.assertRaises(decoder.StampError) as caught:
                    decoder.load_stamps(CASES / name)
                message = str(caught.exception)
                self.assertIn(hit, message)
                if field is not None:
                    self.assertIn(f"field {field}", message)

    def test_missing_last_hit(self):
        with self.assertRaises(decoder.StampError) as caught:
            decoder.load_stamps(CASES / "known.stamps", hits=3)
        self.assertIn("hit 2", str(caught.exception))

    def test_empty_text(self):
        with self.assertRaises(decoder.StampError):
            decoder.read_stamps("# nothing\n\n")

    def test_cli_decodes(self):
        completed = run_cli(str(CASES / "known.stamps"), "--steps", "5", "36", "--tot-offset", "0")
        self.assertEqual(completed.returncode, 0, completed.stderr)
        lines = [line.split() for line in completed.stdout.splitlines()
                 if not line.startswith("#")]
        self.assertEqual(len(lines), 2)
        self.assertEqual(lines[0][:7], ["0", "68", "318", "145.0", "25.000", "1712.5", "3625.0"])
        self.assertEqual(lines[1][-1], "ok")

    def test_cli_fails_on_garbled(self):
        for name in list(self.garbled) + ["no_such_file.stamps"]:
            with self.subTest(name=name):
                completed = run_cli(str(CASES / name))
                self.assertNotEqual(completed.returncode, 0)
                self.assertIn("error", completed.stderr)


if __name__ == "__main__":
    unittest.main()
