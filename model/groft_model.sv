// Real-number model of the GROFT analog macro around the gating twin, with every figure from block simulations.
`timescale 1ns / 1fs

module groft_model (
    input  logic       clk,
    input  logic       fin,       // input pin, switching at its mid-supply crossing
    input  logic       pd,
    input  logic       run,
    input  logic       carry_en,
    input  logic       dn_en,
    input  logic       sample_en,
    input  logic       half,
    input  logic [2:0] preset,    // {vhi, vmid, vlo}
    output logic [2:0] q,         // q[k] high while vsum lies above tap k
    output logic       xin
);

    // PARAMETERS
    // Units: ns, V, uA, pF and fC, so uA times ns is fC and fC over pF is mV.
    // Each may be set by a plusarg of its own name. With +model_strict every
    // one must be given, so that no nominal value slips into a corner run.
    real c_pf           = 2.0;     // summing capacitance with the filters behind their resistors
    real v_lo_level     = 0.30;    // vsum of the low and high source measurements
    real v_hi_level     = 0.78;
    real ip_lo_ua       = 2.0;     // I_p on-value, vsum low and high
    real ip_hi_ua       = 2.0;
    real ip_q_lo_fc     = 0.0;     // I_p switching charge per packet
    real ip_q_hi_fc     = 0.0;
    real in_a_lo_ua     = 2.286;   // I_n half A on-value
    real in_a_hi_ua     = 2.286;
    real in_a_qon_lo_fc = 0.0;     // half A charge by the strobe beyond the on-value
    real in_a_qon_hi_fc = 0.0;
    real in_a_qoff_lo_fc = 0.0;    // half A charge of the rest of the packet beyond the on-value
    real in_a_qoff_hi_fc = 0.0;
    real in_b_lo_ua     = 2.286;
    real in_b_hi_ua     = 2.286;
    real in_b_qon_lo_fc = 0.0;
    real in_b_qon_hi_fc = 0.0;
    real in_b_qoff_lo_fc = 0.0;
    real in_b_qoff_hi_fc = 0.0;
    real tap_lo_v       = 0.45;
    real tap_mid_v      = 0.55;
    real tap_hi_v       = 0.65;
    real offset_lo_mv   = 0.0;     // comparator trip point less its tap
    real offset_mid_mv  = 0.0;
    real offset_hi_mv   = 0.0;
    real release_tap    = 1.0;     // preset tap of the run, 0 to 2 for vlo to vhi
    real release_mv     = 0.0;     // vsum just after release less that tap settled
    real recover_mv     = 0.0;     // the tap just after release less its settled value
    real recover_ns     = 1.0;     // time constant of the tap's return
    real filter_pf      = 0.9;     // the comparators' filter capacitance on vsum, all three
    real filter_ns      = 3.0;     // one comparator's filter resistor times its node capacitance
    real noise_mv       = 0.0;     // comparator input noise sigma, 0 turns it off
    real seed           = 1.0;
    real compare_ns     = 1.0;     // strobe to q
    real fin_up_ns      = 0.3;     // input edge to up, rising in operation
    real clk_up_ns      = 0.3;     // rising clock to up, falling in operation
    real fin_xin_rise_ns = 0.5;
    real fin_xin_fall_ns = 0.5;
    real clk_dn_a_rise_ns = 0.3;   // rising clock to dn_a rising
    real clk_dn_a_fall_ns = 0.3;   // falling clock to dn_a falling
    real clk_dn_b_rise_ns = 0.3;
    real clk_dn_b_fall_ns = 0.3;
    real clk_strobe_rise_ns = 0.3; // falling clock to strobe rising
    real clk_strobe_fall_ns = 0.3; // rising clock to strobe falling
    real wake_ns        = 1000.0;  // pd falling until both sources are usable

    int missing = 0;
    logic [63:0] random_state;

    task automatic load(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) value = given;
        else missing++;
    endtask

    initial begin
        load("c_pf", c_pf);
        load("v_lo_level", v_lo_level);
        load("v_hi_level", v_hi_level);
        load("ip_lo_ua", ip_lo_ua);
        load("ip_hi_ua", ip_hi_ua);
        load("ip_q_lo_fc", ip_q_lo_fc);
        load("ip_q_hi_fc", ip_q_hi_fc);
        load("in_a_lo_ua", in_a_lo_ua);
        load("in_a_hi_ua", in_a_hi_ua);
        load("in_a_qon_lo_fc", in_a_qon_lo_fc);
        load("in_a_qon_hi_fc", in_a_qon_hi_fc);
        load("in_a_qoff_lo_fc", in_a_qoff_lo_fc);
        load("in_a_qoff_hi_fc", in_a_qoff_hi_fc);
        load("in_b_lo_ua", in_b_lo_ua);
        load("in_b_hi_ua", in_b_hi_ua);
        load("in_b_qon_lo_fc", in_b_qon_lo_fc);
        load("in_b_qon_hi_fc", in_b_qon_hi_fc);
        load("in_b_qoff_lo_fc", in_b_qoff_lo_fc);
        load("in_b_qoff_hi_fc", in_b_qoff_hi_fc);
        load("tap_lo_v", tap_lo_v);
        load("tap_mid_v", tap_mid_v);
        load("tap_hi_v", tap_hi_v);
        load("offset_lo_mv", offset_lo_mv);
        load("offset_mid_mv", offset_mid_mv);
        load("offset_hi_mv", offset_hi_mv);
        load("release_tap", release_tap);
        load("release_mv", release_mv);
        load("recover_mv", recover_mv);
        load("recover_ns", recover_ns);
        load("filter_pf", filter_pf);
        load("filter_ns", filter_ns);
        load("noise_mv", noise_mv);
        load("seed", seed);
        load("compare_ns", compare_ns);
        load("fin_up_ns", fin_up_ns);
        load("clk_up_ns", clk_up_ns);
        load("fin_xin_rise_ns", fin_xin_rise_ns);
        load("fin_xin_fall_ns", fin_xin_fall_ns);
        load("clk_dn_a_rise_ns", clk_dn_a_rise_ns);
        load("clk_dn_a_fall_ns", clk_dn_a_fall_ns);
        load("clk_dn_b_rise_ns", clk_dn_b_rise_ns);
        load("clk_dn_b_fall_ns", clk_dn_b_fall_ns);
        load("clk_strobe_rise_ns", clk_strobe_rise_ns);
        load("clk_strobe_fall_ns", clk_strobe_fall_ns);
        load("wake_ns", wake_ns);
        if (missing > 0 && $test$plusargs("model_strict")) begin
            $display("model: %0d parameters not given", missing);
            $fatal(1);
        end
        random_state = 64'(longint'(seed)) ^ 64'h9e37_79b9_7f4a_7c15;
    end

    // GATING
    // The twin has no delays. Each output below takes the measured delay of
    // its edge from the pin edge that causes it.
    logic ff_in, ff_carry, rise_a, hold_a, rise_b, hold_b, sample, gclk, xin_twin;

    gating_twin twin (
        .clk, .fin_i(fin), .pd, .run, .carry_en, .dn_en, .sample_en, .half,
        .ff_in, .ff_carry, .rise_a, .hold_a, .rise_b, .hold_b, .sample, .gclk, .xin(xin_twin)
    );

    logic in_edge = 1'b0;   // ff_in as seen at up
    logic carry_edge = 1'b0;
    logic up = 1'b0, dn_a = 1'b0, dn_b = 1'b0, strobe = 1'b0;

    initial xin = 1'b0;

    always @(ff_in)    in_edge    <= #(fin_up_ns) ff_in;
    always @(ff_carry) carry_edge <= #(clk_up_ns) ff_carry;
    always @(in_edge or carry_edge) up = in_edge ^ carry_edge;

    always @(xin_twin) xin <= #(xin_twin ? fin_xin_rise_ns : fin_xin_fall_ns) xin_twin;

    always @(rise_a or hold_a) dn_a <= #((rise_a | hold_a) ? clk_dn_a_rise_ns : clk_dn_a_fall_ns) (rise_a | hold_a);
    always @(rise_b or hold_b) dn_b <= #((rise_b | hold_b) ? clk_dn_b_rise_ns : clk_dn_b_fall_ns) (rise_b | hold_b);

    always @(sample or gclk)
        strobe <= #((sample & !gclk) ? clk_strobe_rise_ns : clk_strobe_fall_ns) (sample & !gclk);

    // SOURCES
    // Each source is linear in vsum between its two measured levels.
    real awake_at = 0.0;

    always @(negedge pd) awake_at = $realtime + wake_ns;

    function automatic real between(input real lo, input real hi, input real v);
        return lo + (hi - lo) * (v - v_lo_level) / (v_hi_level - v_lo_level);
    endfunction

    // SUMMING NODE
    // The summing capacitor and the comparators' filter capacitors behind
    // their resistors hold the charge together. vsum is their mean voltage
    // (charge over c_pf), which is linear between events, and spread is the
    // summing node less the filter nodes, which settles exponentially. The
    // comparators see the filter nodes.
    real vsum = 0.55;
    real spread = 0.0;
    real last = 0.0;
    logic ip_on = 1'b0, in_a_on = 1'b0, in_b_on = 1'b0;

    function automatic real usable;
        return (!pd && $realtime >= awake_at) ? 1.0 : 0.0;
    endfunction

    function automatic real current_ua(input real v);
        real total;
        total = 0.0;
        if (ip_on)   total += between(ip_lo_ua, ip_hi_ua, v);
        if (in_a_on) total -= between(in_a_lo_ua, in_a_hi_ua, v);
        if (in_b_on) total -= between(in_b_lo_ua, in_b_hi_ua, v);
        return total * usable();
    endfunction

    function automatic real main_pf;
        return c_pf - filter_pf;
    endfunction

    function automatic real filtered;
        return vsum - main_pf() / c_pf * spread;
    endfunction

    task automatic advance;
        real span, current, settle, final_spread;
        span = $realtime - last;
        if (span > 0.0) begin
            current = current_ua(vsum);
            settle = filter_ns * main_pf() / c_pf;
            final_spread = current * settle / main_pf() * 1e-3;
            spread = final_spread + (spread - final_spread) * $exp(-span / settle);
            vsum = vsum + current * span / c_pf * 1e-3;
        end
        last = $realtime;
    endtask

    // The sources' charge lands on the summing node.
    task automatic add_charge(input real charge_fc);
        vsum = vsum + charge_fc / c_pf * 1e-3 * usable();
        spread = spread + charge_fc / main_pf() * 1e-3 * usable();
    endtask

    always @(up) begin
        advance();
        if (!up && ip_on) add_charge(between(ip_q_lo_fc, ip_q_hi_fc, vsum));
        ip_on = up;
    end

    always @(dn_a) begin
        advance();
        if (dn_a) add_charge(-between(in_a_qon_lo_fc, in_a_qon_hi_fc, vsum));
        else if (in_a_on) add_charge(-between(in_a_qoff_lo_fc, in_a_qoff_hi_fc, vsum));
        in_a_on = dn_a;
    end

    always @(dn_b) begin
        advance();
        if (dn_b) add_charge(-between(in_b_qon_lo_fc, in_b_qon_hi_fc, vsum));
        else if (in_b_on) add_charge(-between(in_b_qoff_lo_fc, in_b_qoff_hi_fc, vsum));
        in_b_on = dn_b;
    end

    // PRESET
    // The preset switch holds vsum on its tap; its 10 ns settling is left out.
    // At release vsum keeps the tap's value of that moment, which differs
    // from the settled tap while the ladder recovers from the move. The
    // switch's charge kicks the tap as it opens, so the tap starts from a
    // value of its own and returns with recover_ns.
    int  held = -1;          // tap under the preset, -1 for none
    int  last_held = -1;
    int  released = -1;      // tap of the last release
    real moved_at = 0.0;
    real released_at = 0.0;
    int  releases = 0;

    function automatic real settled_tap(input int k);
        return k == 0 ? tap_lo_v : (k == 1 ? tap_mid_v : tap_hi_v);
    endfunction

    function automatic real tap_shift(input int k);
        if (k != released || k != int'(release_tap) || recover_ns <= 0.0) return 0.0;
        return recover_mv * 1e-3 * $exp(-($realtime - released_at) / recover_ns);
    endfunction

    always @(preset) begin
        advance();
        case (preset)
            3'b001: held = 0;
            3'b010: held = 1;
            3'b100: held = 2;
            default: held = -1;
        endcase
        if (held >= 0) begin
            vsum = settled_tap(held);
            spread = 0.0;
            moved_at = $realtime;
            released = -1;
        end else if (preset == 3'b000 && released < 0 && moved_at > 0.0) begin
            released = last_held;
            released_at = $realtime;
            vsum = settled_tap(released) + (released == int'(release_tap) ? release_mv * 1e-3 : 0.0);
            spread = 0.0;
            releases++;
            if (releases == 1) begin
                $display("model_preset_tap = %0d", released);
                $display("model_preset_move_ns = %0.3f", moved_at);
                $display("model_preset_release_ns = %0.3f", released_at);
                $display("model_preset_release_mv = %0.4f", 1e3 * (vsum - settled_tap(released)));
            end
        end
        if (held >= 0) last_held = held;
    end

    // COMPARATORS
    // Noise comes from a seeded xorshift generator through Box-Muller, so a
    // run repeats exactly on any simulator.
    function automatic real uniform;
        random_state ^= random_state << 13;
        random_state ^= random_state >> 7;
        random_state ^= random_state << 17;
        return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian;
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    real threshold [3];
    logic [2:0] decision;

    initial q = 3'b000;

    always @(posedge strobe) begin
        advance();
        threshold[0] = tap_lo_v + offset_lo_mv * 1e-3 + tap_shift(0);
        threshold[1] = tap_mid_v + offset_mid_mv * 1e-3 + tap_shift(1);
        threshold[2] = tap_hi_v + offset_hi_mv * 1e-3 + tap_shift(2);
        for (int k = 0; k < 3; k++)
            decision[k] = filtered() > threshold[k] + (noise_mv > 0.0 ? noise_mv * 1e-3 * gaussian() : 0.0);
        q <= #(compare_ns) decision;
    end

endmodule
