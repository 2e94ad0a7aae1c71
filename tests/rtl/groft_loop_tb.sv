// Self-checking bench of the loop logic around a stand-in of gating and the summing node.
`timescale 1ns / 1fs

module groft_loop_tb;

    // SETTINGS
    localparam real T_CLK     = 1000.0 / 84.0;  // ns
    localparam real I_P       = 2.0;            // uA
    localparam real I_N       = 2.286;          // uA
    localparam real C_SUM     = 2.0;            // pF
    localparam real XIN_DELAY = 0.6;            // ns, fin edge to xin at the logic
    localparam real Q_DELAY   = 2.0;            // ns, strobe to decision
    localparam real TAP_LO    = 0.45;
    localparam real TAP_MID   = 0.55;
    localparam real TAP_HI    = 0.65;

    // DUT
    logic       clk = 1'b0;
    logic       pd  = 1'b1;
    logic       xin;
    logic [2:0] q   = 3'b000;
    logic       carry_en, dn_en, sample_en, half, run, valid, ready;
    logic [2:0] preset;
    logic [1:0] code;

    groft_loop dut (
        .clk, .pd, .xin, .q,
        .carry_en, .dn_en, .sample_en, .half, .preset, .run, .code, .valid, .ready
    );

    always #(T_CLK / 2.0) clk = !clk;

    // INPUT
    // A rising edge is placed at fin_next and every fin_period after it while
    // fin_period is positive. A glitch adds one extra rising edge at glitch_at.
    logic fin = 1'b0;
    real  fin_period = 0.0;
    real  fin_next   = 0.0;
    real  glitch_at  = -1.0;

    always begin
        if (fin_period > 0.0 && fin_next >= $realtime) begin
            #(fin_next - $realtime);
            if (fin_period > 0.0) begin
                fin = 1'b1;
                #(fin_period / 2.0);
                fin = 1'b0;
                fin_next = fin_next + fin_period;
            end
        end else begin
            #(T_CLK / 4.0);
        end
    end

    always begin
        if (glitch_at > $realtime + 0.5) begin
            #(glitch_at - 0.5 - $realtime);
            if (fin) begin
                fin = 1'b0;
                #0.5;
                fin = 1'b1;
            end else begin
                #0.5;
                fin = 1'b1;
                #0.5;
                fin = 1'b0;
            end
            glitch_at = -1.0;
        end else begin
            #(T_CLK / 4.0);
        end
    end

    // GATING STAND-IN
    logic monitor = 1'b0, ff_in = 1'b0, ff_carry = 1'b0;
    logic rise_a = 1'b0, rise_b = 1'b0, hold_a = 1'b0, hold_b = 1'b0, sample = 1'b0;
    logic up, dn_a, dn_b, strobe;
    wire  rst_n = run && !pd;

    always @(posedge fin or posedge pd)
        if (pd) monitor <= 1'b0;
        else    monitor <= !monitor;

    assign #(XIN_DELAY) xin = monitor;

    always @(posedge fin or negedge rst_n)
        if (!rst_n) ff_in <= 1'b0;
        else        ff_in <= !ff_in;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ff_carry <= 1'b0;
            rise_a   <= 1'b0;
            rise_b   <= 1'b0;
            sample   <= 1'b0;
        end else begin
            if (carry_en) ff_carry <= !ff_carry;
            rise_a <= dn_en && !half;
            rise_b <= dn_en && half;
            sample <= sample_en;
        end

    always @(negedge clk or negedge rst_n)
        if (!rst_n) {hold_a, hold_b} <= 2'b00;
        else        {hold_a, hold_b} <= {rise_a, rise_b};

    assign up     = ff_in ^ ff_carry;
    assign dn_a   = rise_a || hold_a;
    assign dn_b   = rise_b || hold_b;
    assign strobe = sample && !clk;

    // SUMMING NODE
    real vsum       = TAP_MID;
    real i_sum      = 0.0;
    real t_settled  = 0.0;
    real held_value = TAP_MID;
    bit  held       = 1'b1;

    function automatic real tap_of(input logic [2:0] p);
        if (p[0])      return TAP_LO;
        else if (p[2]) return TAP_HI;
        else           return TAP_MID;
    endfunction

    task automatic settle;
        if (held) vsum = held_value;
        else      vsum = vsum + i_sum * ($realtime - t_settled) * 1.0e-3 / C_SUM;
        t_settled = $realtime;
    endtask

    always @(up or dn_a or dn_b or preset) begin
        settle();
        i_sum      = (up ? I_P : 0.0) - (dn_a ? I_N : 0.0) - (dn_b ? I_N : 0.0);
        held       = preset != 3'b000;
        held_value = tap_of(preset);
        if (held) vsum = held_value;
    end

    // COMPARATORS
    real sampled;

    always @(posedge strobe) begin
        settle();
        sampled = vsum;
        #(Q_DELAY);
        q <= {sampled > TAP_HI, sampled > TAP_MID, sampled > TAP_LO};
    end

    // RECORDS
    localparam int LOG = 4096;
    real fin_times   [LOG];
    real carry_times [LOG];
    real up_times    [LOG];
    bit  up_values   [LOG];
    int  codes       [LOG];
    real run_rise    [LOG];
    real run_fall    [LOG];
    int  n_fin, n_carry, n_up, n_code, n_rise, n_fall;
    int  strobes_with_up;
    real dn_rise_time;
    int  dn_last_half = -1;
    int  dn_pulses, dn_bad_width, dn_same_half;
    int  valid_while_stopped;
    bit  preset_missed_at_fall;

    task automatic clear_records;
        n_fin = 0; n_carry = 0; n_up = 0; n_code = 0; n_rise = 0; n_fall = 0;
        strobes_with_up = 0;
        dn_pulses = 0; dn_bad_width = 0; dn_same_half = 0; dn_last_half = -1;
        valid_while_stopped = 0;
        preset_missed_at_fall = 1'b0;
    endtask

    always @(posedge fin) if (n_fin < LOG) begin
        fin_times[n_fin] = $realtime;
        n_fin++;
    end

    always @(ff_carry) if (rst_n && n_carry < LOG) begin
        carry_times[n_carry] = $realtime;
        n_carry++;
    end

    always @(up) if (n_up < LOG) begin
        up_times[n_up]  = $realtime;
        up_values[n_up] = up;
        n_up++;
    end

    always @(posedge strobe) if (up) strobes_with_up++;

    // I_n pulses of 3.5 clocks, the halves taking turns
    always @(posedge dn_a or posedge dn_b) begin
        dn_rise_time = $realtime;
        dn_pulses++;
        if (dn_a == dn_b || dn_last_half == (dn_b ? 1 : 0)) dn_same_half++;
        dn_last_half = dn_b ? 1 : 0;
    end

    always @(negedge dn_a or negedge dn_b)
        if (run && ($realtime - dn_rise_time > 3.5 * T_CLK + 0.01 || $realtime - dn_rise_time < 3.5 * T_CLK - 0.01))
            dn_bad_width++;

    always @(posedge run) if (n_rise < LOG) begin
        run_rise[n_rise] = $realtime;
        n_rise++;
    end

    // preset is read just after the edge, once both registers have settled
    always @(negedge run) if (!pd && n_fall < LOG) begin
        run_fall[n_fall] = $realtime;
        n_fall++;
        #0.01;
        if (preset == 3'b000) preset_missed_at_fall = 1'b1;
    end

    always @(negedge clk) if (valid && n_code < LOG) begin
        codes[n_code] = code;
        n_code++;
    end

    always @(posedge clk) if (valid && !run) valid_while_stopped++;

    // PRESET TAP AT RELEASE
    logic [2:0] preset_before_run = 3'b000;
    logic [2:0] tap_seen          = 3'b000;

    always @(negedge clk) if (!run) preset_before_run <= preset;
    always @(posedge run) tap_seen = preset_before_run;

    // The tap shares charge with vsum when the preset moves, and recovers with
    // a time constant of up to 235 ns at slow_cold, so the move must come at
    // least 6 of them (100 clocks) before ready.
    real t_preset_moved = 0.0;
    real t_ready        = 0.0;

    always @(negedge pd) t_preset_moved = $realtime;
    always @(preset) if (!pd && !ready && !run) t_preset_moved = $realtime;
    always @(posedge ready) t_ready = $realtime;

    // UNKNOWN OUTPUTS
    bit watch_unknown = 1'b0;
    int unknown_seen  = 0;

    // a reduction XOR is unknown exactly when a bit is X or Z
    always @(clk)
        if (watch_unknown && (^{carry_en, dn_en, sample_en, half, preset, run, code, valid, ready}) === 1'bx)
            unknown_seen++;

    // CHECKS
    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // Powers down for a while and releases pd at a fixed clock phase, with the
    // first input edge phase * period after that.
    real t_pd_fall = 0.0;

    task automatic start(input real f_mhz, input real phase);
        pd = 1'b1;
        fin_period = 0.0;
        glitch_at  = -1.0;
        #(20 * T_CLK);
        @(negedge clk);
        #(0.3 * T_CLK);
        clear_records();
        pd = 1'b0;
        t_pd_fall  = $realtime;
        fin_period = 1000.0 / f_mhz;
        fin_next   = $realtime + phase * fin_period + 0.01;
    endtask

    task automatic wait_carries(input int n, input real limit_ns);
        real deadline;
        deadline = $realtime + limit_ns;
        while (n_carry < n && $realtime < deadline) #(T_CLK);
    endtask

    function automatic real mean_code(input int first, input int last);
        real total;
        total = 0.0;
        for (int i = first - 1; i < last; i++) total += codes[i];
        return total / (last - first + 1);
    endfunction

    function automatic int first_fin_after(input real t);
        for (int i = 0; i < n_fin; i++) if (fin_times[i] > t) return i;
        return -1;
    endfunction

    function automatic int first_carry_after(input real t);
        for (int i = 0; i < n_carry; i++) if (carry_times[i] > t) return i;
        return -1;
    endfunction

    // The first packet after a release: I_p turns on at the first input edge
    // after release and off at the first Carry, nothing in between.
    task automatic check_first_packet(input int index, input string name);
        real t_release, t_edge, t_carry;
        int  i_edge, i_carry, i_up, changes;
        bit  ok;
        t_release = run_rise[index];
        i_edge    = first_fin_after(t_release);
        i_carry   = first_carry_after(t_release);
        ok = index < n_rise && i_edge >= 0 && i_carry >= 0;
        if (ok) begin
            t_edge  = fin_times[i_edge];
            t_carry = carry_times[i_carry];
            ok = t_carry - t_edge >= 2.5 * T_CLK && t_carry - t_edge <= 3.5 * T_CLK + XIN_DELAY + 0.01;
            changes = 0;
            i_up = -1;
            for (int i = 0; i < n_up; i++)
                if (up_times[i] > t_release - 0.001 && up_times[i] <= t_carry + 0.001) begin
                    changes++;
                    if (i_up < 0) i_up = i;
                end
            ok = ok && changes == 2 && up_values[i_up] == 1'b1 &&
                 up_times[i_up] == t_edge && up_times[i_up + 1] == t_carry;
        end
        check(ok, {name, ": first packet from the first edge after release to the first Carry"});
    endtask

    // The release follows the input edge before it by 3 to 4 clocks plus the xin delay
    task automatic check_release_placement(input int index, input string name);
        int  i_next;
        real t_release, lead;
        bit  ok;
        t_release = run_rise[index];
        i_next    = first_fin_after(t_release);
        lead = 0.0;
        ok = index < n_rise && i_next > 0;
        if (ok) begin
            lead = t_release - fin_times[i_next - 1];
            ok = lead >= 3.0 * T_CLK && lead <= 4.0 * T_CLK + XIN_DELAY + 0.01;
        end
        check(ok, $sformatf("%s: release %0.2f clocks after an input edge", name, lead / T_CLK));
    endtask

    // up is low after t_from and does not move until the release at t_to
    task automatic check_quiet_up(input real t_from, input real t_to, input string name);
        int  changes;
        bit  level;
        changes = 0;
        level   = 1'b0;
        for (int i = 0; i < n_up; i++) begin
            if (up_times[i] <= t_from + 0.001) level = up_values[i];
            else if (up_times[i] < t_to) changes++;
        end
        check(changes == 0 && level == 1'b0, {name, ": up stays low until release"});
    endtask

    // CASES
    task automatic case_reset;
        bit ok;
        int edges;
        start(10.0, 0.37);
        @(posedge clk);
        ok = run == 1'b0 && preset == 3'b010 && valid == 1'b0 && ready == 1'b0 &&
             carry_en == 1'b0 && dn_en == 1'b0 && sample_en == 1'b0;
        check(ok, "reset: outputs after power-down");

        edges = 0;
        while (!ready && edges < 400) begin
            @(negedge clk);
            #0.01;
            edges++;
        end
        check(edges == 192, $sformatf("reset: ready at falling edge %0d after pd, expected 192", edges));

        // pd during lock clears everything at once
        wait_carries(12, 400 * T_CLK);
        #(0.3 * T_CLK);
        pd = 1'b1;
        #0.01;
        ok = run == 1'b0 && preset == 3'b010 && valid == 1'b0 && ready == 1'b0 &&
             carry_en == 1'b0 && dn_en == 1'b0 && sample_en == 1'b0 && up == 1'b0;
        check(n_carry >= 12 && ok, "reset: pd during lock clears the outputs at once");
    endtask

    // Each Carry interval is 7 + 2 c[n] - c[n-1] clocks, with c[0] the seed.
    task automatic check_divide_ratio(input int seed, input string name);
        int c_before, ratio, wrong;
        wrong    = 0;
        c_before = seed;
        for (int k = 0; k + 1 < n_carry && k < n_code; k++) begin
            ratio = $rtoi((carry_times[k + 1] - carry_times[k]) / T_CLK + 0.5);
            if (ratio != 7 + 2 * codes[k] - c_before) wrong++;
            c_before = codes[k];
        end
        check(wrong == 0 && n_carry > 40, $sformatf("%s: %0d Carry intervals off 7 + 2 c[n] - c[n-1]", name, wrong));
    endtask

    task automatic case_lock(input real f_mhz, input real phase, input logic [2:0] tap);
        string name;
        real   expected, measured;
        bit    agree;
        name = $sformatf("lock %0.1f MHz phase %0.2f", f_mhz, phase);
        start(f_mhz, phase);
        wait_carries(45, 900 * T_CLK);
        check(n_carry >= 45 && n_fall == 0, {name, ": 45 Carry events without a restart"});
        check(n_rise == 1 && tap_seen == tap, $sformatf("%s: preset tap %b, expected %b", name, tap_seen, tap));
        check(t_ready - t_preset_moved >= 100.0 * T_CLK,
              $sformatf("%s: preset moved %0.1f clocks before ready", name, (t_ready - t_preset_moved) / T_CLK));
        check_quiet_up(t_pd_fall, run_rise[0], name);
        check_release_placement(0, name);
        check_first_packet(0, name);
        expected = 84.0 / f_mhz - 7.0;
        measured = n_code >= 40 ? mean_code(9, 40) : -9.0;
        check(measured > expected - 0.2 && measured < expected + 0.2,
              $sformatf("%s: mean code %0.3f over events 9 to 40, expected %0.3f", name, measured, expected));
        // valid n belongs to Carry n; the last Carry may still wait for its code
        agree = n_code == n_carry || n_code == n_carry - 1;
        check(agree, $sformatf("%s: %0d valid pulses for %0d Carry events", name, n_code, n_carry));
        check(strobes_with_up == 0, {name, ": I_p off at every strobe"});
        check_divide_ratio(tap == 3'b001 ? 2 : 1, name);
        check(dn_pulses >= n_carry - 1 && dn_pulses <= n_carry && dn_bad_width == 0 && dn_same_half == 0,
              $sformatf("%s: %0d I_n pulses for %0d Carry events, %0d not 3.5 clocks, %0d on the same half twice",
                        name, dn_pulses, n_carry, dn_bad_width, dn_same_half));
        $display("%s: mean code %0.3f, expected %0.3f, preset moved %0.0f clocks before ready",
                 name, measured, expected, (t_ready - t_preset_moved) / T_CLK);
    endtask

    task automatic case_polarity(input real f_mhz, input real phase, input real glitch_clocks);
        string name;
        real   release_delay, t_glitch;
        int    i_glitch;
        if (glitch_clocks > 0.0)
            name = $sformatf("polarity %0.1f MHz phase %0.3f, extra edge %0.2f clocks before release",
                             f_mhz, phase, glitch_clocks);
        else
            name = $sformatf("polarity %0.1f MHz phase %0.3f", f_mhz, phase);
        start(f_mhz, phase);
        wait (n_rise > 0);
        #(12 * T_CLK);
        check_release_placement(0, name);
        if (glitch_clocks > 0.0) begin
            // Same start again, with the extra edge placed from the release seen above
            release_delay = run_rise[0] - t_pd_fall;
            start(f_mhz, phase);
            t_glitch  = t_pd_fall + release_delay - glitch_clocks * T_CLK;
            glitch_at = t_glitch;
            wait (n_rise > 0);
            i_glitch = first_fin_after(t_glitch - 0.001);
            check(i_glitch >= 0 && fin_times[i_glitch] - t_glitch < 0.001 &&
                  run_rise[0] - t_pd_fall - release_delay < 0.001 &&
                  release_delay - (run_rise[0] - t_pd_fall) < 0.001,
                  {name, ": extra edge placed, release unchanged"});
        end
        wait_carries(12, 300 * T_CLK);
        check_quiet_up(t_pd_fall, run_rise[0], name);
        check_first_packet(0, name);
        check(n_fall == 0 && n_carry >= 12 && strobes_with_up == 0, {name, ": stays in lock"});
    endtask

    task automatic case_stopped;
        real t_stop, t_last_edge, t_resume;
        int  codes_before;
        start(10.0, 0.61);
        wait_carries(25, 700 * T_CLK);
        check(n_carry >= 25 && n_fall == 0, "stopped input: locked before the stop");

        @(negedge clk);
        #(0.2 * T_CLK);
        fin_period  = 0.0;
        t_stop      = $realtime;
        t_last_edge = fin_times[n_fin - 1];
        codes_before = n_code;
        #(40 * T_CLK);
        check(n_fall == 1 && run_fall[0] - t_last_edge < 20.0 * T_CLK,
              "stopped input: run falls within 20 clocks of the last edge");
        check(!preset_missed_at_fall && preset != 3'b000, "stopped input: preset rises with run falling");
        check(n_code - codes_before <= 2, "stopped input: valid stops");

        #(3000.0);
        check(run == 1'b0 && n_rise == 1 && valid_while_stopped == 0 && ready,
              "stopped input: no release and no valid while stopped, ready stays high");

        t_resume   = $realtime;
        codes_before = n_code;
        fin_next   = $realtime + 13.7;
        fin_period = 100.0;
        wait (n_rise == 2 || $realtime > t_resume + 4000.0);
        check(n_rise == 2 && run_rise[1] - t_resume < 250.0 * T_CLK && ready,
              "stopped input: new release after the input returns, without a new wait");
        wait_carries(n_carry + 45, 900 * T_CLK);
        check_quiet_up(run_fall[0], run_rise[1], "stopped input");
        check_release_placement(1, "stopped input, restart");
        check_first_packet(1, "stopped input, restart");
        check(n_code - codes_before >= 40 &&
              mean_code(codes_before + 9, codes_before + 40) > 1.2 &&
              mean_code(codes_before + 9, codes_before + 40) < 1.6,
              $sformatf("stopped input: locks again, mean code %0.3f",
                        mean_code(codes_before + 9, codes_before + 40)));
    endtask

    task automatic case_out_of_range(input real f_mhz);
        string name;
        name = $sformatf("out of range %0.1f MHz", f_mhz);
        start(f_mhz, 0.29);
        wait (n_rise > 0);
        wait_carries(60, 1200 * T_CLK);
        check(n_fall >= 1 && !preset_missed_at_fall && valid_while_stopped == 0,
              {name, ": lost lock flagged, run falls and preset rises"});
    endtask

    // SEQUENCE
    initial begin
        clear_records();
        #(3 * T_CLK);
        watch_unknown = 1'b1;

        case_reset();

        case_lock(9.0,  0.11, 3'b001);
        case_lock(9.0,  0.64, 3'b001);
        case_lock(10.0, 0.23, 3'b010);
        case_lock(10.0, 0.81, 3'b010);
        case_lock(11.0, 0.47, 3'b100);
        case_lock(11.0, 0.95, 3'b100);

        for (int i = 0; i < 8; i++) begin
            case_polarity(9.0,  i / 8.0 + 0.031, 0.0);
            case_polarity(10.0, i / 8.0 + 0.017, 0.0);
            case_polarity(11.0, i / 8.0 + 0.043, 0.0);
        end
        for (int k = 1; k <= 11; k++) begin
            case_polarity(11.0, 0.41, 0.25 * k);
            case_polarity(9.0,  0.77, 0.25 * k);
        end

        case_stopped();
        case_out_of_range(8.0);
        case_out_of_range(14.0);

        check(unknown_seen == 0, $sformatf("unknown outputs seen %0d times", unknown_seen));
        $display("rtl: %0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
