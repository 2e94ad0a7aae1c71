// Testbench that plays a code stream into the decimation filter at the loop's Carry spacing.
`timescale 1ns / 1ps

module groft_decimator_tb;

    localparam real T_CLK = 1000.0 / 84.0;

    logic               clk = 1'b0;
    logic               pd  = 1'b0;
    logic               valid = 1'b0;
    logic [1:0]         code  = 2'd0;
    logic signed [23:0] sample;
    logic               sample_valid;

    groft_decimator dut (.clk, .pd, .valid, .code, .sample, .sample_valid);

    always #(T_CLK / 2.0) clk = !clk;

    // CHECKS
    int unknown = 0;
    int overrun = 0;
    int samples = 0;
    int out_file;

    always @(posedge clk) begin
        if (^{sample_valid, sample} === 1'bx) unknown++;
        if (dut.multiply_step && (dut.dividing || dut.divide_step)) overrun++;
        if (dut.x_ready && dut.issuing) overrun++;
    end

    always @(posedge clk)
        if (sample_valid) begin
            $fdisplay(out_file, "%0d", sample);
            samples++;
        end

    // STIMULUS
    // valid and code change on a falling edge, as groft_loop drives them, and
    // the next code follows 7 + 2 c[n] - c[n-1] clocks later.
    int  in_file, value, previous, count, period, reset_errors;
    string codes_path, samples_path;

    initial begin
        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("samples=%s", samples_path)) begin
            $display("error: +codes= and +samples= are required");
            $finish;
        end
        in_file  = $fopen(codes_path, "r");
        out_file = $fopen(samples_path, "w");
        if (in_file == 0 || out_file == 0) begin
            $display("error: cannot open %s or %s", codes_path, samples_path);
            $finish;
        end

        // reset
        // pd rises before the first clock edge, so every register must leave
        // X through its asynchronous reset alone
        reset_errors = 0;
        #1 pd = 1'b1;
        repeat (5) @(negedge clk);
        if (sample_valid !== 1'b0 || sample !== 24'sd0) reset_errors++;
        pd = 1'b0;
        repeat (10) @(negedge clk);
        if (sample_valid !== 1'b0 || sample !== 24'sd0) reset_errors++;

        previous = 1;
        count    = 0;
        while ($fscanf(in_file, "%d", value) == 1) begin
            valid <= 1'b1;
            code  <= 2'(value);
            @(negedge clk);
            valid <= 1'b0;
            period = 7 + 2 * value - previous;
            previous = value;
            repeat (period - 1) @(negedge clk);
            count++;
        end
        repeat (100) @(negedge clk);
        $fclose(in_file);
        $fclose(out_file);
        $display("codes = %0d", count);
        $display("samples = %0d", samples);
        $display("unknown = %0d", unknown);
        $display("overrun = %0d", overrun);
        $display("reset_errors = %0d", reset_errors);
        $finish;
    end

endmodule
