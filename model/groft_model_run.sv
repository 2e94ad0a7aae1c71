// One run of the loop logic on the real-number model, writing the code of every Carry event after release.
`timescale 1ns / 1fs

module groft_model_run;

    localparam real T_CLK = 1000.0 / 84.0;

    // SETTINGS
    // The input and the record, each from a plusarg. The input's rising
    // edges cross mid-supply where its phase, in cycles, is a whole number.
    real   fin_hz       = 10e6;
    real   deviation_hz = 0.0;
    real   message_hz   = 12e3;
    real   phase        = 0.0;     // carrier phase at the first edge time, in cycles
    real   first_ns     = 3.6;     // first rising edge without the phase shift
    int    codes        = 64;      // Carry events to record after release
    string out          = "codes.txt";
    int    stream;

    // CLOCK, INPUT AND RESETS
    // As on the bench: clock edges cross mid-supply 50 ps into each half
    // period, and the logic's own pd is high from 5.25 to 30.25 ns. The
    // macro's pd is high for one picosecond only, which clears the twin's
    // flip-flops as the operating point of the loop benches does.
    logic clk = 1'b0;
    logic fin = 1'b0;
    logic logic_pd = 1'b0;
    logic macro_pd = 1'b0;

    initial begin
        #0.001 macro_pd = 1'b1;
        #0.001 macro_pd = 1'b0;
    end

    initial begin
        #0.05 clk = 1'b1;
        forever #(T_CLK / 2.0) clk = !clk;
    end

    initial begin
        #5.25 logic_pd = 1'b1;
        #25.0 logic_pd = 1'b0;
    end

    function automatic real cycles(input real t_ns);
        real t;
        t = (t_ns - first_ns) * 1e-9;
        return fin_hz * t + phase
             + deviation_hz / (6.283185307179586 * message_hz) * (1.0 - $cos(6.283185307179586 * message_hz * t));
    endfunction

    function automatic real frequency(input real t_ns);
        return fin_hz + deviation_hz * $sin(6.283185307179586 * message_hz * (t_ns - first_ns) * 1e-9);
    endfunction

    // Newton steps from a guess to the time where the phase reaches a target
    function automatic real crossing(input real target, input real guess_ns);
        real t;
        t = guess_ns;
        for (int i = 0; i < 4; i++)
            t = t - (cycles(t) - target) / frequency(t) * 1e9;
        return t;
    endfunction

    // The settings are read before the first edge is placed.
    initial begin : input_edges
        real target, t;
        settings();
        target = $ceil(cycles(0.0));
        t = first_ns;
        forever begin
            t = crossing(target, t);
            #(t - $realtime) fin = 1'b1;
            t = crossing(target + 0.5, t + 0.5e9 / frequency(t));
            #(t - $realtime) fin = 1'b0;
            target = target + 1.0;
            t = t + 0.5e9 / frequency(t);
        end
    end

    // LOGIC AND MODEL
    // The logic's outputs reach the macro 0.15 ns after its clock edge, as
    // through the bridges and drivers of the loop benches.
    logic       xin, carry_en, dn_en, sample_en, half, run, valid, ready;
    logic [2:0] q, preset;
    logic [1:0] code;
    logic       carry_m, dn_m, sample_m, half_m, run_m;
    logic [2:0] preset_m;

    groft_loop loop (
        .clk, .pd(logic_pd), .xin, .q,
        .carry_en, .dn_en, .sample_en, .half, .preset, .run, .code, .valid, .ready
    );

    always @(carry_en)  carry_m  <= #0.15 carry_en;
    always @(dn_en)     dn_m     <= #0.15 dn_en;
    always @(sample_en) sample_m <= #0.15 sample_en;
    always @(half)      half_m   <= #0.15 half;
    always @(run)       run_m    <= #0.15 run;
    always @(preset)    preset_m <= #0.15 preset;

    groft_model model (
        .clk, .fin, .pd(macro_pd), .run(run_m), .carry_en(carry_m), .dn_en(dn_m),
        .sample_en(sample_m), .half(half_m), .preset(preset_m), .q, .xin
    );

    // RECORD
    int  recorded = 0;
    int  releases = 0;
    real release_ns = 0.0;

    always @(posedge run) begin
        releases++;
        if (releases == 1) release_ns = $realtime;
    end

    always @(posedge clk)
        if (valid && releases > 0) begin
            $fdisplay(stream, "%0d", code);
            recorded++;
            if (recorded == codes) begin
                $fclose(stream);
                $display("model_release_ns = %0.3f", release_ns);
                $display("model_releases = %0d", releases);
                $display("model_carry_events = %0d", recorded);
                $finish(0);
            end
        end

    task automatic settings;
        void'($value$plusargs("fin_hz=%f", fin_hz));
        void'($value$plusargs("deviation_hz=%f", deviation_hz));
        void'($value$plusargs("message_hz=%f", message_hz));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("first_ns=%f", first_ns));
        void'($value$plusargs("codes=%d", codes));
        void'($value$plusargs("out=%s", out));
        stream = $fopen(out, "w");
        if (stream == 0) begin
            $display("model: can't write %s", out);
            $fatal(1);
        end
    endtask

    // A stuck run ends here with no figure.
    initial begin
        #1;
        #(1e9 * (codes + 400) / 8e6 + 5000.0);
        $display("model: only %0d Carry events recorded", recorded);
        $fatal(1);
    end

endmodule
