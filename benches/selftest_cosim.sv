// =============================================================================
// selftest_cosim.sv  Self-test logic packed for ngspice d_cosim
// =============================================================================

// vlnggen lists a module's ports in the order Verilator declares them, which
// is not the source order. Each direction is therefore one vector, whose bits
// map to the d_cosim node list from the most significant bit down.
module selftest_cosim (
    input  logic [14:0] digital_in,
    output logic [7:0]  digital_out
);

    talro_selftest selftest (
        .clk         (digital_in[14]),
        .test_mode   (digital_in[13]),
        .a0          (digital_in[12]),
        .window_low  (digital_in[11:6]),
        .window_high (digital_in[5:0]),
        .ring_run    (digital_out[7]),
        .st_count    (digital_out[6:1]),
        .st_pass     (digital_out[0])
    );

endmodule
