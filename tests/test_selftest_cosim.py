# ==============================================================================
# test_selftest_cosim.py  Tests of the self-test logic and its co-simulation
# ==============================================================================

import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
DECK      = ROOT / "tests" / "cases" / "selftest_cosim.sp"
LIBRARY   = ROOT / "build" / "cosim" / "selftest_cosim.so"
MAKEFILE  = ROOT / "mk" / "cosim.mk"
RTL       = ROOT / "rtl" / "talro_selftest.sv"
WRAPPER   = ROOT / "benches" / "selftest_cosim.sv"

PERIOD_NS      = 6.25
RUN_PERIODS    = 8
STEP_NS        = 0.02
EXPECTED_COUNT = 12
CASES          = (0, 1, 2)

FIELDS = (
    "window_low", "window_high", "ring_run_ns", "a0_edges", "a0_late",
    "count_early", "count_low", "count_high",
    "pass_early", "pass_low", "pass_high", "idle_before", "idle_after",
)

FAILURE_MARKERS = ("failed!", "Error", "Cannot open", "failed to load")

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def require_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise AssertionError(f"missing tools: {', '.join(missing)}")


def parse_cases(text):
    """Return {case: {field: value}} from the lines the smoke deck prints."""
    for marker in FAILURE_MARKERS:
        if marker in text:
            raise ValueError(f"simulation log holds '{marker}'")
    cases = {}
    for match in re.finditer(r"^selftest case (\S+) (.*)$", text, re.MULTILINE):
        case = int(match.group(1))
        tokens = match.group(2).split()
        if len(tokens) != 2 * len(FIELDS):
            raise ValueError(f"case {case}: {len(tokens)} tokens")
        values = {}
        for name, value in zip(tokens[0::2], tokens[1::2]):
            if name not in FIELDS or name in values:
                raise ValueError(f"case {case}: unexpected field {name}")
            values[name] = float(value)
            # Every measure is preset to -1, which marks one that failed.
            if values[name] < 0:
                raise ValueError(f"case {case}: {name} = {value}")
        if case in cases:
            raise ValueError(f"case {case} printed twice")
        cases[case] = values
    if sorted(cases) != list(CASES):
        raise ValueError(f"cases {sorted(cases)} printed, {list(CASES)} expected")
    return cases


def in_window(count, low, high):
    return low <= count <= high


_build = {}


def build_library():
    """Build the library once per test run and return the make output."""
    if "output" not in _build:
        require_tools("make", "ngspice", "verilator")
        result = subprocess.run(
            ["make", "-f", str(MAKEFILE.relative_to(ROOT)), "cosim"],
            cwd=ROOT, capture_output=True, text=True, timeout=600)
        _build["output"] = result.stdout + result.stderr
        _build["status"] = result.returncode
    if _build["status"] != 0:
        raise AssertionError("cosim build failed:\n" + _build["output"])
    if not LIBRARY.is_file():
        raise AssertionError(f"{LIBRARY} was not built")
    return _build["output"]


def run_deck(deck):
    require_tools("ngspice")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


_smoke = {}


def smoke_cases():
    if "cases" not in _smoke:
        build_library()
        _smoke["cases"] = parse_cases(run_deck(DECK))
    return _smoke["cases"]


# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

GOOD_LINE = ("selftest case {case} window_low 4 window_high 11 ring_run_ns 50 "
             "a0_edges 12 a0_late 0 count_early 0 count_low 12 count_high 12 "
             "pass_early 0 pass_low 0 pass_high 0 idle_before 0 idle_after 0")


class TestParse(unittest.TestCase):

    def good_log(self):
        return "\n".join(GOOD_LINE.format(case=case) for case in CASES) + "\n"

    def test_known_log(self):
        cases = parse_cases("Circuit: x\n" + self.good_log())
        self.assertEqual(sorted(cases), list(CASES))
        self.assertEqual(cases[1]["window_high"], 11.0)
        self.assertEqual(cases[2]["ring_run_ns"], 50.0)

    def test_missing_case_fails(self):
        lines = self.good_log().splitlines()
        with self.assertRaises(ValueError):
            parse_cases("\n".join(lines[:2]))

    def test_missing_field_fails(self):
        log = self.good_log().replace(" a0_late 0", "")
        with self.assertRaises(ValueError):
            parse_cases(log)

    def test_garbled_value_fails(self):
        log = self.good_log().replace("count_low 12", "count_low 1z")
        with self.assertRaises(ValueError):
            parse_cases(log)

    def test_sentinel_fails(self):
        log = self.good_log().replace("ring_run_ns 50", "ring_run_ns -1")
        with self.assertRaises(ValueError):
            parse_cases(log)

    def test_failed_measure_fails(self):
        log = " meas tran rr_rise when v(ring_run_a)=0.6 rise=1 failed!\n" + self.good_log()
        with self.assertRaises(ValueError):
            parse_cases(log)

    def test_empty_log_fails(self):
        with self.assertRaises(ValueError):
            parse_cases("")

    def test_window_bounds(self):
        self.assertTrue(in_window(12, 12, 12))
        self.assertFalse(in_window(12, 4, 11))
        self.assertFalse(in_window(12, 13, 40))
        self.assertFalse(in_window(12, 40, 13))


