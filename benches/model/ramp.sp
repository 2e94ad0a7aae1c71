* MODEL RAMP
* vsum held on vmid while the comparators strobe, so that the taps are
* loaded as in the loop, then left alone, then ramped by a known current.
* After the ramp each comparator's trip point is searched in turn. The
* deck needs the extracted core, whose filter nodes it saves.
.param tclk={1/84e6}
.param t_free=150n t_ramp=300n t_ramp_end=480n i_ramp=2u
.param trip_first=11 trip_strobes=8 i_trip=0.45u trip_ratio=0.62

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
Iramp 0 vsum pwl(0 0 {t_ramp} 0 {t_ramp+1n} {i_ramp} {t_ramp_end} {i_ramp} {t_ramp_end+1n} 0)

* TRIP SEARCH
* One segment of trip_strobes strobes for each comparator, vlo first. Before
* a segment vsum is held on a copy of its tap, which draws nothing from the
* ladder, and let go a clock before the segment's first strobe. A clock
* after each decision a packet of charge moves vsum against it, each packet
* trip_ratio of the one before, so vsum closes in on the trip point.
.param trip_seg={4*trip_strobes*tclk}
.param trip_0={(2.5+4*trip_first)*tclk}
.param trip_1={trip_0+trip_seg} trip_2={trip_0+2*trip_seg}
.param trip_decay={4*tclk/ln(1/trip_ratio)}
.param trip_stop={trip_0+3*trip_seg-2*tclk}
Vhold0 hold0 0 pwl(0 0 {t_ramp_end+2n} 0 {t_ramp_end+3n} 1 {trip_0-tclk-1n} 1 {trip_0-tclk} 0)
Vhold1 hold1 0 pwl(0 0 {trip_1-3*tclk} 0 {trip_1-3*tclk+1n} 1 {trip_1-tclk-1n} 1 {trip_1-tclk} 0)
Vhold2 hold2 0 pwl(0 0 {trip_2-3*tclk} 0 {trip_2-3*tclk+1n} 1 {trip_2-tclk-1n} 1 {trip_2-tclk} 0)
Vseg0 seg0 0 pwl(0 0 {trip_0-0.5*tclk} 0 {trip_0-0.5*tclk+1n} 1 {trip_1-3.5*tclk} 1 {trip_1-3.5*tclk+1n} 0)
Vseg1 seg1 0 pwl(0 0 {trip_1-0.5*tclk} 0 {trip_1-0.5*tclk+1n} 1 {trip_2-3.5*tclk} 1 {trip_2-3.5*tclk+1n} 0)
Vseg2 seg2 0 pwl(0 0 {trip_2-0.5*tclk} 0 {trip_2-0.5*tclk+1n} 1 {trip_stop} 1)
Vwin win 0 pulse(0 1 {trip_0+tclk} 0.5n 0.5n {tclk-0.5n} {4*tclk})
Bhold 0 vsum I={1m*(v(hold0)*(v(vlo)-v(vsum)) + v(hold1)*(v(vmid)-v(vsum)) + v(hold2)*(v(vhi)-v(vsum)))}
Btrip 0 vsum I={i_trip*v(win)*(
+ v(seg0)*(1-2*u(v(q0)-0.5*vdd))*exp(-(time-trip_0)/trip_decay)
+ + v(seg1)*(1-2*u(v(q1)-0.5*vdd))*exp(-(time-trip_1)/trip_decay)
+ + v(seg2)*(1-2*u(v(q2)-0.5*vdd))*exp(-(time-trip_2)/trip_decay))}

* CORE
* sources held off
Vlow low_src 0 0
Rlow low_src low 1k
XDUT vdd 0 vsum vlo vmid vhi low low low strobe low preset_mid low q0 q1 q2 vbp vbpc vbn vbnc core

.tran 10p {trip_stop} 0 0.2n

.control
* the comparators' filter nodes, under the names of the extracted core
save v(vsum) v(vlo) v(vmid) v(vhi) v(strobe) v(q0) v(q1) v(q2)
save v(xdut.xcmp0_gatep) v(xdut.xcmp1_gatep) v(xdut.xcmp2_gatep) v(seg0) v(seg1) v(seg2)
run
set wr_vecnames
set wr_singlescale
wrdata ramp.dat v(vsum) v(vlo) v(vmid) v(vhi) v(strobe) v(q0) v(q1) v(q2)
+ v(xdut.xcmp0_gatep) v(xdut.xcmp1_gatep) v(xdut.xcmp2_gatep) v(seg0) v(seg1) v(seg2)
.endc
