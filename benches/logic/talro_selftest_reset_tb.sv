// =============================================================================
// talro_selftest_reset_tb.sv  Known outputs of the self-test logic in reset
// =============================================================================

`timescale 1ps / 1fs

module talro_selftest_reset_tb;

    localparam real PERIOD_PS = 6250.0;

    // test_mode starts unknown, as at power-up, and a0 is held low.
    logic       clk         = 1'b0;
    logic       test_mode;
    logic       a0          = 1'b0;
    logic [5:0] window_low  = 6'd5;
    logic [5:0] window_high = 6'd40;

    logic       ring_run, st_pass;
    logic [5:0] st_count;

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

    always #(PERIOD_PS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Unknown bits
    // -------------------------------------------------------------------------

    int unknown_outputs = 0;

    task automatic count_unknown(input string when, input string name,
                                 input logic [5:0] value, input int width);
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                unknown_outputs = unknown_outputs + 1;
                $display("unknown: %s, %s bit %0d is %b", when, name, i, value[i]);
            end
    endtask

    task automatic check_outputs(input string when);
        count_unknown(when, "ring_run", 6'(ring_run), 1);
        count_unknown(when, "st_count", st_count, 6);
        count_unknown(when, "st_pass", 6'(st_pass), 1);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // The first check comes before any clock edge, because the reset is
    // asserted asynchronously.
    initial begin
        #(0.1 * PERIOD_PS);
        test_mode = 1'b0;
        #(0.1 * PERIOD_PS);
        check_outputs("in reset before a clock edge");

        repeat (4) @(posedge clk);
        #(0.3 * PERIOD_PS);
        check_outputs("in reset after four clocks");

        test_mode = 1'b1;
        repeat (2) @(posedge clk);
        #(0.3 * PERIOD_PS);
        check_outputs("two clocks after release");

        repeat (3) @(posedge clk);
        #(0.3 * PERIOD_PS);
        check_outputs("five clocks after release");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
