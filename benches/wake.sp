GROFT wake-up of the bias and both switched sources from power-down
.param release=0.2u
.param tstop=6.2u

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCE
Iref nref 0 10u
XMR1 nref nref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR2 iref nref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* POWER-DOWN
* high at the operating point, released with a 1 ns edge through the kit buffer
Vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
Rpd pd_src pd_in 1k
XBPD pd pd_in vbench 0 sg13g2_buf_1

* BIAS AND LADDER STAND-IN
XBIAS vdd 0 iref pd vbp vbpc vbn vbnc vhi bias
XRL1 vhi vmid 0 rppd w=1u l=38.4u b=0
XRL2 vmid vlo 0 rppd w=1u l=38.4u b=0
XRL3 vlo 0 0 rppd w=1u l=172.8u b=0
XCL1 vhi 0 cap_cmim w=21.1u l=21.1u
XCL2 vmid 0 cap_cmim w=21.1u l=21.1u
XCL3 vlo 0 cap_cmim w=21.1u l=21.1u

* SELECTS
* isrc_p and half A of isrc_n held on throughout, half B off
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Ron high_src on_in 1k
Ron_a high_src on_a_in 1k
Ron_b low_src on_b_in 1k
XBON on on_in vbench 0 sg13g2_buf_1
XBONA on_a on_a_in vbench 0 sg13g2_buf_1
XBONB on_b on_b_in vbench 0 sg13g2_buf_1

* SOURCES
* Each source has its own 0.55 V holder on its output, so that the two
* currents are measured apart.
XP vdd 0 on vsum_p vbp vbpc vbn vbnc isrc_p
XN vdd 0 on_a on_b vsum_n vbp vbpc vbn vbnc isrc_n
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
