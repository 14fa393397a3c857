// =============================================================================
// talro_selftest_tb.sv  Self-test logic against the channel model
// =============================================================================

`timescale 1ps / 1fs

module talro_selftest_tb;

    localparam real PERIOD_PS   = 6250.0;
    localparam int  RUN_PERIODS = 8;
    localparam int  RUN_CLOCKS  = 16;
    localparam int  COUNT_MAX   = 63;

    logic       clk         = 1'b0;
    logic       test_mode   = 1'b0;
    logic [5:0] window_low  = '0;
    logic [5:0] window_high = '1;

    logic        ring_run, st_pass, a0;
    logic [5:0]  st_count;
    logic [30:0] toa_taps, cal_taps;
    logic [9:0]  toa_count, cal_count, tot_count;
    logic [15:0] tot_taps;
    logic        valid, tot_valid;

    talro_selftest dut (
        .clk         (clk),
        .test_mode   (test_mode),
        .a0          (a0),
        .window_low  (window_low),
        .window_high (window_high),
        .ring_run    (ring_run),
        .st_count    (st_count),
        .st_pass     (st_pass)
    );

    talro_model model (
        .hit       (1'b0),
        .clk       (clk),
        .test_mode (test_mode),
        .ring_run  (ring_run),
        .toa_taps  (toa_taps),
        .toa_count (toa_count),
        .cal_taps  (cal_taps),
        .cal_count (cal_count),
        .tot_taps  (tot_taps),
        .tot_count (tot_count),
        .valid     (valid),
        .tot_valid (tot_valid),
        .a0        (a0)
    );

    always #(PERIOD_PS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Observed ring_run and a0
    // -------------------------------------------------------------------------

    real run_rise;
    real run_fall;
    int  run_pulses = 0;
    int  a0_rises   = 0;

    always @(posedge ring_run)
        if (ring_run === 1'b1) begin
            run_rise   = $realtime;
            run_pulses = run_pulses + 1;
        end

    always @(negedge ring_run)
        if (ring_run === 1'b0)
            run_fall = $realtime;

    always @(posedge a0)
        if (test_mode === 1'b1 && a0 === 1'b1)
            a0_rises = a0_rises + 1;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    string corner = "corner";
    int    seed   = 1;

    task automatic set_corner();
        void'($value$plusargs("corner=%s", corner));
        void'($value$plusargs("seed=%d", seed));
        model.read_parameters();
        model.draw(64'(seed));
    endtask

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int failures = 0;

    task automatic check(input bit ok, input string text);
        if (!ok) begin
            failures = failures + 1;
            $display("failed: %s", text);
        end
    endtask

    // a0 rises on every second rising crossing of the counter tap, and the
    // ring starts and stops one latency after ring_run.
    function automatic int expected_rises();
        real first, window;
        int  rises;
        first  = model.tap_time(0) + model.ripple[0];
        window = RUN_PERIODS * PERIOD_PS;
        rises  = 0;
        for (int k = 0; k <= COUNT_MAX && first + 2.0 * k * model.ring_period < window; k++)
            rises = rises + 1;
        return rises;
    endfunction

    task automatic check_run(input string name, input int low, input int high);
        bit expected;

        // Icarus 13 reads $isunknown of a concatenation as unknown, so the
        // outputs are reduced to one bit instead.
        check((^{ring_run, st_count, st_pass}) !== 1'bx,
              $sformatf("%s: unknown output, ring_run %b st_count %b st_pass %b",
                        name, ring_run, st_count, st_pass));
        check(run_pulses == 1, $sformatf("%s: %0d ring_run pulses", name, run_pulses));
        check(ring_run === 1'b0, $sformatf("%s: ring_run still high", name));
        check(run_fall - run_rise > RUN_PERIODS * PERIOD_PS - 0.5
              && run_fall - run_rise < RUN_PERIODS * PERIOD_PS + 0.5,
              $sformatf("%s: ring_run high for %.1f ps", name, run_fall - run_rise));
        check((^st_count) !== 1'bx && st_count == a0_rises,
              $sformatf("%s: st_count %0d against %0d a0 rises", name, st_count, a0_rises));
        check(a0_rises == expected_rises(),
              $sformatf("%s: %0d a0 rises against %0d from the ring period %.1f ps",
                        name, a0_rises, expected_rises(), model.ring_period));
        expected = low <= a0_rises && a0_rises <= high;
        check(st_pass === expected,
              $sformatf("%s: st_pass %b for count %0d in window %0d to %0d",
                        name, st_pass, a0_rises, low, high));
    endtask

    task automatic check_clean(input string name);
        check(ring_run === 1'b0 && st_count === 6'd0 && st_pass === 1'b0,
              $sformatf("%s: ring_run %b st_count %b st_pass %b",
                        name, ring_run, st_count, st_pass));
    endtask

    // -------------------------------------------------------------------------
    // Runs
    // -------------------------------------------------------------------------

    // test_mode changes between clock edges, as from a tester pin.
    task automatic release_logic();
        test_mode = 1'b0;
        repeat (3) @(posedge clk);
        #(0.3 * PERIOD_PS);
        run_pulses = 0;
        a0_rises   = 0;
        test_mode  = 1'b1;
    endtask

    function automatic int clamp(input int value);
        return value < 0 ? 0 : value > COUNT_MAX ? COUNT_MAX : value;
    endfunction

    task automatic full_run(input string name, input int low, input int high);
        window_low  = 6'(clamp(low));
        window_high = 6'(clamp(high));
        release_logic();
        repeat (RUN_CLOCKS) @(posedge clk);
        #(0.25 * PERIOD_PS);
        check_run(name, clamp(low), clamp(high));
    endtask

    // Clocks from release: ring_run rises at the third, falls at the
    // eleventh, the count is taken at the thirteenth and the flag at the
    // fourteenth.
    task automatic dropped_run(input string name, input int clocks);
        window_low  = '0;
        window_high = '1;
        release_logic();
        repeat (clocks) @(posedge clk);
        #(0.4 * PERIOD_PS);
        test_mode = 1'b0;
        #(100.0);
        check_clean({name, ", at once"});
        repeat (3) @(posedge clk);
        #(0.25 * PERIOD_PS);
        check_clean({name, ", three clocks on"});
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        int count;

        // The model clears its ripples and draws a default ring at time 0, so
        // the corner is set one step later to avoid the race.
        #(1.0);
        set_corner();
        repeat (2) @(posedge clk);

        full_run("open window", 0, COUNT_MAX);
        count = a0_rises;
        $display("%s: a0 count %0d, ring period %.1f ps", corner, count, model.ring_period);
        check(count > 1 && count < COUNT_MAX - 1,
              $sformatf("open window: a0 count %0d leaves no window around it", count));

        // windows about the count
        full_run("count alone",        count,     count);
        full_run("low at count",       count,     count + 2);
        full_run("high at count",      count - 2, count);
        full_run("around",             count - 1, count + 1);
        full_run("low one above",      count + 1, COUNT_MAX);
        full_run("high one below",     0,         count - 1);
        full_run("below",              count - 3, count - 1);
        full_run("above",              count + 1, count + 3);
        full_run("inverted",           count + 1, count - 1);

        // test_mode dropped during ring_run, before the capture and after the flag
        dropped_run("dropped while ring_run is high", 6);
        full_run("after the drop while running", count - 1, count + 1);
        dropped_run("dropped before the capture", 12);
        full_run("after the drop before capture", count, count);
        dropped_run("dropped after the flag", 15);
        full_run("after the drop after the flag", 0, COUNT_MAX);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
