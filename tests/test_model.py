# ==============================================================================
# test_model.py  Tests of the model bench's measurements and block results
# ==============================================================================

import math
import tempfile
import unittest
from pathlib import Path

from talro.constants import DESIGN, PHASES
from talro.decoder import format_stamp
from talro.model_bench import (extracted_stage, parse_counter, parse_ring,
                               parse_samplers, parse_stage, run_model)
from talro.model_figures import (ModelError, bin_error_pct, dnl, read_sweep,
                                 reversals, sweep_figures)
from talro.model_corners import COLUMNS, CornerError, table
from tests.synthetic import SyntheticRing

BIN_PS  = 31.25
STEP_PS = BIN_PS / 20
WIDE    = 5

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


class WarpedRing(SyntheticRing):
    # Bin WIDE of every ring period is twice as wide as the others.

    def __init__(self, bin_ps, wide=None):
        super().__init__(bin_ps)
        widths = [2.0 if index == wide else 1.0 for index in range(PHASES)]
        self.edges = [0.0]
        for index in range(40 * PHASES):
            self.edges.append(self.edges[-1] + widths[index % PHASES] * bin_ps)

    def seen(self, time_ps):
        if time_ps < 0:
            return 0
        return sum(1 for edge in self.edges if edge <= time_ps)


def sweep_text(ring, hits, ring_index=0):
    # Hits from late to early after the edge, so the sampled time falls as
    # the hit delay rises.
    lines = [f"# ring {ring_index} period_ps {PHASES * ring.bin_ps:.3f}"]
    for index in range(hits):
        toa_ps = DESIGN.period_ps - 1.0 - index * STEP_PS
        stamp = ring.stamp(index, toa_ps, 4000.0)
        lines.append(f"{format_stamp(stamp)} # ring {ring_index} first {index} hits 1 edge 1")
    return "\n".join(lines) + "\n"


def figures(ring, hits):
    periods, records = read_sweep(sweep_text(ring, hits))
    return sweep_figures(periods, records)


# ------------------------------------------------------------------------------
# DNL and reversals
# ------------------------------------------------------------------------------


class CodeDensityTest(unittest.TestCase):

    def test_uniform_ring_has_small_dnl(self):
        result = figures(WarpedRing(BIN_PS), 2400)
        self.assertLess(result.dnl_lsb, 0.1)
        self.assertEqual(result.code_reversals, 0)
        self.assertEqual(result.bad_hits, 0)

    def test_one_bin_twice_as_wide(self):
        # 2 / (63 / 62) - 1 against a mean over whole ring periods
        result = figures(WarpedRing(BIN_PS, wide=WIDE), 2400)
        self.assertAlmostEqual(result.dnl_lsb, 2 * PHASES / (PHASES + 1) - 1, delta=0.08)

    def test_missing_code_counts_minus_one(self):
        counts = {(1, code): 20 for code in range(100)}
        del counts[(1, 50)]
        self.assertAlmostEqual(dnl(counts), 1.0)

    def test_end_codes_are_left_out(self):
        counts = {(1, code): 20 for code in range(100)}
        counts[(1, 0)] = 3
        counts[(1, 99)] = 55
        self.assertAlmostEqual(dnl(counts), 0.0)

    def test_too_few_codes_fail(self):
        with self.assertRaises(ModelError):
            dnl({(1, code): 20 for code in range(10)})

    def test_mean_bin_from_periods(self):
        result = figures(WarpedRing(BIN_PS), 1400)
        self.assertAlmostEqual(result.mean_bin_ps, BIN_PS)


class ReversalTest(unittest.TestCase):

    def test_falling_codes_and_next_edge_are_monotonic(self):
        self.assertEqual(reversals([(1, 10), (1, 9), (1, 9), (1, 8), (2, 200), (2, 199)]), 0)

    def test_swapped_pair_is_one_reversal(self):
        self.assertEqual(reversals([(1, 10), (1, 8), (1, 9), (1, 7)]), 1)

    def test_swapped_pair_in_both_orders(self):
        self.assertEqual(reversals([(1, 9), (1, 10), (1, 8)]), 1)
        self.assertEqual(reversals([(1, 10), (1, 9), (1, 11)]), 1)

    def test_earlier_edge_is_a_reversal(self):
        self.assertEqual(reversals([(2, 5), (1, 3)]), 1)

    def test_undecodable_hit_counts(self):
        self.assertEqual(reversals([(1, 10), (1, None), (1, 9)]), 1)


