// =============================================================================
// talro_model_tb.sv  Hit delay sweep of the channel model over many rings
// =============================================================================

`timescale 1ps / 1fs

module talro_model_tb;

    localparam real PERIOD_PS = 6250.0;
    localparam int  FRAME     = 8;
    localparam real WIDTH_PS  = 4000.0;
    localparam int  FIRST_J   = 31;    // first tap crossing written per ring
    localparam int  LAST_J    = 93;    // last one, tap 0's fourth crossing

    logic        hit       = 1'b0;
    logic        clk       = 1'b0;
    logic [30:0] toa_taps, cal_taps;
    logic [9:0]  toa_count, cal_count, tot_count;
    logic [15:0] tot_taps;
    logic        valid, tot_valid, a0;

    talro_model model (
        .hit       (hit),
        .clk       (clk),
        .test_mode (1'b0),
        .ring_run  (1'b0),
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

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // A process sweeps rings first to first + rings - 1 of the seeded set.
    int    first = 0;
    int    rings = 200;
    int    steps = 8192;
    int    seed  = 1;
    real   span  = 12500.0;
    string out   = "model.stamps";

    function automatic void read_arguments();
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("rings=%d", rings));
        void'($value$plusargs("steps=%d", steps));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("span=%f", span));
        void'($value$plusargs("out=%s", out));
    endfunction

    // Each hit has a frame of its own, long enough for the channel to re-arm.
    function automatic real frame_time(input int ring, input int step);
        return 2.0 * PERIOD_PS + (real'(ring) * steps + step) * FRAME * PERIOD_PS;
    endfunction

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------

    // clk starts low, so rising edge n of a frame lies n - 1/2 periods after
    // the frame's start. It starts at the first ring's frames, so that every
    // time of a ring, and every rounding of it, is the same whichever ring a
    // process starts with.
    initial begin
        read_arguments();
        #(frame_time(first, 0) - 2.0 * PERIOD_PS);
        forever #(PERIOD_PS / 2.0) clk = ~clk;
    end

    real last_edge = 0.0;
    always @(posedge clk) last_edge = $realtime;

    // -------------------------------------------------------------------------
    // Stamp text
    // -------------------------------------------------------------------------

    // A stamp's bits as the stamp file writes them, tap or bit 0 first
    typedef struct packed {
        logic [30:0] toa_taps;
        logic [9:0]  toa_count;
        logic [30:0] cal_taps;
        logic [9:0]  cal_count;
        logic [15:0] tot_taps;
        logic [9:0]  tot_count;
        logic        valid;
        logic        tot_valid;
    } stamp_t;

    function automatic string bits(input logic [63:0] value, input int width);
        string text;
        text = "";
        for (int k = 0; k < width; k++)
            text = {text, value[k] ? "1" : "0"};
        return text;
    endfunction

    function automatic string stamp_text(input int index, input stamp_t stamp);
        return $sformatf("hit %0d toa %s %s cal %s %s tot %s %s valid %0d tot_valid %0d",
                         index,
                         bits(64'(stamp.toa_taps), 31), bits(64'(stamp.toa_count), 10),
                         bits(64'(stamp.cal_taps), 31), bits(64'(stamp.cal_count), 10),
                         bits(64'(stamp.tot_taps), 16), bits(64'(stamp.tot_count), 10),
                         stamp.valid, stamp.tot_valid);
    endfunction

    // -------------------------------------------------------------------------
    // Sweep
    // -------------------------------------------------------------------------

    // Equal stamps of neighbouring hits, at the same clock edge, are written
    // once with their count. Each ring's record starts with its period and
    // the tap crossings of transitions 31 to 93 after its start.
    initial begin
        int     file, records, edge_index, run_first, run_edge, run_hits;
        real    frame_start, delay;
        stamp_t stamp, run_stamp;
        string  text;

        // after the model's own start-up values
        #1;
        read_arguments();
        model.read_parameters();

        file = $fopen(out, "w");
        if (file == 0) begin
            $display("error: cannot write %s", out);
            $fatal(1);
        end

        for (int ring = first; ring < first + rings; ring++) begin
            model.draw(64'(seed) * 64'd1000003 + 64'(ring));
            $fdisplay(file, "# ring %0d period_ps %.6f", ring, model.ring_period);
            text = $sformatf("# ring %0d crossings_ps", ring);
            for (int j = FIRST_J; j <= LAST_J; j++)
                text = {text, $sformatf(" %.6f", model.tap_time(j))};
            $fdisplay(file, "%s", text);
            run_hits = 0;
            run_edge = 0;
            records  = 0;
            for (int step = 0; step < steps; step++) begin
                frame_start = frame_time(ring, step);
                delay = span * step / steps;
                #(frame_start + delay - $realtime);
                hit = 1'b1;
                #(WIDTH_PS);
                hit = 1'b0;
                @(posedge valid);
                #(1.0);
                edge_index = $rtoi((last_edge - PERIOD_PS - frame_start) / PERIOD_PS + 0.5);
                stamp = '{toa_taps, toa_count, cal_taps, cal_count, tot_taps, tot_count,
                          valid, tot_valid};
                if (run_hits == 0 || stamp != run_stamp || edge_index != run_edge) begin
                    if (run_hits > 0) begin
                        $fdisplay(file, "%s # ring %0d first %0d hits %0d edge %0d",
                                  stamp_text(records, run_stamp), ring, run_first,
                                  run_hits, run_edge);
                        records++;
                    end
                    run_stamp = stamp;
                    run_first = step;
                    run_edge  = edge_index;
                    run_hits  = 0;
                end
                run_hits++;
            end
            $fdisplay(file, "%s # ring %0d first %0d hits %0d edge %0d",
                      stamp_text(records, run_stamp), ring, run_first, run_hits, run_edge);
        end
        $fclose(file);
        $finish;
    end

endmodule
