// Self-checking bench of the GROFT logic around the real-number model of the macro.
`timescale 1ns / 1fs

module groft_logic_bench;

    // SETTINGS
    localparam real T_CLK  = 1000.0 / 84.0;  // ns
    localparam real BRIDGE = 0.15;           // logic output to macro pin, ns
    localparam real SETTLE = 1.0;            // longer than every delay of the model, ns

    // CLOCK AND RESETS
    // Clock edges cross mid-supply 50 ps into each half period. The macro's
    // pd is high for one picosecond at the start to clear the twin, and each
    // case then powers down the macro and the logic together.
    logic clk      = 1'b0;
    logic logic_pd = 1'b1;
    logic macro_pd = 1'b0;

    initial begin
        #0.001 macro_pd = 1'b1;
        #0.001 macro_pd = 1'b0;
    end

    initial begin
        #0.05;
        forever #(T_CLK / 2.0) clk = !clk;
    end

    // LOGIC
    logic       xin, carry_en, dn_en, sample_en, half, run, valid, ready;
    logic [2:0] q, preset;
    logic [1:0] code;

    logic signed [23:0] sample;
    logic               sample_valid;

    groft_logic dut (
        .clk, .pd(logic_pd), .xin, .q,
        .carry_en, .dn_en, .sample_en, .half, .preset, .run, .code, .valid, .ready,
        .sample, .sample_valid
    );

    // MODEL
    // Nominal parameters, unless given as plusargs
    logic       carry_m, dn_m, sample_m, half_m, run_m;
    logic [2:0] preset_m;
    logic       fin = 1'b0;

    always @(carry_en)  carry_m  <= #(BRIDGE) carry_en;
    always @(dn_en)     dn_m     <= #(BRIDGE) dn_en;
    always @(sample_en) sample_m <= #(BRIDGE) sample_en;
    always @(half)      half_m   <= #(BRIDGE) half;
    always @(run)       run_m    <= #(BRIDGE) run;
    always @(preset)    preset_m <= #(BRIDGE) preset;

    groft_model model (
        .clk, .fin, .pd(macro_pd), .run(run_m), .carry_en(carry_m), .dn_en(dn_m),
        .sample_en(sample_m), .half(half_m), .preset(preset_m), .q, .xin
    );

    wire up     = model.up;
    wire dn_a   = model.dn_a;
    wire dn_b   = model.dn_b;
    wire strobe = model.strobe;
    wire carry  = model.twin.ff_carry;
    wire armed  = model.twin.rst_n;

    // INPUT
    // A rising edge is placed at fin_next and every fin_period after it while
    // fin_period is positive. A glitch adds one extra rising edge at glitch_at.
    real fin_period = 0.0;
    real fin_next   = 0.0;
    real glitch_at  = -1.0;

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

    // RECORDS
    // Carry is the toggle of the twin's FF_carry, release the rise of run at
    // the macro, and a code is taken with valid at the rising clock edge.
    localparam int LOG = 8192;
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

    always @(carry) if (armed && n_carry < LOG) begin
        carry_times[n_carry] = $realtime;
        n_carry++;
    end

    always @(up) if (n_up < LOG) begin
        up_times[n_up]  = $realtime;
        up_values[n_up] = up;
        n_up++;
    end

    always @(posedge strobe) if (up) strobes_with_up++;

    // I_n pulses of 3.5 clocks plus the skew of their edge delays, the halves taking turns
    function automatic real dn_width(input bit half_b);
        if (half_b) return 3.5 * T_CLK + model.clk_dn_b_fall_ns - model.clk_dn_b_rise_ns;
        else        return 3.5 * T_CLK + model.clk_dn_a_fall_ns - model.clk_dn_a_rise_ns;
    endfunction

    always @(posedge dn_a or posedge dn_b) begin
        dn_rise_time = $realtime;
        dn_pulses++;
        if (dn_a == dn_b || dn_last_half == (dn_b ? 1 : 0)) dn_same_half++;
        dn_last_half = dn_b ? 1 : 0;
    end

    always @(negedge dn_a or negedge dn_b) begin
        real width;
        width = $realtime - dn_rise_time;
        if (armed && (width > dn_width(dn_last_half) + 0.01 || width < dn_width(dn_last_half) - 0.01))
            dn_bad_width++;
    end

    always @(posedge run_m) if (n_rise < LOG) begin
        run_rise[n_rise] = $realtime;
        n_rise++;
    end

    // preset is read just after the edge, once both registers have settled
    always @(negedge run) if (!logic_pd && n_fall < LOG) begin
        run_fall[n_fall] = $realtime;
        n_fall++;
        #0.01;
        if (preset == 3'b000) preset_missed_at_fall = 1'b1;
    end

    always @(posedge clk) if (valid && n_code < LOG) begin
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

    always @(negedge logic_pd) t_preset_moved = $realtime;
    always @(preset) if (!logic_pd && !ready && !run) t_preset_moved = $realtime;
    always @(posedge ready) t_ready = $realtime;

    // FILTER OUTPUT
    localparam int SAMPLES = 256;
    real                sample_times  [SAMPLES];
    logic signed [23:0] sample_values [SAMPLES];
    int                 n_sample;
    int                 sample_long_pulses;

    always @(posedge clk) begin
        if (sample_valid && n_sample < SAMPLES) begin
            sample_times[n_sample]  = $realtime;
            sample_values[n_sample] = sample;
            n_sample++;
        end
    end

    logic sample_valid_before = 1'b0;

    always @(posedge clk) begin
        if (sample_valid && sample_valid_before) sample_long_pulses++;
        sample_valid_before = sample_valid;
    end

    // UNKNOWN OUTPUTS
    bit watch_unknown = 1'b0;
    int unknown_seen  = 0;

    // a reduction XOR is unknown exactly when a bit is X or Z
    always @(clk)
        if (watch_unknown &&
            (^{carry_en, dn_en, sample_en, half, preset, run, code, valid, ready, q, sample, sample_valid}) === 1'bx)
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

    // Powers down the macro and the logic for a while and releases both at a
    // fixed clock phase, with the first input edge phase * period after that.
    // The macro must go down too, because its xin monitor is reset by its own
    // pd alone, and a high xin at release would count as a first toggle.
    real t_pd_fall = 0.0;

    task automatic start(input real f_mhz, input real phase);
        logic_pd   = 1'b1;
        macro_pd   = 1'b1;
        fin_period = 0.0;
        glitch_at  = -1.0;
        #(20 * T_CLK);
        @(negedge clk);
        #(0.3 * T_CLK);
        clear_records();
        logic_pd   = 1'b0;
        macro_pd   = 1'b0;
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

    function automatic real xin_delay;
        return model.fin_xin_rise_ns > model.fin_xin_fall_ns ? model.fin_xin_rise_ns : model.fin_xin_fall_ns;
    endfunction

    function automatic bit near(input real a, input real b);
        return a - b < 0.001 && b - a < 0.001;
    endfunction

    // The logic outputs are back in reset, and so are the macro's switches
    task automatic check_cleared(input string name);
        bit ok;
        ok = run == 1'b0 && preset == 3'b010 && valid == 1'b0 && ready == 1'b0 &&
             carry_en == 1'b0 && dn_en == 1'b0 && sample_en == 1'b0 && sample == '0 && sample_valid == 1'b0;
        check(ok, {name, ": logic outputs in reset"});
        ok = up == 1'b0 && dn_a == 1'b0 && dn_b == 1'b0 && strobe == 1'b0;
        check(ok, {name, ": I_p, I_n and strobe off"});
    endtask

    // The first packet after a release: I_p turns on at the first input edge
    // after release and off at the first Carry, nothing in between.
    task automatic check_first_packet(input int index, input string name);
        real t_release, t_edge, t_carry, t_on, t_off;
        int  i_edge, i_carry, i_up, changes;
        bit  ok;
        t_release = run_rise[index];
        i_edge    = first_fin_after(t_release);
        i_carry   = first_carry_after(t_release);
        ok = index < n_rise && i_edge >= 0 && i_carry >= 0;
        if (ok) begin
            t_edge  = fin_times[i_edge];
            t_carry = carry_times[i_carry];
            ok = t_carry - t_edge >= 2.5 * T_CLK && t_carry - t_edge <= 3.5 * T_CLK + xin_delay() + 0.01;
            changes = 0;
            i_up = -1;
            for (int i = 0; i < n_up; i++)
                if (up_times[i] > t_release - 0.001 && up_times[i] <= t_carry + SETTLE) begin
                    changes++;
                    if (i_up < 0) i_up = i;
                end
            t_on  = t_edge + model.fin_up_ns;
            t_off = t_carry + model.clk_up_ns;
            ok = ok && changes == 2 && up_values[i_up] == 1'b1 &&
                 near(up_times[i_up], t_on) && near(up_times[i_up + 1], t_off);
        end
        check(ok, {name, ": first packet from the first edge after release to the first Carry"});
    endtask

    // The release follows the input edge before it by 3 to 4 clocks, the xin
    // delay and the bridge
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
            ok = lead >= 3.0 * T_CLK + BRIDGE && lead <= 4.0 * T_CLK + xin_delay() + BRIDGE + 0.01;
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
            if (up_times[i] <= t_from + SETTLE) level = up_values[i];
            else if (up_times[i] < t_to) changes++;
        end
        check(changes == 0 && level == 1'b0, {name, ": up stays low until release"});
    endtask

    // Each Carry interval is 7 + 2 c[n] - c[n-1] clocks, with c[0] the seed.
    // Carry first_carry is the one of code first_code.
    task automatic check_divide_ratio(input int first_carry, input int first_code, input int seed,
                                      input string name);
        int c_before, ratio, wrong, intervals, k;
        wrong     = 0;
        intervals = 0;
        c_before  = seed;
        for (int i = first_code; i < n_code && i - first_code + first_carry + 1 < n_carry; i++) begin
            k = i - first_code + first_carry;
            ratio = $rtoi((carry_times[k + 1] - carry_times[k]) / T_CLK + 0.5);
            if (ratio != 7 + 2 * codes[i] - c_before) wrong++;
            c_before = codes[i];
            intervals++;
        end
        check(wrong == 0 && intervals >= 40,
              $sformatf("%s: %0d of %0d Carry intervals off 7 + 2 c[n] - c[n-1]", name, wrong, intervals));
    endtask

    // Lock after the release at run_rise[index], whose first code is codes[first]
    task automatic check_lock(input int index, input int first, input real f_mhz, input int seed, input string name);
        real expected, measured;
        int  first_carry;
        expected = 84.0 / f_mhz - 7.0;
        measured = n_code >= first + 40 ? mean_code(first + 9, first + 40) : -9.0;
        check(measured > expected - 0.2 && measured < expected + 0.2,
              $sformatf("%s: mean code %0.3f over events 9 to 40, expected %0.3f", name, measured, expected));
        first_carry = index < n_rise ? first_carry_after(run_rise[index]) : -1;
        if (first_carry >= 0) check_divide_ratio(first_carry, first, seed, name);
        else check(1'b0, {name, ": no Carry after the release"});
        $display("%s: mean code %0.3f, expected %0.3f", name, measured, expected);
    endtask

    // CASES
    task automatic case_reset;
        int edges;
        start(10.0, 0.37);
        @(posedge clk);
        check_cleared("reset");

        edges = 0;
        while (!ready && edges < 400) begin
            @(negedge clk);
            #0.01;
            edges++;
        end
        check(edges == 192, $sformatf("reset: ready at falling edge %0d after pd, expected 192", edges));
    endtask

    task automatic case_lock(input real f_mhz, input real phase, input logic [2:0] tap);
        string name;
        bit    agree;
        name = $sformatf("lock %0.1f MHz phase %0.2f", f_mhz, phase);
        start(f_mhz, phase);
        wait_carries(45, 900 * T_CLK);
        check(n_carry >= 45 && n_fall == 0, {name, ": 45 Carry events without a restart"});
        check(n_rise == 1 && tap_seen == tap,
              $sformatf("%s: %0d releases, preset tap %b, expected one from %b", name, n_rise, tap_seen, tap));
        check(t_ready - t_preset_moved >= 100.0 * T_CLK,
              $sformatf("%s: preset moved %0.1f clocks before ready", name, (t_ready - t_preset_moved) / T_CLK));
        check_quiet_up(t_pd_fall, run_rise[0], name);
        check_release_placement(0, name);
        check_first_packet(0, name);
        check_lock(0, 0, f_mhz, tap == 3'b001 ? 2 : 1, name);
        // valid n belongs to Carry n; the last Carry may still wait for its code
        agree = n_code == n_carry || n_code == n_carry - 1;
        check(agree, $sformatf("%s: %0d valid pulses for %0d Carry events", name, n_code, n_carry));
        check(strobes_with_up == 0, {name, ": I_p off at every strobe"});
        check(dn_pulses >= n_carry - 1 && dn_pulses <= n_carry && dn_bad_width == 0 && dn_same_half == 0,
              $sformatf("%s: %0d I_n pulses for %0d Carry events, %0d not 3.5 clocks, %0d on the same half twice",
                        name, dn_pulses, n_carry, dn_bad_width, dn_same_half));
    endtask

    // Start phase sweep, and an extra input edge placed before the release
    task automatic case_phase(input real f_mhz, input real phase, input real glitch_clocks);
        string      name;
        real        release_delay, t_glitch;
        int         i_glitch;
        logic [2:0] tap;
        tap = f_mhz < 9.6 ? 3'b001 : f_mhz > 10.6 ? 3'b100 : 3'b010;
        if (glitch_clocks > 0.0)
            name = $sformatf("phase %0.1f MHz %0.3f, extra edge %0.2f clocks before release",
                             f_mhz, phase, glitch_clocks);
        else
            name = $sformatf("phase %0.1f MHz %0.3f", f_mhz, phase);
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
                  near(run_rise[0] - t_pd_fall, release_delay),
                  {name, ": extra edge placed, release unchanged"});
        end
        wait_carries(45, 900 * T_CLK);
        check_quiet_up(t_pd_fall, run_rise[0], name);
        check_first_packet(0, name);
        check(n_fall == 0 && n_carry >= 45, {name, ": 45 Carry events without a restart"});
        check(tap_seen == tap, $sformatf("%s: preset tap %b, expected %b", name, tap_seen, tap));
        check(strobes_with_up == 0, {name, ": I_p off at every strobe"});
        check_lock(0, 0, f_mhz, tap == 3'b001 ? 2 : 1, name);
    endtask

    task automatic case_stopped;
        real t_stop, t_last_edge, t_resume;
        int  codes_before, carries_before;
        start(10.0, 0.61);
        wait_carries(25, 700 * T_CLK);
        check(n_carry >= 25 && n_fall == 0, "stopped input: locked before the stop");

        @(negedge clk);
        #(0.2 * T_CLK);
        fin_period   = 0.0;
        t_stop       = $realtime;
        t_last_edge  = fin_times[n_fin - 1];
        codes_before = n_code;
        #(40 * T_CLK);
        check(n_fall == 1 && run_fall[0] - t_last_edge < 20.0 * T_CLK,
              "stopped input: run falls within 20 clocks of the last edge");
        check(!preset_missed_at_fall && preset != 3'b000, "stopped input: preset rises with run falling");
        check(n_code - codes_before <= 2, "stopped input: valid stops");
        check(up == 1'b0 && dn_a == 1'b0 && dn_b == 1'b0, "stopped input: I_p and I_n off");

        #(3000.0);
        check(run == 1'b0 && n_rise == 1 && valid_while_stopped == 0 && ready,
              "stopped input: no release and no valid while stopped, ready stays high");

        // From here on the loop must lock again. Before the loss, Carry events
        // with the input stopped may turn I_p on across a strobe.
        t_resume        = $realtime;
        codes_before    = n_code;
        carries_before  = n_carry;
        strobes_with_up = 0;
        fin_next        = $realtime + 13.7;
        fin_period      = 100.0;
        wait (n_rise == 2 || $realtime > t_resume + 4000.0);
        check(n_rise == 2 && run_rise[1] - t_resume < 250.0 * T_CLK && ready,
              "stopped input: new release after the input returns, without a new wait");
        wait_carries(carries_before + 45, 900 * T_CLK);
        check_quiet_up(run_fall[0], run_rise[1], "stopped input");
        check_release_placement(1, "stopped input, restart");
        check_first_packet(1, "stopped input, restart");
        check(n_fall == 1 && n_code - codes_before >= 40 && strobes_with_up == 0,
              "stopped input: 40 Carry events after the restart, I_p off at every strobe");
        check_lock(1, codes_before, 10.0, 1, "stopped input, restart");
    endtask

    // An input outside the range must not lock. Each attempt ends in lost lock
    // before the 40 Carry events of a mean-code window, run falls, valid stays
    // low while run is low, and the logic starts again.
    task automatic case_out_of_range(input real f_mhz);
        string name;
        int    longest, streak, i_fall;
        name = $sformatf("out of range %0.1f MHz", f_mhz);
        start(f_mhz, 0.29);
        wait (n_rise > 0);
        #(3 * 900 * T_CLK);
        check(n_fall >= 1 && !preset_missed_at_fall && valid_while_stopped == 0,
              {name, ": lost lock flagged, run falls and preset rises"});
        check(n_rise >= 2 && n_fall >= 2, $sformatf("%s: %0d releases and %0d losses, a restart expected",
                                                     name, n_rise, n_fall));

        // Carry events between a release and the next loss
        longest = 0;
        i_fall  = 0;
        streak  = 0;
        for (int i = 0; i < n_carry; i++) begin
            while (i_fall < n_fall && run_fall[i_fall] < carry_times[i]) begin
                streak = 0;
                i_fall++;
            end
            streak++;
            if (streak > longest) longest = streak;
        end
        check(longest < 40, $sformatf("%s: %0d Carry events in one attempt", name, longest));
        $display("%s: %0d releases, %0d losses, at most %0d Carry events in one attempt",
                 name, n_rise, n_fall, longest);
    endtask

    // pd of the macro and the logic high in the middle of a conversion, and
    // a whole new start after it falls
    task automatic case_powerdown;
        int  edges, carries_before, codes_before;
        bit  moved;
        start(10.0, 0.52);
        wait_carries(20, 700 * T_CLK);
        check(n_carry >= 20 && n_fall == 0, "power-down: locked before pd");

        @(posedge clk);
        #(0.4 * T_CLK);
        logic_pd = 1'b1;
        macro_pd = 1'b1;
        #0.01;
        check(run == 1'b0 && preset == 3'b010 && valid == 1'b0 && ready == 1'b0 &&
              carry_en == 1'b0 && dn_en == 1'b0 && sample_en == 1'b0 && sample == '0 && sample_valid == 1'b0,
              "power-down: logic outputs cleared at once");
        #(SETTLE);
        check_cleared("power-down");

        carries_before = n_carry;
        codes_before   = n_code;
        moved          = 1'b0;
        repeat (150) begin
            @(clk);
            if (up || dn_a || dn_b || strobe || valid || ready || sample_valid) moved = 1'b1;
        end
        check(!moved && n_carry == carries_before && n_code == codes_before,
              "power-down: no Carry, packet, strobe, valid, ready or sample while pd is high");

        @(negedge clk);
        #(0.3 * T_CLK);
        clear_records();
        logic_pd  = 1'b0;
        macro_pd  = 1'b0;
        t_pd_fall = $realtime;
        edges = 0;
        while (!ready && edges < 400) begin
            @(negedge clk);
            #0.01;
            edges++;
        end
        check(edges == 192, $sformatf("power-down: ready at falling edge %0d after pd, expected 192", edges));
        check(t_ready - t_pd_fall > model.wake_ns, "power-down: ready after the wake time of the sources");

        wait_carries(45, 900 * T_CLK);
        check(n_carry >= 45 && n_rise == 1 && n_fall == 0, "power-down: 45 Carry events after one release");
        check(tap_seen == 3'b010, $sformatf("power-down: preset tap %b, expected 010", tap_seen));
        check_quiet_up(t_pd_fall, run_rise[0], "power-down");
        check_release_placement(0, "power-down");
        check_first_packet(0, "power-down");
        check(strobes_with_up == 0, "power-down: I_p off at every strobe");
        check_lock(0, 0, 10.0, 1, "power-down");
    endtask

    // FILTER CASES
    // A constant input gives one value at 100 kS/s once the filter has
    // settled. The sign of the output against frequency is printed.
    localparam int FILTER_SAMPLES = 48;
    localparam int SETTLED        = 16;
    real filter_mean [3];
    real filter_spread [3];

    task automatic case_filter(input int index, input real f_mhz);
        string name;
        int    first, off_grid;
        real   t_release, total, lowest, highest, drift, widest_drift;
        name = $sformatf("filter %0.1f MHz", f_mhz);
        start(f_mhz, 0.33);
        wait (n_rise > 0);
        t_release = run_rise[0];
        n_sample = 0;
        sample_long_pulses = 0;
        wait (n_sample >= FILTER_SAMPLES || $realtime > t_release + (FILTER_SAMPLES + 4) * 840.0 * T_CLK);
        check(n_sample >= FILTER_SAMPLES && n_fall == 0,
              $sformatf("%s: %0d samples in %0d sample periods after release", name, n_sample, FILTER_SAMPLES + 4));

        // A sample waits for the first Carry past its desired time, so it may
        // lie up to one Carry period (13 clocks at most) off the 840-clock grid.
        off_grid     = 0;
        widest_drift = 0.0;
        for (int i = 1; i < n_sample; i++) begin
            drift = (sample_times[i] - sample_times[0]) / T_CLK - 840.0 * i;
            if (drift > 13.0 || drift < -13.0) off_grid++;
            if (drift > widest_drift || -drift > widest_drift) widest_drift = drift < 0.0 ? -drift : drift;
        end
        check(off_grid == 0 && sample_long_pulses == 0 && n_sample > 1,
              $sformatf("%s: %0d samples more than 13 clocks off the 840-clock grid, %0d pulses longer than a clock",
                        name, off_grid, sample_long_pulses));

        first   = n_sample > SETTLED ? n_sample - SETTLED : 0;
        total   = 0.0;
        lowest  = 1e30;
        highest = -1e30;
        for (int i = first; i < n_sample; i++) begin
            total += sample_values[i];
            if (sample_values[i] < lowest)  lowest  = sample_values[i];
            if (sample_values[i] > highest) highest = sample_values[i];
        end
        filter_mean[index]   = n_sample > first ? total / (n_sample - first) : 0.0;
        filter_spread[index] = highest - lowest;
        $display("%s: settled samples %0.1f, spread %0.1f, at most %0.1f clocks off the grid",
                 name, filter_mean[index], filter_spread[index], widest_drift);
    endtask

    // The output is linear in the input frequency, so both 1 MHz steps agree
    task automatic check_filter_order;
        real step_low, step_high, widest, smaller;
        step_low  = filter_mean[1] - filter_mean[0];
        step_high = filter_mean[2] - filter_mean[1];
        widest = filter_spread[0];
        for (int i = 1; i < 3; i++) if (filter_spread[i] > widest) widest = filter_spread[i];
        smaller = step_low < 0.0 ? -step_low : step_low;
        if (step_high < smaller && -step_high < smaller) smaller = step_high < 0.0 ? -step_high : step_high;
        check((step_low > 0.0 && step_high > 0.0) || (step_low < 0.0 && step_high < 0.0),
              "filter: settled samples ordered by input frequency");
        check(widest < 1e-3 * smaller,
              $sformatf("filter: spread of settled samples %0.1f against steps %0.1f and %0.1f",
                        widest, step_low, step_high));
        check(step_low - step_high < 0.01 * smaller && step_high - step_low < 0.01 * smaller,
              $sformatf("filter: steps %0.1f from 9 to 10 MHz and %0.1f from 10 to 11 MHz", step_low, step_high));
        $display("filter: samples %s with input frequency", step_low > 0.0 ? "rise" : "fall");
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

        for (int i = 0; i < 12; i++) begin
            case_phase(9.0,  i / 12.0 + 0.031, 0.0);
            case_phase(10.0, i / 12.0 + 0.017, 0.0);
            case_phase(11.0, i / 12.0 + 0.043, 0.0);
        end
        for (int k = 1; k <= 11; k++) begin
            case_phase(11.0, 0.41, 0.25 * k);
            case_phase(9.0,  0.77, 0.25 * k);
        end

        case_stopped();
        case_out_of_range(8.0);
        case_out_of_range(14.0);
        case_powerdown();

        case_filter(0, 9.0);
        case_filter(1, 10.0);
        case_filter(2, 11.0);
        check_filter_order();

        check(unknown_seen == 0, $sformatf("unknown outputs seen %0d times", unknown_seen));
        $display("logic_bench: %0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
