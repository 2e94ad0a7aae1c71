// Loop logic with one input vector and one output vector, for d_cosim in ngspice.
//
// | Bit        | Signal       |
// |------------|--------------|
// | in[5]      | clk          |
// | in[4]      | pd           |
// | in[3]      | xin          |
// | in[2:0]    | q[2:0]       |
// | out[11]    | carry_en     |
// | out[10]    | dn_en        |
// | out[9]     | sample_en    |
// | out[8]     | half         |
// | out[7:5]   | preset[2:0]  |
// | out[4]     | run          |
// | out[3:2]   | code[1:0]    |
// | out[1]     | valid        |
// | out[0]     | ready        |
//
// A d_cosim node list starts at the highest bit, so the instance reads
// [clk pd xin q2 q1 q0] [carry_en dn_en sample_en half preset2 preset1 preset0 run code1 code0 valid ready].
module groft_loop_cosim (
    input  logic [5:0]  in,
    output logic [11:0] out
);

    groft_loop loop (
        .clk       (in[5]),
        .pd        (in[4]),
        .xin       (in[3]),
        .q         (in[2:0]),
        .carry_en  (out[11]),
        .dn_en     (out[10]),
        .sample_en (out[9]),
        .half      (out[8]),
        .preset    (out[7:5]),
        .run       (out[4]),
        .code      (out[3:2]),
        .valid     (out[1]),
        .ready     (out[0])
    );

endmodule