# ------------------------------------------------------------------------------
# Co-simulation
# ------------------------------------------------------------------------------


class TestCosim(unittest.TestCase):

    def test_library_built_without_native_tuning(self):
        build_library()
        log = (LIBRARY.parent / "selftest_cosim.work" / "vlnggen.log").read_text()
        self.assertNotIn("-march=native", log)

    def test_ring_run_lasts_eight_periods(self):
        for case, values in smoke_cases().items():
            with self.subTest(case=case):
                self.assertAlmostEqual(values["ring_run_ns"], RUN_PERIODS * PERIOD_NS,
                                       delta=STEP_NS)

    def test_count_is_a0_edges_in_ring_run(self):
        for case, values in smoke_cases().items():
            with self.subTest(case=case):
                self.assertEqual(values["count_early"], 0)
                self.assertEqual(values["count_low"], values["count_high"])
                self.assertEqual(values["a0_late"], 0)
                self.assertEqual(values["count_low"], values["a0_edges"])
                self.assertEqual(values["count_low"], EXPECTED_COUNT)

    def test_windows_cover_below_around_and_above(self):
        positions = set()
        for values in smoke_cases().values():
            count = values["count_low"]
            if values["window_high"] < count:
                positions.add("below")
            elif values["window_low"] > count:
                positions.add("above")
            else:
                positions.add("around")
        self.assertEqual(positions, {"below", "around", "above"})

    def test_pass_flag(self):
        for case, values in smoke_cases().items():
            with self.subTest(case=case):
                expected = in_window(values["count_low"], values["window_low"],
                                     values["window_high"])
                self.assertEqual(values["pass_early"], 0)
                self.assertEqual(values["pass_low"], values["pass_high"])
                self.assertEqual(bool(values["pass_low"]), expected)

    def test_outputs_idle_without_test_mode(self):
        for case, values in smoke_cases().items():
            with self.subTest(case=case):
                self.assertEqual(values["idle_before"], 0)
                self.assertEqual(values["idle_after"], 0)

    def test_missing_library_fails(self):
        build_library()
        deck = DECK.read_text()
        self.assertIn("build/cosim/selftest_cosim.so", deck)
        with tempfile.TemporaryDirectory() as folder:
            broken = Path(folder) / "missing_library.sp"
            broken.write_text(deck.replace("build/cosim/selftest_cosim.so",
                                           "build/cosim/no_such_library.so"))
            with self.assertRaises(ValueError):
                parse_cases(run_deck(broken))


# ------------------------------------------------------------------------------
# Verilator and Icarus
# ------------------------------------------------------------------------------

