// Gating twin with one input vector and one output vector, for d_cosim in ngspice.
//
// | Bit     | Signal    |   | Bit     | Signal   |
// |---------|-----------|---|---------|----------|
// | in[7]   | clk       |   | out[8]  | ff_in    |
// | in[6]   | fin_i     |   | out[7]  | ff_carry |
// | in[5]   | pd        |   | out[6]  | rise_a   |
// | in[4]   | run       |   | out[5]  | hold_a   |
// | in[3]   | carry_en  |   | out[4]  | rise_b   |
// | in[2]   | dn_en     |   | out[3]  | hold_b   |
// | in[1]   | sample_en |   | out[2]  | sample   |
// | in[0]   | half      |   | out[1]  | gclk     |
// |         |           |   | out[0]  | xin      |
//
// A d_cosim node list starts at the highest bit, so the instance reads
// [clk fin_i pd run carry_en dn_en sample_en half]
// [ff_in ff_carry rise_a hold_a rise_b hold_b sample gclk xin].
module gating_twin_cosim (
    input  logic [7:0] in,
    output logic [8:0] out
);

    gating_twin twin (
        .clk       (in[7]),
        .fin_i     (in[6]),
        .pd        (in[5]),
        .run       (in[4]),
        .carry_en  (in[3]),
        .dn_en     (in[2]),
        .sample_en (in[1]),
        .half      (in[0]),
        .ff_in     (out[8]),
        .ff_carry  (out[7]),
        .rise_a    (out[6]),
        .hold_a    (out[5]),
        .rise_b    (out[4]),
        .hold_b    (out[3]),
        .sample    (out[2]),
        .gclk      (out[1]),
        .xin       (out[0])
    );

endmodule
