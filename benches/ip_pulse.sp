GROFT I_p pulse settling on the core, vsum at 0.30 and 0.78 V
.param vsum_level=0.30
.param tclk={1/84e6}
.param hold_end=1.2u
.param train_start={hold_end + 5*tclk}
.param tstop={train_start + 54*tclk}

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
XBIAS vdd 0 iref pd vbp vbpc vbn vbnc vhi bias
XRL1 vhi vmid 0 rppd w=1u l=38.4u b=0
XRL2 vmid vlo 0 rppd w=1u l=38.4u b=0
XRL3 vlo 0 0 rppd w=1u l=172.8u b=0
XCL1 vhi 0 cap_cmim w=11.2u l=11.2u
XCL2 vmid 0 cap_cmim w=11.2u l=11.2u
XCL3 vlo 0 cap_cmim w=11.2u l=11.2u

* SOURCE SELECT
* Held on for more than 1 us to give the on value, then six pulses of
* 4 clocks on and 5 clocks off, as the loop does near lock.
Vhold hold_src 0 pwl(0 {vdd} {hold_end} {vdd} {hold_end+100p} 0)
Vtrain train_src 0 pulse(0 {vdd} {train_start} 100p 100p {4*tclk-100p} {9*tclk})
Rhold hold_src hold 1k
Rtrain train_src train 1k
XOR on hold train vbench 0 sg13g2_or2_1
XCW on 0 cparasitic c=5f

* CORE UNDER TEST
* I_n, the strobe and the presets held off
Vlow low_src 0 0
Rlow low_src low 1k
XDUT vdd 0 vsum vlo vmid vhi on low low low low low low q0 q1 q2 vbp vbpc vbn vbnc core
Vsum vsum 0 {vsum_level}

.tran 10p {tstop} 0 0.2n

.control
save i(vsum) v(on)
set wr_vecnames
set wr_singlescale

* LOW END OF VSUM
alterparam vsum_level = 0.30
reset
run
let isource = i(vsum)
wrdata pulse_030.dat isource v(on)

* HIGH END OF VSUM
alterparam vsum_level = 0.78
reset
run
let isource = i(vsum)
wrdata pulse_078.dat isource v(on)
.endc
.end
