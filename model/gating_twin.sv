// Twin of the sequential kit cells of gating, with the gates that feed them and no delays.
module gating_twin (
    input  logic clk,        // bench clock at the gating pin
    input  logic fin_i,      // input receiver output
    input  logic pd,
    input  logic run,
    input  logic carry_en,
    input  logic dn_en,
    input  logic sample_en,
    input  logic half,
    output logic ff_in,
    output logic ff_carry,
    output logic rise_a,
    output logic hold_a,
    output logic rise_b,
    output logic hold_b,
    output logic sample,
    output logic gclk,
    output logic xin
);

    // RECEIVER AND RESETS
    // two NOR2 with pd hold the internal clock low in power-down
    logic clk_i, rst_n, pd_n;

    assign clk_i = clk & !pd;
    assign rst_n = run & !pd;
    assign pd_n  = !pd;

    // CLOCK GATE
    // lgcp: latch open while the clock is low, AND after it
    logic gate_open;

    always_latch
        if (!clk_i) gate_open = run;

    assign gclk = clk_i & gate_open;

    // INPUT MONITOR
    always_ff @(posedge fin_i or negedge pd_n)
        if (!pd_n) xin <= 1'b0;
        else       xin <= !xin;

    // PHASE DETECTOR
    always_ff @(posedge fin_i or negedge rst_n)
        if (!rst_n) ff_in <= 1'b0;
        else        ff_in <= !ff_in;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) ff_carry <= 1'b0;
        else        ff_carry <= ff_carry ^ carry_en;

    // I_N PULSE
    // rising-edge flop per half, then a latch open while gclk is low
    logic en_a, en_b;

    assign en_a = dn_en & !half;
    assign en_b = dn_en & half;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            rise_a <= 1'b0;
            rise_b <= 1'b0;
        end else begin
            rise_a <= en_a;
            rise_b <= en_b;
        end

    logic held_a, held_b;

    always_latch
        if (!rst_n)     held_a = 1'b0;
        else if (!gclk) held_a = rise_a;

    always_latch
        if (!rst_n)     held_b = 1'b0;
        else if (!gclk) held_b = rise_b;

    assign hold_a = held_a;
    assign hold_b = held_b;

    // STROBE
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) sample <= 1'b0;
        else        sample <= sample_en;

endmodule
