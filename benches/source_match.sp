GROFT source currents of the core under mismatch: I_p, each I_n half and I_n over I_p
.param sel_p=1 sel_a=0 sel_b=0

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

* SELECTS
* one source on at a time, through the kit buffers
Vup up_src 0 {sel_p*vdd}
Vdn_a dn_a_src 0 {sel_a*vdd}
Vdn_b dn_b_src 0 {sel_b*vdd}
Rup up_src up_in 1k
Rdn_a dn_a_src dn_a_in 1k
Rdn_b dn_b_src dn_b_in 1k
XBUP up up_in vbench 0 sg13g2_buf_1
XBDNA dn_a dn_a_in vbench 0 sg13g2_buf_1
XBDNB dn_b dn_b_in vbench 0 sg13g2_buf_1

* CORE UNDER TEST
* vsum held at the middle tap level, strobe and presets off
Vlow low_src 0 0
Rlow low_src low 1k
XDUT vdd 0 vsum vlo vmid vhi up dn_a dn_b low low low low q0 q1 q2 vbp vbpc vbn vbnc core
Vsum vsum 0 0.55

.control
* each op makes a new plot, so the currents are kept as variables
op
let current = i(vsum)
set ip = "$&current"
alterparam sel_p = 0
alterparam sel_a = 1
reset
op
let current = -i(vsum)
set in_a = "$&current"
alterparam sel_a = 0
alterparam sel_b = 1
reset
op
let current = -i(vsum)
set in_b = "$&current"
let ip_ua = $ip*1e6
let in_a_ua = $in_a*1e6
let in_b_ua = $in_b*1e6
let in_a_over_ip = $in_a/$ip
let in_b_over_ip = $in_b/$ip
print ip_ua in_a_ua in_b_ua in_a_over_ip in_b_over_ip
.endc
.end
