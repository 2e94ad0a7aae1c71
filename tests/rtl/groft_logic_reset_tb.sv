// Reset test of the logic: counts outputs left unknown after pd, from registers that start unknown.
`timescale 1ns / 1ps

module groft_logic_reset_tb;

    // SETTINGS
    localparam real T_CLK      = 1000.0 / 84.0;  // ns
    localparam real T_FIN      = 100.0;          // ns, 10 MHz input
    localparam real FIN_START  = 37.3;           // ns
    localparam real LOOP_GAIN  = 0.119;          // ladder steps per clock of I_p
    localparam real Q_DELAY    = 2.0;            // ns, strobe to decision
    localparam int  PD_RISE    = 5;              // clocks from the start
    localparam int  PD_CLOCKS  = 20;             // clocks with pd high
    localparam int  RUN_CLOCKS = 20000;          // clocks after pd falls
    localparam int  SETTLE     = 2;              // clocks after pd rises before counting

    // DUT
    logic               clk = 1'b0;
    logic               pd  = 1'b0;
    logic               xin = 1'b0;
    logic [2:0]         q   = 3'b010;
    logic               carry_en, dn_en, sample_en, half, run, code_valid, ready, sample_valid;
    logic [2:0]         preset;
    logic [1:0]         code;
    logic signed [23:0] sample;

    groft_logic dut (
        .clk, .pd, .xin, .q,
        .carry_en, .dn_en, .sample_en, .half, .preset, .run,
        .code, .valid(code_valid), .ready, .sample, .sample_valid
    );

    always #(T_CLK / 2.0) clk = !clk;

    // INPUT
    // xin toggles at every rising input edge, also while pd is high.
    real fin_last = -1.0e9;

    initial begin
        #(FIN_START);
        forever begin
            xin      = !xin;
            fin_last = $realtime;
            #(T_FIN);
        end
    end

    // LOOP STAND-IN
    // I_p runs from the last input edge to Carry and I_n takes 4 clocks of I_p
    // charge after it, so each Carry moves vsum by k (phase - 4) ladder steps.
    // The comparators decide half a clock after Carry against taps at -1, 0
    // and +1 step.
    real vsum = 0.0;
    real phase;

    always @(posedge clk)
        if (carry_en && !pd) begin
            phase = ($realtime - fin_last) / T_CLK;
            if (phase > 13.0) phase = 0.0;
            vsum = vsum + LOOP_GAIN * (phase - 4.0);
            if (vsum > 3.0) vsum = 3.0;
            if (vsum < -3.0) vsum = -3.0;
            @(negedge clk);
            #(Q_DELAY);
            q = {vsum > 1.0, vsum > 0.0, vsum > -1.0};
        end

    // UNKNOWN OUTPUTS
    // Each output is tested on its own, by a reduction XOR, which is unknown
    // exactly when a bit is X or Z.
    localparam int OUTPUTS = 11;

    function automatic int unknown_count();
        bit unknown [OUTPUTS];
        int count = 0;
        unknown[0]  = (^carry_en) === 1'bx;
        unknown[1]  = (^dn_en) === 1'bx;
        unknown[2]  = (^sample_en) === 1'bx;
        unknown[3]  = (^half) === 1'bx;
        unknown[4]  = (^preset) === 1'bx;
        unknown[5]  = (^run) === 1'bx;
        unknown[6]  = (^code) === 1'bx;
        unknown[7]  = (^code_valid) === 1'bx;
        unknown[8]  = (^ready) === 1'bx;
        unknown[9]  = (^sample) === 1'bx;
        unknown[10] = (^sample_valid) === 1'bx;
        for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
        return count;
    endfunction

    bit watch = 1'b0;
    int edges = 0;
    int unknown_outputs = 0;
    int unknown_before_reset = 0;
    int reported = 0;
    int valid_pulses = 0;
    int samples = 0;

    always @(clk) begin
        int count;
        count = unknown_count();
        if (watch) begin
            edges++;
            unknown_outputs += count;
            if (count > 0 && reported < 10) begin
                reported++;
                $display("unknown at %0.3f ns: %0d outputs", $realtime, count);
            end
        end else if (!pd && $realtime < PD_RISE * T_CLK) begin
            unknown_before_reset += count;
        end
    end

    always @(negedge clk) begin
        if (code_valid === 1'b1) valid_pulses++;
        if (sample_valid === 1'b1) samples++;
    end

    // SEQUENCE
    initial begin
        #(PD_RISE * T_CLK);
        pd = 1'b1;
        #(SETTLE * T_CLK);
        watch = 1'b1;
        #((PD_CLOCKS - SETTLE) * T_CLK);
        pd = 1'b0;
        #(RUN_CLOCKS * T_CLK);
        $display("edges = %0d", edges);
        $display("unknown_before_reset = %0d", unknown_before_reset);
        $display("valid_pulses = %0d", valid_pulses);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("done");
        $finish;
    end

endmodule
