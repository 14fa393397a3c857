// =============================================================================
// talro_model.sv  Real-number timing model of the TDC channel
// =============================================================================

`timescale 1ps / 1fs

module talro_model (
    input  logic        hit,
    input  logic        clk,
    input  logic        test_mode,
    input  logic        ring_run,
    output logic [30:0] toa_taps,
    output logic [9:0]  toa_count,
    output logic [30:0] cal_taps,
    output logic [9:0]  cal_count,
    output logic [15:0] tot_taps,
    output logic [9:0]  tot_count,
    output logic        valid,
    output logic        tot_valid,
    output logic        a0
);

    localparam int STAGES   = 31;
    localparam int PHASES   = 2 * STAGES;
    localparam int BITS     = 5;
    localparam int EDGE_IN  = STAGES + 2 * BITS;

    // -------------------------------------------------------------------------
    // Block parameters, in ps
    // -------------------------------------------------------------------------

    // Means and mismatch sigmas from the block runs. A rising stage or tap
    // delay is the one whose output rises. Even and odd stages differ in the
    // drawn ring's wiring and in their taps' bank T load, so each parity has
    // its own means. An aperture offset is the sampling instant less the bank
    // clock's arrival, for a rising or a falling data edge at the sampler.
    real stage_rise_even     = 30.0;
    real stage_rise_odd      = 30.0;
    real stage_fall_even     = 30.0;
    real stage_fall_odd      = 30.0;
    real stage_rise_sigma    = 0.0;
    real stage_fall_sigma    = 0.0;
    real tap_rise_even       = 20.0;
    real tap_rise_odd        = 20.0;
    real tap_fall_even       = 20.0;
    real tap_fall_odd        = 20.0;
    real tap_rise_sigma      = 0.0;
    real tap_fall_sigma      = 0.0;
    real aperture_rise       = 0.0;
    real aperture_fall       = 0.0;
    real aperture_rise_sigma = 0.0;
    real aperture_fall_sigma = 0.0;

    // counter bit delays from the counter tap's crossing, chain A then B
    real ripple [2*BITS];

    // Every element of the clock path to the banks has a replica on the hit
    // path to the ring, and the clock side carries replicas of the tap and
    // the trim of the sampler's aperture. A bank therefore samples the ring
    // at the edge's delay after the hit, plus the mean tap delay, less the
    // mean aperture offset. The latency only delays the outputs. The set-up
    // is the synchroniser's, which the block runs do not measure.
    real latency = 500.0;
    real setup   = 20.0;

    // -------------------------------------------------------------------------
    // Parameters from the command line
    // -------------------------------------------------------------------------

    // Means and ripples must be given. Sigmas and aperture offsets are zero
    // unless given, which leaves a ring without mismatch.
    function automatic real argument(input string name, input logic required);
        real value;
        value = 0.0;
        if (!$value$plusargs({name, "=%f"}, value) && required) begin
            $display("error: plusarg +%s missing", name);
            $fatal(1);
        end
        return value;
    endfunction

    task automatic read_parameters();
        stage_rise_even     = argument("stage_rise_even", 1'b1);
        stage_rise_odd      = argument("stage_rise_odd", 1'b1);
        stage_fall_even     = argument("stage_fall_even", 1'b1);
        stage_fall_odd      = argument("stage_fall_odd", 1'b1);
        tap_rise_even       = argument("tap_rise_even", 1'b1);
        tap_rise_odd        = argument("tap_rise_odd", 1'b1);
        tap_fall_even       = argument("tap_fall_even", 1'b1);
        tap_fall_odd        = argument("tap_fall_odd", 1'b1);
        stage_rise_sigma    = argument("stage_rise_sigma", 1'b0);
        stage_fall_sigma    = argument("stage_fall_sigma", 1'b0);
        tap_rise_sigma      = argument("tap_rise_sigma", 1'b0);
        tap_fall_sigma      = argument("tap_fall_sigma", 1'b0);
        aperture_rise       = argument("aperture_rise", 1'b0);
        aperture_fall       = argument("aperture_fall", 1'b0);
        aperture_rise_sigma = argument("aperture_rise_sigma", 1'b0);
        aperture_fall_sigma = argument("aperture_fall_sigma", 1'b0);
        for (int i = 0; i < 2 * BITS; i++)
            ripple[i] = argument($sformatf("ripple%0d", i), 1'b1);
    endtask

    // -------------------------------------------------------------------------
    // One drawn ring
    // -------------------------------------------------------------------------

    real stage_delay [2][STAGES];      // [falling, rising output]
    real tap_delay   [2][STAGES];
    real offset      [3][2][EDGE_IN];  // [bank A, B, T][falling, rising data]

    real transition  [PHASES + 1];     // time of transition j after the start
    real ring_period;

    // -------------------------------------------------------------------------
    // Normal draws
    // -------------------------------------------------------------------------

    // SplitMix64, so that a seed gives the same ring in every simulator
    longint unsigned state = 64'd1;

    function automatic real uniform();
        longint unsigned z;
        state = state + 64'h9E3779B97F4A7C15;
        z = state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // -------------------------------------------------------------------------
    // Ring geometry
    // -------------------------------------------------------------------------

    // Stopped, node i rests at 1 - i % 2 and tap i at i % 2. Transition j
    // toggles node j % 31, so a node's lap parity gives its direction.
    function automatic int node_rises(input int j);
        int node, lap;
        node = j % STAGES;
        lap  = j / STAGES;
        return ((1 - node % 2) ^ ((lap + 1) & 1));
    endfunction

    function automatic real transition_time(input int j);
        return transition[j % PHASES] + real'(j / PHASES) * ring_period;
    endfunction

    // tap crossing of transition j, which moves the tap opposite to its node
    function automatic real tap_time(input int j);
        int rises;
        rises = 1 - node_rises(j);
        return transition_time(j) + tap_delay[rises][j % STAGES];
    endfunction

    task automatic draw(input longint unsigned seed);
        state = seed;
        for (int i = 0; i < STAGES; i++) begin
            stage_delay[1][i] = (i % 2 ? stage_rise_odd : stage_rise_even) + stage_rise_sigma * normal();
            stage_delay[0][i] = (i % 2 ? stage_fall_odd : stage_fall_even) + stage_fall_sigma * normal();
            tap_delay[1][i]   = (i % 2 ? tap_rise_odd : tap_rise_even) + tap_rise_sigma * normal();
            tap_delay[0][i]   = (i % 2 ? tap_fall_odd : tap_fall_even) + tap_fall_sigma * normal();
        end
        for (int bank = 0; bank < 3; bank++)
            for (int i = 0; i < EDGE_IN; i++) begin
                offset[bank][1][i] = aperture_rise + aperture_rise_sigma * normal();
                offset[bank][0][i] = aperture_fall + aperture_fall_sigma * normal();
            end

        // t_j = t_0 + sum of the stage delays that follow the start
        transition[0] = 0.0;
        for (int j = 1; j <= PHASES; j++)
            transition[j] = transition[j - 1] + stage_delay[node_rises(j)][j % STAGES];
        ring_period = transition[PHASES];
    endtask

    function automatic real replica();
        return 0.25 * (tap_rise_even + tap_rise_odd + tap_fall_even + tap_fall_odd)
             - 0.5 * (aperture_rise + aperture_fall);
    endfunction

    // -------------------------------------------------------------------------
    // Samplers
    // -------------------------------------------------------------------------

    // Crossings of one family at first + n * period taken by a sampler that
    // reads at s + offset
    function automatic int taken(input real first, input real s, input real offset);
        real span;
        span = s + offset - first;
        if (span <= 0.0)
            return 0;
        return int'($ceil(span / ring_period));
    endfunction

    // Tap k crosses first at transition k and then at k + 31, and each
    // family repeats every ring period.
    function automatic logic tap_level(input int k, input real s,
                                       input real offset_rise, input real offset_fall);
        int first_rises, count;
        first_rises = 1 - node_rises(k);
        count = taken(tap_time(k), s, first_rises ? offset_rise : offset_fall)
              + taken(tap_time(k + STAGES), s, first_rises ? offset_fall : offset_rise);
        return logic'((k % 2) ^ (count & 1));
    endfunction

    // Chain A steps on the counter tap's rising crossings (transitions 0, 62,
    // ...) and chain B on its falling ones (31, 93, ...). Bit b of a chain
    // moves at its step plus the ripple to that bit. Near a toggle the
    // sampler's offset for the toggle's direction decides.
    function automatic logic count_bit(input int chain, input int b, input real s,
                                       input real offset_rise, input real offset_fall);
        real first;
        int  with_rise, with_fall, low, high;
        logic level_low, level_high;
        first     = tap_time(chain * STAGES) + ripple[chain * BITS + b];
        with_rise = taken(first, s, offset_rise);
        with_fall = taken(first, s, offset_fall);
        low  = (with_rise < with_fall) ? with_rise : with_fall;
        high = (with_rise < with_fall) ? with_fall : with_rise;
        level_low  = logic'((low  >> b) & 1);
        level_high = logic'((high >> b) & 1);
        if (level_low == level_high)
            return level_low;
        return (level_high ? with_rise : with_fall) == high ? level_high : level_low;
    endfunction

    // -------------------------------------------------------------------------
    // Banks
    // -------------------------------------------------------------------------

    // s is the sampling instant after the ring's start. Bank T takes the
    // even taps, and its count samplers follow its 16 tap samplers.
    task automatic sample_edge(input int bank, input real s,
                               output logic [30:0] taps, output logic [9:0] count);
        for (int k = 0; k < STAGES; k++)
            taps[k] = tap_level(k, s, offset[bank][1][k], offset[bank][0][k]);
        for (int i = 0; i < 2 * BITS; i++)
            count[i] = count_bit(i / BITS, i % BITS, s, offset[bank][1][STAGES + i],
                                 offset[bank][0][STAGES + i]);
    endtask

    task automatic sample_tot(input real s, output logic [15:0] taps, output logic [9:0] count);
        for (int k = 0; k < 16; k++)
            taps[k] = tap_level(2 * k, s, offset[2][1][k], offset[2][0][k]);
        for (int i = 0; i < 2 * BITS; i++)
            count[i] = count_bit(i / BITS, i % BITS, s, offset[2][1][16 + i], offset[2][0][16 + i]);
    endtask

    // -------------------------------------------------------------------------
    // Hit sequence
    // -------------------------------------------------------------------------

    // An edge takes the hit when the hit leads it by the set-up.
    logic armed   = 1'b1;
    logic started = 1'b0;
    logic tot_due = 1'b0;
    int   edges   = 0;
    real  hit_time;

    logic [30:0] edge_taps;
    logic [9:0]  edge_count;
    logic [15:0] fall_taps;
    logic [9:0]  fall_count;

    // Benches set the parameters after time 0, so these values never
    // overwrite theirs.
    initial begin
        for (int i = 0; i < 2 * BITS; i++)
            ripple[i] = 0.0;
        draw(64'd1);
        valid     = 1'b0;
        tot_valid = 1'b0;
        toa_taps  = '0;
        toa_count = '0;
        cal_taps  = '0;
        cal_count = '0;
        tot_taps  = '0;
        tot_count = '0;
    end

    always @(posedge hit)
        if (armed && !test_mode && !ring_run) begin
            armed      = 1'b0;
            started    = 1'b1;
            tot_due    = 1'b1;
            edges      = 0;
            hit_time   = $realtime;
        end

    always @(negedge hit)
        if (started && tot_due) begin
            tot_due = 1'b0;
            sample_tot($realtime - hit_time + replica(), fall_taps, fall_count);
            #(latency);
            tot_taps  = fall_taps;
            tot_count = fall_count;
            tot_valid = 1'b1;
        end

    // Edges A and B sample. The pixel takes the stamps at the second edge
    // after B, the fourth edge, where the token's fourth stage re-arms.
    always @(posedge clk)
        if (started && (edges > 0 || $realtime - hit_time >= setup)) begin
            edges = edges + 1;
            if (edges == 1) begin
                sample_edge(0, $realtime - hit_time + replica(), edge_taps, edge_count);
                #(latency);
                toa_taps  = edge_taps;
                toa_count = edge_count;
            end else if (edges == 2) begin
                sample_edge(1, $realtime - hit_time + replica(), edge_taps, edge_count);
                #(latency);
                cal_taps  = edge_taps;
                cal_count = edge_count;
                valid     = 1'b1;
            end else if (edges == 4) begin
                started   = 1'b0;
                tot_due   = 1'b0;
                valid     = 1'b0;
                tot_valid = 1'b0;
                armed     = 1'b1;
            end
        end

    // -------------------------------------------------------------------------
    // Free run for the self-test
    // -------------------------------------------------------------------------

    // ring_run starts the ring through the same gate, and the counter is
    // cleared again once ring_run has fallen. a0 follows chain A's first bit.
    // A new ring_run within a ring period and the latency after the last
    // one's fall is lost, which the self-test logic never asks for.
    real  run_start;
    real  next_edge;
    int   run_edges = 0;
    logic running   = 1'b0;

    initial a0 = 1'b0;

    always @(posedge ring_run) begin
        running   = 1'b1;
        run_start = $realtime + latency;
        run_edges = 0;
        while (running) begin
            next_edge = run_start + tap_time(run_edges * PHASES) + ripple[0] - $realtime;
            if (next_edge > 0.0)
                #(next_edge);
            if (running) begin
                a0 = ~a0;
                run_edges = run_edges + 1;
            end
        end
    end

    // The gate stops node 0 at once, so no rising counter tap follows.
    always @(negedge ring_run) begin
        #(latency);
        running = 1'b0;
        a0 = 1'b0;
    end

endmodule
