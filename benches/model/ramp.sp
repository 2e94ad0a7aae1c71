* MODEL RAMP
* vsum held on vmid while the comparators strobe, so that the taps are
* loaded as in the loop, then left alone, then ramped by a known current.
* The deck needs the extracted core, whose filter nodes it saves.
.param tclk={1/84e6}
.param t_free=150n t_ramp=300n i_ramp=2u

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref nref 0 10u
XMR1 nref nref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR2 iref nref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* POWER-DOWN HELD LOW
Vpd pd_src 0 0
Rpd pd_src pd_in 1k
XBPD pd pd_in vbench 0 sg13g2_buf_1

* BIAS AND LADDER
XBIAS vdd 0 iref pd vbp vbpc vbn vbnc vhi bias
XLAD vhi vmid vlo 0 ladder

* STROBE AND PRESET
* the strobe in the second half of every fourth clock, through the kit's
* strobe buffer
Vstb stb_src 0 pulse(0 {vdd} {2.5*tclk} 100p 100p {0.5*tclk-100p} {4*tclk})
Rstb stb_src stb_in 200
XBST strobe stb_in vbench 0 sg13g2_buf_4
Vmid mid_src 0 pwl(0 {vdd} {t_free} {vdd} {t_free+100p} 0)
Rmid mid_src mid_in 1k
XBMD preset_mid mid_in vbench 0 sg13g2_buf_1

* KNOWN CURRENT
Iramp 0 vsum pwl(0 0 {t_ramp} 0 {t_ramp+1n} {i_ramp})

* CORE
* sources held off
Vlow low_src 0 0
Rlow low_src low 1k
XDUT vdd 0 vsum vlo vmid vhi low low low strobe low preset_mid low q0 q1 q2 vbp vbpc vbn vbnc core

.tran 10p 480n 0 0.2n

.control
* the comparators' filter nodes, under the names of the extracted core
save v(vsum) v(vlo) v(vmid) v(vhi) v(strobe) v(q0) v(q1) v(q2)
save v(xdut.xcmp0_gatep) v(xdut.xcmp1_gatep) v(xdut.xcmp2_gatep)
run
set wr_vecnames
set wr_singlescale
wrdata ramp.dat v(vsum) v(vlo) v(vmid) v(vhi) v(strobe) v(q0) v(q1) v(q2)
+ v(xdut.xcmp0_gatep) v(xdut.xcmp1_gatep) v(xdut.xcmp2_gatep)
.endc
