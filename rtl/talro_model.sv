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

    // classes of a stage and its tap, and directions of an edge
    localparam int EVEN = 0;
    localparam int ODD  = 1;
    localparam int WRAP = 2;
    localparam int FALL = 0;
    localparam int RISE = 1;

    // -------------------------------------------------------------------------
    // Block parameters, in ps
    // -------------------------------------------------------------------------

    // Means per class and direction from the block runs without mismatch,
    // and mismatch sigmas per direction. A stage's, tap's or aperture's
    // direction is that of its output edge: a rising stage delay ends on a
    // rising node, a rising tap delay on a rising tap, and a rising aperture
    // offset belongs to a rising tap at the sampler. Stage 0 and tap 0 form
    // the wrap class, the other stages and taps the even and odd classes. An
    // aperture offset is the sampling instant less the bank clock's arrival.
    real stage_mean    [3][2];         // [class][falling, rising]
    real tap_mean      [3][2];
    real aperture_mean [3][2];
    real stage_sigma    [2];           // [falling, rising]
    real tap_sigma      [2];
    real aperture_sigma [2];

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

    // Even and odd stage and tap means and the ripples must be given, as
    // +stage_rise_even=31.2 and +ripple0=340. Wrap means not given take the
    // even class's. Sigmas and aperture offsets are zero unless given, which
    // leaves a ring without mismatch.
    function automatic real argument(input string name, input logic required,
                                     input real fallback);
        real value;
        value = fallback;
        if (!$value$plusargs({name, "=%f"}, value) && required) begin
            $display("error: plusarg +%s missing", name);
            $fatal(1);
        end
        return value;
    endfunction

    function automatic string direction_name(input int direction);
        return direction == RISE ? "rise" : "fall";
    endfunction

    task automatic read_parameters();
        string d;
        for (int direction = FALL; direction <= RISE; direction++) begin
            d = direction_name(direction);
            for (int c = EVEN; c <= ODD; c++) begin
                stage_mean[c][direction]    = argument({"stage_", d, c == EVEN ? "_even" : "_odd"}, 1'b1, 0.0);
                tap_mean[c][direction]      = argument({"tap_", d, c == EVEN ? "_even" : "_odd"}, 1'b1, 0.0);
                aperture_mean[c][direction] = argument({"aperture_", d, c == EVEN ? "_even" : "_odd"}, 1'b0, 0.0);
            end
            stage_mean[WRAP][direction]    = argument({"stage_", d, "_wrap"}, 1'b0, stage_mean[EVEN][direction]);
            tap_mean[WRAP][direction]      = argument({"tap_", d, "_wrap"}, 1'b0, tap_mean[EVEN][direction]);
            aperture_mean[WRAP][direction] = argument({"aperture_", d, "_wrap"}, 1'b0, aperture_mean[EVEN][direction]);
            stage_sigma[direction]    = argument({"stage_", d, "_sigma"}, 1'b0, 0.0);
            tap_sigma[direction]      = argument({"tap_", d, "_sigma"}, 1'b0, 0.0);
            aperture_sigma[direction] = argument({"aperture_", d, "_sigma"}, 1'b0, 0.0);
        end
        for (int i = 0; i < 2 * BITS; i++)
            ripple[i] = argument($sformatf("ripple%0d", i), 1'b1, 0.0);
    endtask

    // -------------------------------------------------------------------------
    // One drawn ring
    // -------------------------------------------------------------------------

    real stage_delay [2][STAGES];      // [falling, rising output]
    real tap_delay   [2][STAGES];
    real offset      [3][2][EDGE_IN];  // [bank A, B, T][falling, rising data]

    real transition  [PHASES + 1];     // time of transition j after the start
    real ring_period;

    // Each tap's first two crossings after the start and the direction of
    // the first, and each count bit's first step, kept per ring for the
    // samplers.
    real  tap_first   [STAGES];
    real  tap_second  [STAGES];
    logic first_rises [STAGES];
    real  bit_first   [2*BITS];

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

    function automatic int class_of(input int i);
        return i == 0 ? WRAP : (i % 2 ? ODD : EVEN);
    endfunction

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

    // Sampler inputs of bank T: its 16 tap samplers on taps 0, 2, ..., 30,
    // then its count samplers. A count bit's edge is no tap's, and its
    // samplers take the mean of the even and odd classes.
    function automatic real aperture_of(input int bank, input int input_index, input int direction);
        int tap;
        tap = bank == 2 ? 2 * input_index : input_index;
        if (input_index >= (bank == 2 ? 16 : STAGES))
            return 0.5 * (aperture_mean[EVEN][direction] + aperture_mean[ODD][direction]);
        return aperture_mean[class_of(tap)][direction];
    endfunction

    task automatic draw(input longint unsigned seed);
        state = seed;
        for (int i = 0; i < STAGES; i++) begin
            stage_delay[RISE][i] = stage_mean[class_of(i)][RISE] + stage_sigma[RISE] * normal();
            stage_delay[FALL][i] = stage_mean[class_of(i)][FALL] + stage_sigma[FALL] * normal();
            tap_delay[RISE][i]   = tap_mean[class_of(i)][RISE] + tap_sigma[RISE] * normal();
            tap_delay[FALL][i]   = tap_mean[class_of(i)][FALL] + tap_sigma[FALL] * normal();
        end
        for (int bank = 0; bank < 3; bank++)
            for (int i = 0; i < EDGE_IN; i++) begin
                offset[bank][RISE][i] = aperture_of(bank, i, RISE) + aperture_sigma[RISE] * normal();
                offset[bank][FALL][i] = aperture_of(bank, i, FALL) + aperture_sigma[FALL] * normal();
            end

        // t_j = t_0 + sum of the stage delays that follow the start
        transition[0] = 0.0;
        for (int j = 1; j <= PHASES; j++)
            transition[j] = transition[j - 1] + stage_delay[node_rises(j)][j % STAGES];
        ring_period = transition[PHASES];

        for (int k = 0; k < STAGES; k++) begin
            tap_first[k]   = tap_time(k);
            tap_second[k]  = tap_time(k + STAGES);
            first_rises[k] = logic'(1 - node_rises(k));
        end
        for (int i = 0; i < 2 * BITS; i++)
            bit_first[i] = tap_time((i / BITS) * STAGES) + ripple[i];
    endtask

    function automatic real replica();
        return 0.25 * (tap_mean[EVEN][RISE] + tap_mean[ODD][RISE] + tap_mean[EVEN][FALL] + tap_mean[ODD][FALL])
             - 0.25 * (aperture_mean[EVEN][RISE] + aperture_mean[ODD][RISE]
                       + aperture_mean[EVEN][FALL] + aperture_mean[ODD][FALL]);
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
        return $rtoi($ceil(span / ring_period));
    endfunction

    // Tap k crosses first at transition k and then at k + 31, and each
    // family repeats every ring period.
    function automatic logic tap_level(input int k, input real s,
                                       input real offset_rise, input real offset_fall);
        int count;
        count = taken(tap_first[k], s, first_rises[k] ? offset_rise : offset_fall)
              + taken(tap_second[k], s, first_rises[k] ? offset_fall : offset_rise);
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
        first     = bit_first[chain * BITS + b];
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
            taps[k] = tap_level(k, s, offset[bank][RISE][k], offset[bank][FALL][k]);
        for (int i = 0; i < 2 * BITS; i++)
            count[i] = count_bit(i / BITS, i % BITS, s, offset[bank][RISE][STAGES + i],
                                 offset[bank][FALL][STAGES + i]);
    endtask

    task automatic sample_tot(input real s, output logic [15:0] taps, output logic [9:0] count);
        for (int k = 0; k < 16; k++)
            taps[k] = tap_level(2 * k, s, offset[2][RISE][k], offset[2][FALL][k]);
        for (int i = 0; i < 2 * BITS; i++)
            count[i] = count_bit(i / BITS, i % BITS, s, offset[2][RISE][16 + i], offset[2][FALL][16 + i]);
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
