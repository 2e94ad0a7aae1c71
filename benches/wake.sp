GROFT wake-up of the bias and both switched sources of the core from power-down
.param release=0.2u
.param tstop=6.2u

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCE
* one mirror output for each copy of the core below
Iref nref 0 20u
XMR1 nref nref vbench vbench sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMR2 iref_p nref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR3 iref_n nref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* POWER-DOWN
* high at the operating point, released with a 1 ns edge through the kit buffer
Vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
Rpd pd_src pd_in 1k
XBPD pd pd_in vbench 0 sg13g2_buf_1

* ONE CORE WITH ITS BIAS AND LADDER STAND-IN
.subckt core_with_bias vdd vbench iref pd up dn_a vsum
XBIAS vdd 0 iref pd vbp vbpc vbn vbnc vhi bias
XRL1 vhi vmid 0 rppd w=1u l=38.4u b=0
XRL2 vmid vlo 0 rppd w=1u l=38.4u b=0
XRL3 vlo 0 0 rppd w=1u l=172.8u b=0
XCL1 vhi 0 cap_cmim w=11.2u l=11.2u
XCL2 vmid 0 cap_cmim w=11.2u l=11.2u
XCL3 vlo 0 cap_cmim w=11.2u l=11.2u
Vlow low_src 0 0
Rlow low_src low 1k
XCORE vdd 0 vsum vlo vmid vhi up dn_a low low low low low q0 q1 q2 vbp vbpc vbn vbnc core
.ends core_with_bias

* SELECTS
* I_p on in one copy and half A of I_n in the other, held throughout
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Ron high_src on_in 1k
Roff low_src off_in 1k
XBON on on_in vbench 0 sg13g2_buf_1
XBOFF off off_in vbench 0 sg13g2_buf_1

* SOURCES
* One copy of the core for each source, each on its own 0.55 V holder, so
* that the two currents are measured apart and every bias line carries the
* load of one core.
XP vdd vbench iref_p pd on off vsum_p core_with_bias
XN vdd vbench iref_n pd off on vsum_n core_with_bias
Vsum_p vsum_p 0 0.55
Vsum_n vsum_n 0 0.55

.tran 1n {tstop} 0 2n

.control
save i(vsum_p) i(vsum_n) v(pd)
set wr_vecnames
set wr_singlescale
run
let ip = i(vsum_p)
let in = -i(vsum_n)
wrdata wake.dat v(pd) ip in
.endc
.end
