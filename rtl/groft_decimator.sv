// Nonuniform-to-uniform decimation filter from the GROFT code stream to 100 kS/s.
module groft_decimator (
    input  logic               clk,
    input  logic               pd,
    input  logic               valid,
    input  logic [1:0]         code,
    output logic signed [23:0] sample,        // 358400 per MHz above 10 MHz
    output logic               sample_valid
);

    `include "groft_decimator_taps.svh"

    localparam int COMB_GAIN      = 25;                   // ((1 - z^-5) / (1 - z^-1))^2
    localparam int BASE_PERIOD    = 7 * COMB_GAIN;        // 7 clocks in 1/25 clock
    localparam int UNIFORM_SPAN   = 42 * COMB_GAIN;       // 2 MS/s
    localparam int QUOTIENT_BITS  = 13;
    localparam int FRACTION_BITS  = 6;
    localparam int CENTRE         = BASE_PERIOD << FRACTION_BITS;  // 10 MHz
    localparam int RATIO          = 20;
    localparam int BRANCHES       = 8;                    // 160 taps / RATIO
    localparam int HALF_TAPS      = 80;

    // COMB
    // Both sections are direct moving sums of five, updated once per Carry.
    // Five rather than four codes, because a desired time spans five nominal
    // Carry periods, so the zeros fall where the 2 MS/s resampling folds.
    logic [7:0]  code_history;        // c[n-1] .. c[n-4]
    logic [19:0] first_history;       // first sums, newest in the low bits
    logic [3:0]  first_now;
    logic [6:0]  filtered;            // 0 to 75
    logic        comb_step, time_step;

    assign first_now = 4'(code) + 4'(code_history[1:0]) + 4'(code_history[3:2])
                     + 4'(code_history[5:4]) + 4'(code_history[7:6]);

    always_ff @(negedge clk or posedge pd)
        if (pd) begin
            code_history  <= '0;
            first_history <= '0;
            filtered      <= '0;
            comb_step     <= 1'b0;
            time_step     <= 1'b0;
        end else begin
            comb_step <= valid;
            time_step <= comb_step;
            if (valid) begin
                code_history  <= {code_history[5:0], code};
                first_history <= {first_history[15:0], first_now};
            end
            if (comb_step)
                filtered <= 7'(first_history[3:0]) + 7'(first_history[7:4]) + 7'(first_history[11:8])
                          + 7'(first_history[15:12]) + 7'(first_history[19:16]);
        end

    // UNIFORM CLOCK
    // time_left is the estimated Carry time minus the next desired time, in
    // 1/25 clock. It turns non-negative at the first Carry past the desired time.
    logic signed [11:0] time_left;
    logic signed [11:0] after;
    logic [9:0]         phase;
    logic [6:0]         held_filtered;
    logic [7:0]         held_after;
    logic [7:0]         held_period;
    logic [9:0]         held_phase;
    logic               multiply_step;

    assign after = time_left + 12'(BASE_PERIOD) + 12'(filtered);

    always_ff @(negedge clk or posedge pd)
        if (pd) begin
            time_left     <= -12'(UNIFORM_SPAN);
            phase         <= '0;
            held_filtered <= '0;
            held_after    <= '0;
            held_period   <= '0;
            held_phase    <= '0;
            multiply_step <= 1'b0;
        end else begin
            multiply_step <= 1'b0;
            if (time_step) begin
                phase <= phase + 10'(filtered);
                if (after >= 0) begin
                    held_filtered <= filtered;
                    held_after    <= after[7:0];
                    held_period   <= 8'(BASE_PERIOD) + 8'(filtered);
                    held_phase    <= phase + 10'(filtered);
                    time_left     <= after - 12'(UNIFORM_SPAN);
                    multiply_step <= 1'b1;
                end else begin
                    time_left <= after;
                end
            end
        end

    // INTERPOLATION
    // The phase moves by the filtered code over the Carry period, so the phase
    // at the desired time lies filtered * after / period below the phase at
    // this Carry. The divide is restoring, one quotient bit a clock. Two
    // desired times lie at least four Carry events (25 clocks) apart, so the
    // divide and the decimation step below never overlap with the next ones.
    logic [14:0]              product;
    logic [7:0]               remainder;
    logic [8:0]               trial;
    logic [QUOTIENT_BITS-1:0] dividend;
    logic [QUOTIENT_BITS-1:0] quotient;
    logic [3:0]               divide_count;
    logic                     dividing, divide_step, uniform_step, difference_step;
    logic [15:0]              uniform, previous;
    logic signed [15:0]       x;
    logic                     x_ready;

    assign trial = {remainder, dividend[QUOTIENT_BITS-1]};

    always_ff @(negedge clk or posedge pd)
        if (pd) begin
            product         <= '0;
            remainder       <= '0;
            dividend        <= '0;
            quotient        <= '0;
            divide_count    <= '0;
            dividing        <= 1'b0;
            divide_step     <= 1'b0;
            uniform_step    <= 1'b0;
            difference_step <= 1'b0;
            uniform         <= '0;
            previous        <= '0;
            x               <= '0;
            x_ready         <= 1'b0;
        end else begin
            divide_step     <= multiply_step;
            uniform_step    <= 1'b0;
            difference_step <= uniform_step;
            x_ready         <= difference_step;

            if (multiply_step) product <= held_filtered * held_after;

            // dividend is product << 6, of which the bits above the quotient
            // width start the remainder
            if (divide_step) begin
                remainder    <= 8'(product >> (QUOTIENT_BITS - FRACTION_BITS));
                dividend     <= {product[QUOTIENT_BITS-FRACTION_BITS-1:0], FRACTION_BITS'(0)};
                quotient     <= '0;
                divide_count <= 4'(QUOTIENT_BITS - 1);
                dividing     <= 1'b1;
            end else if (dividing) begin
                if (trial >= {1'b0, held_period}) begin
                    remainder <= 8'(trial - {1'b0, held_period});
                    quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b1};
                end else begin
                    remainder <= trial[7:0];
                    quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b0};
                end
                dividend     <= dividend << 1;
                divide_count <= divide_count - 4'd1;
                if (divide_count == 0) begin
                    dividing     <= 1'b0;
                    uniform_step <= 1'b1;
                end
            end

            if (uniform_step) uniform <= {held_phase, FRACTION_BITS'(0)} - 16'(quotient);

            if (difference_step) begin
                x        <= 16'(CENTRE) + previous - uniform;
                previous <= uniform;
            end
        end

    // DECIMATION
    // Polyphase with one accumulator per output still open. Each new sample is
    // multiplied into all eight, oldest first, while the accumulators rotate
    // through the head. The output that closes with tap 0 leaves at the head
    // and a zero enters at the tail, and one extra step with a zero tap puts
    // that zero back behind the others.
    logic [4:0]         position;           // tap offset of the next sample
    logic [7:0]         address;
    logic [3:0]         step;
    logic [3:0]         last_step;
    logic               issuing, closing;
    logic [6:0]         folded;
    logic signed [15:0] coefficient;
    logic               coefficient_valid, coefficient_close;
    logic signed [24:0] partial_low;
    logic signed [23:0] partial_high;
    logic               partial_valid, partial_close;
    logic signed [24:0] scaled;
    logic               scaled_valid, scaled_close;
    logic signed [28:0] chain [BRANCHES];
    logic signed [28:0] head_sum;

    assign folded   = address < 8'(HALF_TAPS) ? 7'(address) : 7'(8'(2 * HALF_TAPS - 1) - address);
    assign head_sum = chain[0] + 29'(scaled);

    always_ff @(negedge clk or posedge pd)
        if (pd) begin
            position          <= 5'(RATIO - 1);
            address           <= '0;
            step              <= '0;
            last_step         <= '0;
            issuing           <= 1'b0;
            closing           <= 1'b0;
            coefficient       <= '0;
            coefficient_valid <= 1'b0;
            coefficient_close <= 1'b0;
            partial_low       <= '0;
            partial_high      <= '0;
            partial_valid     <= 1'b0;
            partial_close     <= 1'b0;
            scaled            <= '0;
            scaled_valid      <= 1'b0;
            scaled_close      <= 1'b0;
            for (int i = 0; i < BRANCHES; i++) chain[i] <= '0;
            sample            <= '0;
            sample_valid      <= 1'b0;
        end else begin
            // issue
            coefficient_valid <= issuing;
            coefficient_close <= issuing && closing && step == 0;
            if (x_ready) begin
                issuing   <= 1'b1;
                closing   <= position == 0;
                address   <= 8'(position);
                step      <= '0;
                last_step <= position == 0 ? 4'(BRANCHES) : 4'(BRANCHES - 1);
                position  <= position == 0 ? 5'(RATIO - 1) : position - 5'd1;
            end else if (issuing) begin
                coefficient <= address >= 8'(2 * HALF_TAPS) ? '0 : tap_value(folded);
                address     <= address + 8'(RATIO);
                step        <= step + 4'd1;
                if (step == last_step) issuing <= 1'b0;
            end

            // multiply, in two halves of the coefficient
            partial_valid <= coefficient_valid;
            partial_close <= coefficient_close;
            if (coefficient_valid) begin
                partial_low  <= x * $signed({1'b0, coefficient[7:0]});
                partial_high <= x * $signed(coefficient[15:8]);
            end

            scaled_valid <= partial_valid;
            scaled_close <= partial_close;
            if (partial_valid)
                scaled <= 25'(((32'(partial_high) <<< 8) + 32'(partial_low)) >>> 7);

            // accumulate
            sample_valid <= 1'b0;
            if (scaled_valid) begin
                for (int i = 0; i < BRANCHES - 1; i++) chain[i] <= chain[i + 1];
                chain[BRANCHES - 1] <= scaled_close ? '0 : head_sum;
                if (scaled_close) begin
                    sample       <= 24'(head_sum >>> 6);
                    sample_valid <= 1'b1;
                end
            end
        end

endmodule