class ErrorTest(unittest.TestCase):

    def test_bin_error_is_absolute(self):
        self.assertAlmostEqual(bin_error_pct(31.5, 30.0), 5.0)
        self.assertAlmostEqual(bin_error_pct(28.5, 30.0), 5.0)

    def test_bin_error_rejects_zero(self):
        with self.assertRaises(ModelError):
            bin_error_pct(30.0, 0.0)


# ------------------------------------------------------------------------------
# Sweep file
# ------------------------------------------------------------------------------


class SweepFileTest(unittest.TestCase):

    def test_garbled_stamp_fails(self):
        text = sweep_text(WarpedRing(BIN_PS), 3).replace("valid 1 tot_valid", "valid 7 tot_valid", 1)
        with self.assertRaises(ModelError):
            read_sweep(text)

    def test_record_without_ring_fails(self):
        text = sweep_text(WarpedRing(BIN_PS), 3).split("\n", 1)[1]
        with self.assertRaises(ModelError):
            read_sweep(text)

    def test_skipped_hits_fail(self):
        text = sweep_text(WarpedRing(BIN_PS), 3).replace("first 2 hits", "first 5 hits")
        with self.assertRaises(ModelError):
            read_sweep(text)

    def test_ring_without_records_fails(self):
        text = sweep_text(WarpedRing(BIN_PS), 3) + "# ring 1 period_ps 1900\n"
        with self.assertRaises(ModelError):
            read_sweep(text)

    def test_empty_sweep_fails(self):
        with self.assertRaises(ModelError):
            read_sweep("")


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------


def stage_text(units=16, drop=None, value="31.5"):
    return "\n".join(f"unit {unit} stage_rise {value} stage_fall 32.0 tap_rise 58.0 tap_fall 56.0"
                     for unit in range(units) if unit != drop)


def sampler_text(lanes=24, pinned=None):
    return "\n".join(f"lane {lane} rising {int(lane < 12)} aperture {-50 - lane % 3} "
                     f"pinned {int(lane == pinned)}" for lane in range(lanes))


class BlockResultTest(unittest.TestCase):

    def test_stage_spread(self):
        lines = "\n".join(line.replace("stage_rise 31.5", f"stage_rise {30 + line_index % 2}")
                          for line_index, line in enumerate(stage_text().splitlines()))
        result = parse_stage(lines)
        self.assertAlmostEqual(result["stage_rise_even"], 30.5)
        self.assertAlmostEqual(result["stage_rise_sigma"], math.sqrt(16 * 0.25 / 14))
        self.assertAlmostEqual(result["tap_fall_odd"], 56.0)

    def test_stage_parities_apart(self):
        lines = "\n".join(line.replace("stage_rise 31.5", f"stage_rise {30 + 2 * (index >= 8)}")
                          for index, line in enumerate(stage_text().splitlines()))
        result = parse_stage(lines)
        self.assertAlmostEqual(result["stage_rise_even"], 30.0)
        self.assertAlmostEqual(result["stage_rise_odd"], 32.0)
        self.assertAlmostEqual(result["stage_rise_sigma"], 0.0)

    def test_missing_unit_fails(self):
        with self.assertRaises(ModelError):
            parse_stage(stage_text(drop=7))

    def test_garbled_delay_fails(self):
        with self.assertRaises(ModelError):
            parse_stage(stage_text(value="3x.5"))

    def test_failed_measure_fails(self):
        with self.assertRaises(ModelError):
            parse_stage(stage_text(value="-1.2e-08"))

    def test_no_stage_output_fails(self):
        with self.assertRaises(ModelError):
            parse_stage("Note: Simulation executed from .control section")

    def test_sampler_directions(self):
        result = parse_samplers(sampler_text())
        self.assertAlmostEqual(result["aperture_rise"].mean, -51.0)
        self.assertAlmostEqual(result["aperture_fall"].mean, -51.0)

    def test_pinned_lane_fails(self):
        with self.assertRaises(ModelError):
            parse_samplers(sampler_text(pinned=3))

    def test_missing_lane_fails(self):
        with self.assertRaises(ModelError):
            parse_samplers(sampler_text(lanes=23))

    def test_counter_chains_in_order(self):
        text = "\n".join(f"bit {bit} ripple_a {300 + 100 * bit} ripple_b {350 + 100 * bit}"
                         for bit in range(5))
        self.assertEqual(parse_counter(text), [300, 400, 500, 600, 700, 350, 450, 550, 650, 750])

    def test_counter_missing_bit_fails(self):
        text = "\n".join(f"bit {bit} ripple_a 300 ripple_b 350" for bit in range(4))
        with self.assertRaises(ModelError):
            parse_counter(text)

    def test_ring_bin(self):
        self.assertAlmostEqual(parse_ring("bin_ps = 3.0660e+01\nbin_ratio_min = 0.86"), 30.66)

    def test_ring_bin_missing_fails(self):
        with self.assertRaises(ModelError):
            parse_ring("bin_ratio_min = 0.86")


