// =============================================================================
// talro_selftest.sv  Production self-test of the ring frequency
// =============================================================================

module talro_selftest (
    input  logic       clk,
    input  logic       test_mode,
    input  logic       a0,
    input  logic [5:0] window_low,
    input  logic [5:0] window_high,
    output logic       ring_run,
    output logic [5:0] st_count,
    output logic       st_pass
);

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------

    // The reset is asserted at once by test_mode low and released through two
    // flops, because the clock gate gives no guaranteed recovery time.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge test_mode)
        if (!test_mode)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    localparam logic [3:0] RUN_PERIODS = 4'd8;
    localparam logic [3:0] CAPTURE     = RUN_PERIODS + 4'd2;
    localparam logic [3:0] FINAL       = CAPTURE + 4'd1;

    logic [3:0] phase;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            phase <= '0;
        else if (phase != FINAL)
            phase <= phase + 4'd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            ring_run <= 1'b0;
        else
            ring_run <= phase < RUN_PERIODS;

    // -------------------------------------------------------------------------
    // Ring edge counter
    // -------------------------------------------------------------------------

    // a0 runs faster than clk and clocks the counter itself. The counter
    // stops at 63, where a runaway ring fails every window below 63.
    logic [5:0] edge_count;

    always_ff @(posedge a0 or negedge reset_n)
        if (!reset_n)
            edge_count <= '0;
        else if (edge_count != '1)
            edge_count <= edge_count + 6'd1;

    // -------------------------------------------------------------------------
    // Capture and compare
    // -------------------------------------------------------------------------

    // edge_count leaves the a0 domain only here, two periods after ring_run
    // falls, when the ring has wound down and a0 is quiet. The path must be
    // declared asynchronous in the timing constraints.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            st_count <= '0;
        else if (phase == CAPTURE)
            st_count <= edge_count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            st_pass <= 1'b0;
        else
            st_pass <= phase == FINAL
                       && st_count >= window_low
                       && st_count <= window_high;

endmodule
