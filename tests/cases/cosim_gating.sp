GROFT gating driven by the loop logic through d_cosim
* 10.5 MHz is exactly 8 clocks, and q fixed at code 1 gives N = 8, so the
* open loop stays in step with the input and the logic keeps run high.
.param fin_hz=10.5e6 fin_delay=3.7n tclk={1/84e6}
.param t_pd_off=60n t_pd_on=3.1u
.csparam vmid={vdd/2}
.include $ROOT/cells/gating.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* CLOCK, INPUT AND POWER-DOWN
* The pd pulse at the start resets the logic, whose registers power up at zero.
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5*tclk-100p} {tclk})
Rclk clk_src clk 50
Vfin fin_src 0 pulse(0 {vdd} {fin_delay} 1n 1n {0.5/fin_hz-1n} {1/fin_hz})
Rfin fin_src fin 1k
Vpd pd_src 0 pwl(0 0 5n 0 5.5n {vdd} {t_pd_off} {vdd} {t_pd_off+0.5n} 0 {t_pd_on} 0 {t_pd_on+0.5n} {vdd})
Rpd pd_src pd 1k

* COMPARATOR DECISIONS
* q = 011 (vsum between vmid and vhi) is code 1
Vq2 q2 0 0
Vq1 q1 0 {vdd}
Vq0 q0 0 {vdd}

* LOOP LOGIC
Ain [clk pd xin q2 q1 q0] [clk_d pd_d xin_d q2_d q1_d q0_d] to_logic
Aloop [clk_d pd_d xin_d q2_d q1_d q0_d]
+ [carry_d dn_d sample_d half_d preset2_d preset1_d preset0_d run_d code1_d code0_d valid_d ready_d] loop
Aout [carry_d dn_d sample_d half_d run_d] [carry_b dn_b_en sample_b half_b run_b] from_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model loop d_cosim(simulation="$ROOT/build/cosim/groft_loop_cosim.so" delay=100p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* LOGIC DRIVERS
XBcarry carry_en carry_b vbench 0 sg13g2_buf_1
XBdn dn_en dn_b_en vbench 0 sg13g2_buf_1
XBsample sample_en sample_b vbench 0 sg13g2_buf_1
XBhalf half half_b vbench 0 sg13g2_buf_1
XBrun run run_b vbench 0 sg13g2_buf_1

* GATING
Xdut vdd 0 clk fin pd run carry_en dn_en sample_en half up dn_a dn_b strobe xin gating

* LOADS
* switch inputs of isrc_p and the isrc_n halves, three comparator clocks, the xin bridge
XCup up 0 cap_cmim w=1.83u l=1.83u
XCdn_a dn_a 0 cap_cmim w=1.83u l=1.83u
XCdn_b dn_b 0 cap_cmim w=1.83u l=1.83u
XCstrobe strobe 0 cap_cmim w=5.48u l=5.48u
XCxin xin 0 cap_cmim w=1.83u l=1.83u

.control
save v(clk) v(fin) v(run) v(carry_en) v(up) v(dn_a) v(dn_b) v(strobe)
let tclk = 1/84e6

tran 0.1n 3.2u

* CARRY EVENTS
* The third Carry after release takes half b, the fourth half a. Each is
* found from carry_en rising at the gating pin, half a clock before it.
meas tran t_release when v(run)=$&vmid rise=1
meas tran t_en3 when v(carry_en)=$&vmid rise=3 td=$&t_release
meas tran t_en4 when v(carry_en)=$&vmid rise=4 td=$&t_release

meas tran t_carry3 when v(clk)=$&vmid rise=1 td=$&t_en3
meas tran t_ip_off3 when v(up)=$&vmid fall=1 td=$&t_en3
meas tran t_in_on3 when v(dn_b)=$&vmid rise=1 td=$&t_en3
meas tran t_in_off3 when v(dn_b)=$&vmid fall=1 td=$&t_en3
meas tran t_strobe_on3 when v(strobe)=$&vmid rise=1 td=$&t_en3
meas tran t_strobe_off3 when v(strobe)=$&vmid fall=1 td=$&t_en3

meas tran t_carry4 when v(clk)=$&vmid rise=1 td=$&t_en4
meas tran t_in_on4 when v(dn_a)=$&vmid rise=1 td=$&t_en4
meas tran t_in_off4 when v(dn_a)=$&vmid fall=1 td=$&t_en4

* I_p turn-on at the input edge before the fourth Carry
let t_before4 = t_en4 - 6*tclk
meas tran t_edge4 when v(fin)=$&vmid rise=1 td=$&t_before4
meas tran t_ip_on4 when v(up)=$&vmid rise=1 td=$&t_before4

let ip_off_delay_ns = (t_ip_off3 - t_carry3)*1e9
let ip_on_delay_ns = (t_ip_on4 - t_edge4)*1e9
let in_on_delay_b_ns = (t_in_on3 - t_carry3)*1e9
let in_off_clocks_b = (t_in_off3 - t_carry3)/tclk
let in_on_delay_a_ns = (t_in_on4 - t_carry4)*1e9
let in_off_clocks_a = (t_in_off4 - t_carry4)/tclk
let strobe_on_clocks = (t_strobe_on3 - t_carry3)/tclk
let strobe_off_clocks = (t_strobe_off3 - t_carry3)/tclk
let carry_phase_clocks = (t_carry4 - t_edge4)/tclk

* POWER-DOWN
* with clock and input still running, the logic drops run and gating goes quiet
meas tran up_pd_max max v(up) from=3.15u to=3.2u
meas tran strobe_pd_max max v(strobe) from=3.15u to=3.2u
meas tran run_pd_max max v(run) from=3.15u to=3.2u

echo "ip_off_delay_ns = $&ip_off_delay_ns"
echo "ip_on_delay_ns = $&ip_on_delay_ns"
echo "in_on_delay_a_ns = $&in_on_delay_a_ns"
echo "in_on_delay_b_ns = $&in_on_delay_b_ns"
echo "in_off_clocks_a = $&in_off_clocks_a"
echo "in_off_clocks_b = $&in_off_clocks_b"
echo "strobe_on_clocks = $&strobe_on_clocks"
echo "strobe_off_clocks = $&strobe_off_clocks"
echo "carry_phase_clocks = $&carry_phase_clocks"
echo "up_pd_max_v = $&up_pd_max"
echo "strobe_pd_max_v = $&strobe_pd_max"
echo "run_pd_max_v = $&run_pd_max"
.endc
.end