# A ring in the extractor's form, cut down to stage 15 and its neighbours
RING = """* ring, extracted
.subckt ring en n14 n15 n16 t14 t15 t16 vdd vss
X1 n15 n14 xs15_m vss sg13_lv_nmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u
X2 xs15_m n14 n15 vss sg13_lv_nmos ad=0.272p pd=2.28u as=0.152p ps=1.18u w=0.8u l=0.13u
X3 n15 n14 vdd vdd sg13_lv_pmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u
X4 vdd n14 n15 vdd sg13_lv_pmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u
X5 xs15_m vdd vss vss sg13_lv_nmos ad=0.608p pd=3.58u as=1.088p ps=7.08u w=3.2u l=0.13u
X6 vss vdd xs15_m vss sg13_lv_nmos ad=1.088p pd=7.08u as=0.608p ps=3.58u w=3.2u l=0.13u
X7 n15 vdd vdd vdd sg13_lv_pmos ad=0.1p pd=1.34u as=0.1p ps=1.34u w=0.15u l=0.13u
X8 vdd n15 t15 vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X9 vss n15 t15 vss sg13_lv_nmos ad=0.21p pd=1.92u as=0.21p ps=1.92u w=0.62u l=0.13u
X10 n16 n15 xs16_m vss sg13_lv_nmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u
X11 n16 n15 vdd vdd sg13_lv_pmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u
Cw1 n14 n15 1.8e-16
Cw2 n15 n16 1.3e-16
Cw3 n15 vdd 1.6e-15
Cw4 t15 vss 9.0e-16
Cw5 n16 vss 1.0e-15
.ends ring
"""


class ExtractedStageTest(unittest.TestCase):

    def test_stage_cut_from_the_ring(self):
        cut = extracted_stage(RING, stage=15)
        self.assertIn(".subckt model_stage15 a y t vdd vss", cut)
        self.assertIn("X1 y a m vss sg13_lv_nmos", cut)
        self.assertIn("Cw1 a y", cut)
        self.assertIn("Cw3 y vdd", cut)
        self.assertNotIn("X10", cut)
        self.assertNotIn("Cw2", cut)
        self.assertNotIn("Cw5", cut)

    def test_schematic_ring_fails(self):
        without = "\n".join(line for line in RING.splitlines() if not line.startswith("C"))
        with self.assertRaises(ModelError):
            extracted_stage(without, stage=15)

    def test_no_ring_fails(self):
        with self.assertRaises(ModelError):
            extracted_stage(".subckt counter a b\n.ends counter\n", stage=15)


if __name__ == "__main__":
    unittest.main()


# ------------------------------------------------------------------------------
# Corner table
# ------------------------------------------------------------------------------