# The ring is modelled as a0 toggling every half of its own period while ring_run
# is high.
# It keeps its level when ring_run falls, and a tail adds one rising edge after
# the fall, as a ring winding down can.
ICARUS_BENCH = r"""
`timescale 1ps/1ps
module bench;
    localparam int PERIOD = 6250;

    logic       clk_free  = 1'b0;
    logic       gate      = 1'b0;
    logic       test_mode;
    logic       a0        = 1'b0;
    logic [5:0] window_low  = '0;
    logic [5:0] window_high = '0;
    wire        clk = clk_free & gate;
    wire        ring_run;
    wire  [5:0] st_count;
    wire        st_pass;

    int  errors      = 0;
    int  half_period = 1050;
    int  tail        = 0;
    int  reference   = 0;
    bit  fell        = 0;
    time run_start   = 0;
    time run_end     = 0;

    talro_selftest selftest (
        .clk(clk), .test_mode(test_mode), .a0(a0),
        .window_low(window_low), .window_high(window_high),
        .ring_run(ring_run), .st_count(st_count), .st_pass(st_pass));

    always #(PERIOD / 2) clk_free = ~clk_free;
    always @(clk_free or test_mode) if (!clk_free) gate = test_mode;

    always @(posedge a0) if (test_mode) reference = reference + 1;
    always @(negedge test_mode) a0 = 1'b0;
    always @(posedge ring_run) run_start = $time;
    always @(negedge ring_run) begin run_end = $time; fell = 1; end

    always @(posedge ring_run) begin
        #(half_period);
        while (ring_run) begin
            a0 = ~a0;
            #(half_period);
        end
        if (tail > 0) begin
            #(tail);
            if (a0) begin a0 = 1'b0; #200; end
            a0 = 1'b1;
        end
    end

    always @(posedge clk) begin
        #1;
        if ((st_count != 0 || st_pass) && !(fell && $time >= run_end + 2 * PERIOD)) begin
            $display("FAIL %0t: count %0d pass %0d before the count is final",
                     $time, st_count, st_pass);
            errors = errors + 1;
        end
        if (st_pass && (st_count < window_low || st_count > window_high)) begin
            $display("FAIL %0t: pass with count %0d outside the window", $time, st_count);
            errors = errors + 1;
        end
    end

    task automatic scenario(input string name, input int half, input int late,
                            input int low, input int high, input int expected);
        int count;
        half_period = half;
        tail        = late;
        window_low  = low[5:0];
        window_high = high[5:0];
        reference   = 0;
        fell        = 0;
        #(PERIOD + 1000);
        test_mode = 1'b1;
        repeat (20) @(posedge clk);
        #1;
        count = reference > 63 ? 63 : reference;
        if (reference != expected) begin
            $display("FAIL %s: %0d a0 edges, %0d intended", name, reference, expected);
            errors = errors + 1;
        end
        if (run_end - run_start != 8 * PERIOD) begin
            $display("FAIL %s: ring_run high for %0t", name, run_end - run_start);
            errors = errors + 1;
        end
        if (st_count != count) begin
            $display("FAIL %s: count %0d, %0d a0 edges", name, st_count, reference);
            errors = errors + 1;
        end
        if (st_pass != (count >= low && count <= high)) begin
            $display("FAIL %s: pass %0d for %0d in [%0d, %0d]", name, st_pass, count, low, high);
            errors = errors + 1;
        end
        $display("CASE %s count %0d edges %0d pass %0d", name, st_count, reference, st_pass);
        test_mode = 1'b0;
        #1;
        if (ring_run !== 1'b0 || st_count !== 6'd0 || st_pass !== 1'b0) begin
            $display("FAIL %s: outputs not cleared by test_mode low", name);
            errors = errors + 1;
        end
    endtask

    // RTL clears on an edge of test_mode, so it is taken from x to 0 first.
    initial begin
        #1 test_mode = 1'b0;
        #(PERIOD * 3);
        scenario("typical_below",  2100,    0,  4, 11, 12);
        scenario("typical_around", 2100,    0, 12, 12, 12);
        scenario("typical_above",  2100,    0, 13, 40, 12);
        scenario("from_zero",      2100,    0,  0,  5, 12);
        scenario("slow",           2914,    0,  7,  9,  9);
        scenario("fast",           1190,    0, 20, 22, 21);
        scenario("wind_down",      2100, 2500, 13, 13, 13);
        scenario("saturated",       300,    0, 63, 63, 83);
        $display("DONE errors %0d", errors);
        $finish;
    end
endmodule
"""


class TestLogic(unittest.TestCase):

    def test_verilator_lint(self):
        require_tools("verilator")
        result = subprocess.run(
            ["verilator", "--lint-only", "-Wall", "--top-module", "selftest_cosim",
             str(WRAPPER), str(RTL)],
            cwd=ROOT, capture_output=True, text=True, timeout=120)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertNotIn("%Warning", result.stdout + result.stderr)

    def test_icarus_bench(self):
        require_tools("iverilog", "vvp")
        with tempfile.TemporaryDirectory() as folder:
            bench = Path(folder) / "bench.sv"
            binary = Path(folder) / "bench.vvp"
            bench.write_text(ICARUS_BENCH)
            compiled = subprocess.run(
                ["iverilog", "-g2012", "-o", str(binary), str(bench), str(RTL)],
                capture_output=True, text=True, timeout=120)
            self.assertEqual(compiled.returncode, 0, compiled.stdout + compiled.stderr)
            result = subprocess.run(["vvp", "-n", str(binary)],
                                    capture_output=True, text=True, timeout=120)
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        self.assertIn("DONE errors 0", output, output)
        self.assertEqual(output.count("CASE "), 8, output)
        self.assertIn("CASE saturated count 63", output, output)
        self.assertIn("CASE wind_down count 13 edges 13 pass 1", output, output)


if __name__ == "__main__":
    unittest.main()
