GROFT I_n pulse settling on the core, halves alternating, vsum at 0.30 and 0.78 V
.param vsum_level=0.30
.param tclk={1/84e6}
.param hold_a_end=1.2u hold_b_start=1.25u hold_b_end=2.45u
.param train_start=2.5u
.param tstop={train_start + 72*tclk}

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCE
Iref nref 0 10u
XMR1 nref nref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR2 iref nref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* POWER-DOWN HELD LOW
Vpd pd_src 0 0
Rpd pd_src pd_in 1k
XBPD pd pd_in vbench 0 sg13g2_buf_1

* BIAS AND LADDER STAND-IN
* The drawn core's own configuration has no bias block, so the deck brings it.
.include $ROOT/cells/bias.spice
XBIAS vdd 0 iref pd vbp vbpc vbn vbnc vhi bias
XRL1 vhi vmid 0 rppd w=1u l=38.4u b=0
XRL2 vmid vlo 0 rppd w=1u l=38.4u b=0
XRL3 vlo 0 0 rppd w=1u l=172.8u b=0
XCL1 vhi 0 cap_cmim w=11.2u l=11.2u
XCL2 vmid 0 cap_cmim w=11.2u l=11.2u
XCL3 vlo 0 cap_cmim w=11.2u l=11.2u

* HALF SELECT
* Each half is held on alone for more than 1 us to give its on value, then
* the halves take turns: 3.5 clocks on, one turn-on every 9 clocks.
Vhold_a hold_a_src 0 pwl(0 {vdd} {hold_a_end} {vdd} {hold_a_end+100p} 0)
Vhold_b hold_b_src 0 pwl(0 0 {hold_b_start} 0 {hold_b_start+100p} {vdd} {hold_b_end} {vdd} {hold_b_end+100p} 0)
Vtrain_a train_a_src 0 pulse(0 {vdd} {train_start} 100p 100p {3.5*tclk-100p} {18*tclk})
Vtrain_b train_b_src 0 pulse(0 {vdd} {train_start+9*tclk} 100p 100p {3.5*tclk-100p} {18*tclk})
Rhold_a hold_a_src hold_a 1k
Rhold_b hold_b_src hold_b 1k
Rtrain_a train_a_src train_a 1k
Rtrain_b train_b_src train_b 1k
XORA on_a hold_a train_a vbench 0 sg13g2_or2_1
XORB on_b hold_b train_b vbench 0 sg13g2_or2_1
XCWA on_a 0 cparasitic c=5f
XCWB on_b 0 cparasitic c=5f

* CORE UNDER TEST
* I_p, the strobe and the presets held off
Vlow low_src 0 0
Rlow low_src low 1k
XDUT vdd 0 vsum vlo vmid vhi low on_a on_b low low low low q0 q1 q2 vbp vbpc vbn vbnc core
Vsum vsum 0 {vsum_level}

.tran 10p {tstop} 0 0.2n

.control
save i(vsum) v(on_a) v(on_b)
set wr_vecnames
set wr_singlescale

* LOW END OF VSUM
alterparam vsum_level = 0.30
reset
run
let isource = -i(vsum)
wrdata pulse_030.dat isource v(on_a) v(on_b)

* HIGH END OF VSUM
alterparam vsum_level = 0.78
reset
run
let isource = -i(vsum)
wrdata pulse_078.dat isource v(on_a) v(on_b)
.endc
.end
