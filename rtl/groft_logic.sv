// Logic of GROFT: the loop logic and the decimation filter on its code stream.
module groft_logic (
    input  logic               clk,
    input  logic               pd,
    input  logic               xin,
    input  logic [2:0]         q,
    output logic               carry_en,
    output logic               dn_en,
    output logic               sample_en,
    output logic               half,
    output logic [2:0]         preset,
    output logic               run,
    output logic [1:0]         code,
    output logic               valid,
    output logic               ready,
    output logic signed [23:0] sample,
    output logic               sample_valid
);

    groft_loop loop (
        .clk, .pd, .xin, .q,
        .carry_en, .dn_en, .sample_en, .half, .preset, .run, .code, .valid, .ready
    );

    groft_decimator decimator (
        .clk, .pd, .valid, .code, .sample, .sample_valid
    );

endmodule
