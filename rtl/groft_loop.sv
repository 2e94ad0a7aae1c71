// Loop logic of GROFT: start sequence, Carry counter with 2 - z^-1 + 7, code output and lock supervision.
module groft_loop (
    input  logic       clk,
    input  logic       pd,
    input  logic       xin,
    input  logic [2:0] q,
    output logic       carry_en,
    output logic       dn_en,
    output logic       sample_en,
    output logic       half,
    output logic [2:0] preset,
    output logic       run,
    output logic [1:0] code,
    output logic       valid,
    output logic       ready
);

    // TIMING
    localparam int WAIT_CLOCKS  = 192;  // pd falling to ready
    localparam int COUNT_TOGGLES = 8;   // input periods in the period count
    localparam int SLOW_COUNT   = 70;   // at or above: below 9.6 MHz
    localparam int FAST_COUNT   = 63;   // at or below: above 10.6 MHz
    localparam int QUIET_CLOCKS = 12;   // no xin toggle for this long is lost lock

    localparam logic [2:0] TAP_VLO  = 3'b001;
    localparam logic [2:0] TAP_VMID = 3'b010;
    localparam logic [2:0] TAP_VHI  = 3'b100;

    typedef enum logic [2:0] {
        IDLE,      // waiting for the first toggle of the period count
        COUNT,     // counting clocks over COUNT_TOGGLES toggles
        HOLD,      // count done, preset on its tap, waiting for ready and a toggle
        RELEASE,   // run rises at the next edge
        BLANK,     // toggles from input edges before release are ignored
        FIRST,     // waiting for the first input edge
        LOCK       // Carry events running
    } state_t;

    // RESET SYNCHRONISER
    // pd asserts every register at once but is released through two flops,
    // so the first counting edge is never closer to pd falling than a clock.
    logic [1:0] awake_sync;
    logic       awake;

    always_ff @(negedge clk or posedge pd)
        if (pd) awake_sync <= 2'b00;
        else    awake_sync <= {awake_sync[0], 1'b1};

    assign awake = awake_sync[1];

    // READY
    // The two synchroniser edges count towards the wait.
    logic [7:0] wait_count;

    always_ff @(negedge clk or posedge pd)
        if (pd) begin
            wait_count <= '0;
            ready      <= 1'b0;
        end else if (awake && !ready) begin
            wait_count <= wait_count + 8'd1;
            if (wait_count == 8'(WAIT_CLOCKS - 3)) ready <= 1'b1;
        end

    // XIN SYNCHRONISER
    logic xin_meta, xin_sync, xin_last, toggle;

    always_ff @(negedge clk or posedge pd)
        if (pd) {xin_meta, xin_sync, xin_last} <= 3'b000;
        else    {xin_meta, xin_sync, xin_last} <= {xin, xin_meta, xin_sync};

    assign toggle = xin_sync ^ xin_last;

    // QUIET TIMER
    logic [3:0] quiet;
    logic       stalled;

    always_ff @(negedge clk or posedge pd)
        if (pd)                 quiet <= '0;
        else if (toggle)        quiet <= '0;
        else if (quiet != 4'hf) quiet <= quiet + 4'd1;

    assign stalled = !toggle && quiet >= 4'(QUIET_CLOCKS - 1);

    // CODE AND DIVIDE RATIO
    logic [1:0] c_now;
    logic [1:0] c_prev;
    logic [3:0] period;
    logic [3:0] period_next;

    assign c_now       = 2'(!q[0]) + 2'(!q[1]) + 2'(!q[2]);
    assign period_next = 4'd7 + {1'b0, c_now, 1'b0} - {2'b00, c_prev};

    // SEQUENCER
    state_t     state;
    logic [7:0] count_clocks;
    logic [3:0] count_toggles;
    logic [2:0] tap;
    logic [1:0] seed;
    logic [3:0] since;
    logic [1:0] balance;       // xin toggles minus Carry events, two's complement
    logic       carry_now;
    logic       running;
    logic       lost;
    logic [1:0] balance_next;

    // Carry is raised here, half a clock before the gating flip-flops take it.
    assign carry_now = (state == FIRST && toggle) || (state == LOCK && since == period);

    always_comb begin
        balance_next = balance;
        if (toggle)    balance_next = balance_next + 2'd1;
        if (carry_now) balance_next = balance_next - 2'd1;
    end

    // Leaving -1 to +1 shows up as the value 2 (that is -2 or +2).
    assign running = state == FIRST || state == LOCK;
    assign lost    = (running || state == RELEASE || state == BLANK) &&
                     (stalled || (running && balance_next == 2'b10));

    always_ff @(negedge clk or posedge pd)
        if (pd) begin
            state         <= IDLE;
            count_clocks  <= '0;
            count_toggles <= '0;
            tap           <= TAP_VMID;
            seed          <= 2'd1;
            since         <= '0;
            balance       <= '0;
            c_prev        <= 2'd1;
            period        <= 4'd8;
            run           <= 1'b0;
            preset        <= TAP_VMID;
            carry_en      <= 1'b0;
            sample_en     <= 1'b0;
            dn_en         <= 1'b0;
            half          <= 1'b0;
            code          <= 2'd0;
            valid         <= 1'b0;
        end else if (!awake) begin
            state <= IDLE;
        end else if (lost || ((state == COUNT || state == HOLD) && stalled)) begin
            // Lost lock, or the input stopped during the count: start again from the count.
            state     <= IDLE;
            run       <= 1'b0;
            preset    <= tap;
            carry_en  <= 1'b0;
            sample_en <= 1'b0;
            dn_en     <= 1'b0;
            valid     <= 1'b0;
            balance   <= '0;
        end else begin
            valid <= 1'b0;

            case (state)
                IDLE:
                    if (toggle) begin
                        count_clocks  <= 8'd1;
                        count_toggles <= '0;
                        state         <= COUNT;
                    end

                COUNT: begin
                    if (count_clocks != 8'hff) count_clocks <= count_clocks + 8'd1;
                    if (toggle) begin
                        count_toggles <= count_toggles + 4'd1;
                        if (count_toggles == 4'(COUNT_TOGGLES - 1)) begin
                            if (count_clocks >= 8'(SLOW_COUNT)) begin
                                tap    <= TAP_VLO;
                                preset <= TAP_VLO;
                                seed   <= 2'd2;
                            end else if (count_clocks <= 8'(FAST_COUNT)) begin
                                tap    <= TAP_VHI;
                                preset <= TAP_VHI;
                                seed   <= 2'd1;
                            end else begin
                                tap    <= TAP_VMID;
                                preset <= TAP_VMID;
                                seed   <= 2'd1;
                            end
                            state <= HOLD;
                        end
                    end
                end

                HOLD:
                    if (ready && toggle) state <= RELEASE;

                RELEASE: begin
                    run     <= 1'b1;
                    preset  <= 3'b000;
                    c_prev  <= seed;
                    period  <= 4'd8;
                    balance <= '0;
                    since   <= 4'd1;
                    state   <= BLANK;
                end

                // The toggle that triggered the release and any seen up to two
                // edges after release come from input edges that reached FF_in
                // while it was still in reset.
                BLANK: begin
                    since <= since + 4'd1;
                    if (since == 4'd2) state <= FIRST;
                end

                FIRST, LOCK: begin
                    balance <= balance_next;
                    if (since != 4'hf) since <= since + 4'd1;

                    if (state == LOCK && since == 4'd1) begin
                        carry_en  <= 1'b0;
                        sample_en <= 1'b0;
                    end

                    if (state == LOCK && since == 4'd2) begin
                        code   <= c_now;
                        valid  <= 1'b1;
                        period <= period_next;
                        c_prev <= c_now;
                    end

                    if (state == LOCK && since == 4'd3) dn_en <= 1'b0;

                    if (carry_now) begin
                        carry_en  <= 1'b1;
                        sample_en <= 1'b1;
                        dn_en     <= 1'b1;
                        half      <= !half;
                        since     <= 4'd1;
                        state     <= LOCK;
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
