GROFT gating with the loop logic levels from bench sources
* Carry events fall on clocks 8 and 12 of every 12, so N alternates between
* 4 and 8 and the halves hand over back to back after N = 4. The 14 MHz
* input has one rising edge 3.3 or 1.3 clocks ahead of each Carry.
.param tclk={1/84e6} tedge=100p
.param t_pd_off=20n t_run={4.5*tclk} t_pd_on=0.7u
.csparam vmid={vdd/2}
.include $ROOT/cells/gating.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* CLOCK, INPUT AND POWER-DOWN
Vclk clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5*tclk-tedge} {tclk})
Rclk clk_src clk 50
Vfin fin_src 0 pulse(0 {vdd} {4.7*tclk-0.5n} 1n 1n {3*tclk-1n} {6*tclk})
Rfin fin_src fin 1k
Vpd pd_src 0 pwl(0 {vdd} {t_pd_off} {vdd} {t_pd_off+tedge} 0 {t_pd_on} 0 {t_pd_on+tedge} {vdd})
Rpd pd_src pd 1k

* LOGIC LEVELS
* Each level changes on a falling clock edge, as the logic's do, and reaches
* gating through kit cells. All drop when pd rises, as the logic's reset does.
Vcarry_a carry_a 0 pulse(0 {vdd} {7.5*tclk} {tedge} {tedge} {tclk-tedge} {12*tclk})
Vcarry_b carry_b 0 pulse(0 {vdd} {11.5*tclk} {tedge} {tedge} {tclk-tedge} {12*tclk})
Vdn_a dn_en_a 0 pulse(0 {vdd} {7.5*tclk} {tedge} {tedge} {3*tclk-tedge} {12*tclk})
Vdn_b dn_en_b 0 pulse(0 {vdd} {11.5*tclk} {tedge} {tedge} {3*tclk-tedge} {12*tclk})
Vhalf half_src 0 pulse(0 {vdd} {7.5*tclk} {tedge} {tedge} {4*tclk-tedge} {12*tclk})
Vrun run_src 0 pwl(0 0 {t_run} 0 {t_run+tedge} {vdd} {t_pd_on} {vdd} {t_pd_on+tedge} 0)
XLcarry_or carry_or carry_a carry_b vbench 0 sg13g2_or2_1
XLdn_or dn_or dn_en_a dn_en_b vbench 0 sg13g2_or2_1
XLcarry carry_en carry_or run_src vbench 0 sg13g2_and2_1
XLsample sample_en carry_or run_src vbench 0 sg13g2_and2_1
XLdn dn_en dn_or run_src vbench 0 sg13g2_and2_1
XLhalf half half_src run_src vbench 0 sg13g2_and2_1
XLrun run run_src vbench 0 sg13g2_buf_1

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
save v(clk) v(fin) v(up) v(dn_a) v(dn_b) v(strobe) v(xin) i(Vdd)
let tclk = 1/84e6

* TRANSIENT
* The run stops at both ends of the cost window, 0.1 to 0.6 us, to print the
* simulator's own counts for the post script.
stop when time > 0.1u
tran 0.1n 0.9u
let t_at = time[length(time)-1]
echo "cost: at $&t_at s"
rusage trantime accept
delete all
stop when time > 0.6u
resume
let t_at = time[length(time)-1]
echo "cost: at $&t_at s"
rusage trantime accept
delete all
resume

* CARRY EVENTS
* Carry 3 (clock 20, half b, N = 4 to the next) and Carry 4 (clock 24, half a)
let t_near3 = 19.7*tclk
let t_near4 = 23.7*tclk
let t_before4 = 21*tclk
meas tran t_carry3 when v(clk)=$&vmid rise=1 td=$&t_near3
meas tran t_ip_off3 when v(up)=$&vmid fall=1 td=$&t_near3
meas tran t_in_on3 when v(dn_b)=$&vmid rise=1 td=$&t_near3
meas tran t_in_off3 when v(dn_b)=$&vmid fall=1 td=$&t_near3
meas tran t_strobe_on3 when v(strobe)=$&vmid rise=1 td=$&t_near3
meas tran t_strobe_off3 when v(strobe)=$&vmid fall=1 td=$&t_near3
meas tran t_carry4 when v(clk)=$&vmid rise=1 td=$&t_near4
meas tran t_in_on4 when v(dn_a)=$&vmid rise=1 td=$&t_near4
meas tran t_in_off4 when v(dn_a)=$&vmid fall=1 td=$&t_near4
meas tran t_edge4 when v(fin)=$&vmid rise=1 td=$&t_before4
meas tran t_ip_on4 when v(up)=$&vmid rise=1 td=$&t_before4
meas tran t_xin4 when v(xin)=$&vmid cross=1 td=$&t_before4

* the half not selected stays low through the other's pulse
let t_from3 = 20.2*tclk
let t_to3 = 23.4*tclk
meas tran in_other_max max v(dn_a) from=$&t_from3 to=$&t_to3

let ip_off_delay_ns = (t_ip_off3 - t_carry3)*1e9
let ip_on_delay_ns = (t_ip_on4 - t_edge4)*1e9
let xin_delay_ns = (t_xin4 - t_edge4)*1e9
let in_on_delay_a_ns = (t_in_on4 - t_carry4)*1e9
let in_on_delay_b_ns = (t_in_on3 - t_carry3)*1e9
let in_off_clocks_a = (t_in_off4 - t_carry4)/tclk
let in_off_clocks_b = (t_in_off3 - t_carry3)/tclk
let handover_gap_ns = (t_in_on4 - t_in_off3)*1e9
let strobe_on_clocks = (t_strobe_on3 - t_carry3)/tclk
let strobe_off_clocks = (t_strobe_off3 - t_carry3)/tclk
let in_other_max_v = in_other_max

* POWER-DOWN
* clock and input keep running
meas tran idd_pd avg i(Vdd) from=0.8u to=0.9u
meas tran up_pd_max max v(up) from=0.75u to=0.9u
meas tran strobe_pd_max max v(strobe) from=0.75u to=0.9u
meas tran xin_pd_max max v(xin) from=0.75u to=0.9u
let ipd_gating_na = -idd_pd*1e9

echo "ip_off_delay_ns = $&ip_off_delay_ns"
echo "ip_on_delay_ns = $&ip_on_delay_ns"
echo "xin_delay_ns = $&xin_delay_ns"
echo "in_on_delay_a_ns = $&in_on_delay_a_ns"
echo "in_on_delay_b_ns = $&in_on_delay_b_ns"
echo "in_off_clocks_a = $&in_off_clocks_a"
echo "in_off_clocks_b = $&in_off_clocks_b"
echo "handover_gap_ns = $&handover_gap_ns"
echo "in_other_max_v = $&in_other_max_v"
echo "strobe_on_clocks = $&strobe_on_clocks"
echo "strobe_off_clocks = $&strobe_off_clocks"
echo "up_pd_max_v = $&up_pd_max"
echo "strobe_pd_max_v = $&strobe_pd_max"
echo "xin_pd_max_v = $&xin_pd_max"
echo "ipd_gating_na = $&ipd_gating_na"
.endc
.end
