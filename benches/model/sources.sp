* MODEL SOURCES
* The packets of each source with vsum held at one level: I_p for 2 and for
* 6 clocks, then one packet of each I_n half, each followed by its tail.
.param vsum_level=0.30
.param tclk={1/84e6}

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

* SELECTS
* 100 ps edges through 1 kOhm into the kit buffers, as the gating drivers
Vup up_src 0 pwl(0 0 {3*tclk} 0 {3*tclk+100p} {vdd} {5*tclk} {vdd} {5*tclk+100p} 0
+ {10*tclk} 0 {10*tclk+100p} {vdd} {16*tclk} {vdd} {16*tclk+100p} 0)
Vdn_a dn_a_src 0 pwl(0 0 {22*tclk} 0 {22*tclk+100p} {vdd} {25.5*tclk} {vdd} {25.5*tclk+100p} 0)
Vdn_b dn_b_src 0 pwl(0 0 {31*tclk} 0 {31*tclk+100p} {vdd} {34.5*tclk} {vdd} {34.5*tclk+100p} 0)
Rup up_src up_in 1k
Rdn_a dn_a_src dn_a_in 1k
Rdn_b dn_b_src dn_b_in 1k
XBUP up up_in vbench 0 sg13g2_buf_1
XBDA dn_a dn_a_in vbench 0 sg13g2_buf_1
XBDB dn_b dn_b_in vbench 0 sg13g2_buf_1

* CORE
* strobe and presets held off
Vlow low_src 0 0
Rlow low_src low 1k
XDUT vdd 0 vsum vlo vmid vhi up dn_a dn_b low low low low q0 q1 q2 vbp vbpc vbn vbnc core
Vsum vsum 0 {vsum_level}

.tran 10p {40*tclk} 0 0.2n

.control
save i(vsum) v(up) v(dn_a) v(dn_b)
set wr_vecnames
set wr_singlescale

alterparam vsum_level = 0.30
reset
run
let isum = i(vsum)
wrdata sources_030.dat isum v(up) v(dn_a) v(dn_b)

alterparam vsum_level = 0.78
reset
run
let isum = i(vsum)
wrdata sources_078.dat isum v(up) v(dn_a) v(dn_b)
.endc
