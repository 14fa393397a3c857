// =============================================================================
// talro_model_tb.sv  Hit delay sweep of the channel model over many rings
// =============================================================================

`timescale 1ps / 1fs

module talro_model_tb;

    localparam real PERIOD_PS = 6250.0;
    localparam int  FRAME     = 8;
    localparam real WIDTH_PS  = 4000.0;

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

    // clk starts low, so rising edge n of a frame lies n - 1/2 periods after
    // the frame's start.
    always #(PERIOD_PS / 2.0) clk = ~clk;

    real last_edge = 0.0;
    always @(posedge clk) last_edge = $realtime;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    int    rings = 200;
    int    steps = 8192;
    int    seed  = 1;
    real   span  = 12500.0;
    string out   = "model.stamps";

    // -------------------------------------------------------------------------
    // Stamp text
    // -------------------------------------------------------------------------

    function automatic string bits(input logic [63:0] value, input int width);
        string text;
        text = "";
        for (int k = 0; k < width; k++)
            text = {text, value[k] ? "1" : "0"};
        return text;
    endfunction

    function automatic string stamp_text(input int index);
        return $sformatf("hit %0d toa %s %s cal %s %s tot %s %s valid %0d tot_valid %0d",
                         index,
                         bits(64'(toa_taps), 31), bits(64'(toa_count), 10),
                         bits(64'(cal_taps), 31), bits(64'(cal_count), 10),
                         bits(64'(tot_taps), 16), bits(64'(tot_count), 10),
                         valid, tot_valid);
    endfunction

    // -------------------------------------------------------------------------
    // Sweep
    // -------------------------------------------------------------------------

    // Each hit has a frame of its own, long enough for the channel to re-arm.
    // Equal stamps of neighbouring hits are written once, with their count.
    initial begin
        int    file, records, edge_index, run_first, run_edge, run_hits;
        real   frame_start, delay;
        string text, run_text;

        // after the model's own start-up values
        #1;
        void'($value$plusargs("rings=%d", rings));
        void'($value$plusargs("steps=%d", steps));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("span=%f", span));
        void'($value$plusargs("out=%s", out));
        model.read_parameters();

        file = $fopen(out, "w");
        if (file == 0) begin
            $display("error: cannot write %s", out);
            $fatal(1);
        end

        frame_start = 2.0 * PERIOD_PS;
        for (int ring = 0; ring < rings; ring++) begin
            model.draw(64'(seed) * 64'd1000003 + 64'(ring));
            $fdisplay(file, "# ring %0d period_ps %.6f", ring, model.ring_period);
            run_text = "";
            run_hits = 0;
            records  = 0;
            for (int step = 0; step < steps; step++) begin
                delay = span * step / steps;
                #(frame_start + delay - $realtime);
                hit = 1'b1;
                #(WIDTH_PS);
                hit = 1'b0;
                @(posedge valid);
                #(1.0);
                edge_index = $rtoi((last_edge - PERIOD_PS - frame_start) / PERIOD_PS + 0.5);
                text = $sformatf("%s %0d", stamp_text(0), edge_index);
                if (text != run_text) begin
                    if (run_hits > 0) begin
                        $fdisplay(file, "%s # ring %0d first %0d hits %0d edge %0d",
                                  stamp_text_at(records, run_text), ring, run_first,
                                  run_hits, run_edge);
                        records++;
                    end
                    run_text  = text;
                    run_first = step;
                    run_edge  = edge_index;
                    run_hits  = 0;
                end
                run_hits++;
                frame_start = frame_start + FRAME * PERIOD_PS;
            end
            $fdisplay(file, "%s # ring %0d first %0d hits %0d edge %0d",
                      stamp_text_at(records, run_text), ring, run_first, run_hits, run_edge);
        end
        $fclose(file);
        $finish;
    end

    // the stored text with its own index in place of 0, less the edge
    function automatic string stamp_text_at(input int index, input string text);
        int cut;
        cut = text.len() - 1;
        while (cut > 0 && text[cut] != " ")
            cut--;
        return $sformatf("hit %0d%s", index, text.substr(5, cut - 1));
    endfunction

endmodule