def bench_log(stage_rise):
    names = [figure for _, figure in COLUMNS]
    return "\n".join(f"{name} = {stage_rise if name == 'stage_rise_even_ps' else 100.0 + index}"
                     for index, name in enumerate(names)) + "\ndnl_lsb = 0.3\n"


class CornerTableTest(unittest.TestCase):

    def test_rows_in_corner_order(self):
        text = table({"fast": bench_log(20.5), "typical": bench_log(30.5), "slow": bench_log(48.5)})
        rows = [line.split() for line in text.splitlines() if line and not line.startswith("#")]
        self.assertEqual(rows[0][:2], ["corner", "stage_rise_even"])
        self.assertEqual([row[0] for row in rows[1:]], ["typical", "slow", "fast"])
        self.assertEqual([row[1] for row in rows[1:]], ["30.500", "48.500", "20.500"])
        self.assertEqual(rows[1][-1], f"{100.0 + len(COLUMNS) - 1:.3f}")

    def test_missing_figure_fails(self):
        log = bench_log(30.5).replace("ripple_b4_ps", "ripple_b4")
        with self.assertRaises(CornerError):
            table({"fast": bench_log(20.5), "typical": log, "slow": bench_log(48.5)})

    def test_missing_corner_fails(self):
        with self.assertRaises(CornerError):
            table({"fast": bench_log(20.5), "typical": bench_log(30.5)})

    def test_garbled_value_fails(self):
        log = bench_log(30.5).replace("stage_fall_even_ps = 102.0", "stage_fall_even_ps = 1o2")
        with self.assertRaises(CornerError):
            table({"fast": bench_log(20.5), "typical": log, "slow": bench_log(48.5)})


# ------------------------------------------------------------------------------
# Model sweep
# ------------------------------------------------------------------------------

def model_sweep(folder, **changes):
    values = dict(stage_rise_even=30.0, stage_rise_odd=30.0, stage_fall_even=30.0,
                  stage_fall_odd=30.0, tap_rise_even=20.0, tap_rise_odd=20.0,
                  tap_fall_even=20.0, tap_fall_odd=20.0, aperture_rise=-50.0,
                  aperture_fall=-50.0, aperture_rise_sigma=0.0, aperture_fall_sigma=0.0,
                  stage_rise_sigma=0.0, stage_fall_sigma=0.0, tap_rise_sigma=0.0,
                  tap_fall_sigma=0.0)
    values.update(changes)
    arguments = [f"+{name}={value}" for name, value in values.items()]
    arguments += [f"+ripple{index}={300 + 100 * (index % 5)}" for index in range(10)]
    text = run_model(arguments, seed=1, folder=Path(folder), rings=2, steps=8192)
    periods, records = read_sweep(text)
    return sweep_figures(periods, records)


class ModelSweepTest(unittest.TestCase):
    # make test builds the model first; a missing binary fails here.

    def test_even_ring_has_small_dnl(self):
        with tempfile.TemporaryDirectory() as folder:
            result = model_sweep(folder)
        self.assertLess(result.dnl_lsb, 0.1)
        self.assertEqual(result.code_reversals, 0)
        self.assertAlmostEqual(result.mean_bin_ps, 30.0)

    def test_aperture_difference_moves_dnl(self):
        # Bins alternate by the rising less falling aperture, 6 ps of 30.
        for rise, fall in ((-44.0, -50.0), (-50.0, -44.0)):
            with tempfile.TemporaryDirectory() as folder:
                result = model_sweep(folder, aperture_rise=rise, aperture_fall=fall)
            self.assertGreater(result.dnl_lsb, 0.15)
            self.assertLess(result.dnl_lsb, 0.3)

    def test_slow_stage_parity_moves_mean_bin(self):
        with tempfile.TemporaryDirectory() as folder:
            result = model_sweep(folder, stage_rise_odd=36.0, stage_fall_odd=36.0)
        # stages 0, 2, ..., 30 even and 1, 3, ..., 29 odd
        self.assertAlmostEqual(result.mean_bin_ps, (16 * 30.0 + 15 * 36.0) / 31, places=4)
