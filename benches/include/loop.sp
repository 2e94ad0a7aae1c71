* WHOLE LOOP
* The macro starts from its operating point with pd low, so the biases are
* awake. The logic powers up with its registers at zero and resets only on a
* rising pd, so its own pd is pulsed high over the first clocks.
.include $ROOT/cells/groft.spice
.include $ROOT/benches/include/bench_supply.sp

* MACRO
Vdd vdd 0 {vdd}
Vpd pd_src 0 0
Rpd pd_src pd 1k
X1 vdd 0 fin clk iref pd q0 q1 q2 xin carry_en dn_en sample_en half preset_lo preset_mid preset_hi run groft

* LOGIC RESET
Vlogic_pd logic_pd 0 pwl(0 0 5n 0 5.5n {vdd} 30n {vdd} 30.5n 0)

* LOOP LOGIC
* The bridges read the macro's outputs through the kit buffers that load them.
XLQ0 lq0 q0 vbench 0 sg13g2_buf_1
XLQ1 lq1 q1 vbench 0 sg13g2_buf_1
XLQ2 lq2 q2 vbench 0 sg13g2_buf_1
XLX lxin xin vbench 0 sg13g2_buf_1
Ain [clk logic_pd lxin lq2 lq1 lq0] [clk_d pd_d xin_d q2_d q1_d q0_d] to_logic
Aloop [clk_d pd_d xin_d q2_d q1_d q0_d]
+ [carry_d dn_d sample_d half_d preset2_d preset1_d preset0_d run_d code1_d code0_d valid_d ready_d] loop
Aout [carry_d dn_d sample_d half_d preset2_d preset1_d preset0_d run_d code1_d code0_d valid_d ready_d]
+ [carry_b dn_b sample_b half_b preset2_b preset1_b preset0_b run_b code1 code0 valid ready] from_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model loop d_cosim(simulation="$ROOT/build/cosim/groft_loop_cosim.so" delay=100p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* LOGIC DRIVERS
* the bridges' 100 ps edges through 500 ohm, as from the logic's output flops
Rcarry carry_b carry_en 500
Rdn dn_b dn_en 500
Rsample sample_b sample_en 500
Rhalf half_b half 500
Rp0 preset0_b preset_lo 500
Rp1 preset1_b preset_mid 500
Rp2 preset2_b preset_hi 500
Rrun run_b run 500

* SIMULATOR
* The whole loop takes about 550 PSP devices, whose evaluation is nearly all of
* the run time. The decks keep the analog truncation tolerance (xtrtol) that
* XSPICE devices would lower, and allow steps up to 5 ns. 1 TOhm from every
* node to ground (under 1 pA on vsum) helps the solver through the wait.
.option rshunt=1e12
