.subckt core vdd vss vsum vlo vmid vhi up dn_a dn_b strobe preset_lo preset_mid preset_hi q0 q1 q2 vbp vbpc vbn vbnc

* SWITCHED SOURCES
XIP vdd vss up vsum vbp vbpc vbn vbnc isrc_p
XIN vdd vss dn_a dn_b vsum vbp vbpc vbn vbnc isrc_n

* SUMMING CAPACITOR
* The comparator filters add about 1 pF to vsum, so the main capacitor is cut to
* 0.57 pF (about 1.6 pF in all at tt). That puts k at 1.04 of nominal at
* slow_cold and 1.53 at fast_hot, inside 1.0 to 1.6.
XCS1 vsum vss cap_cmim w=9.7u l=9.7u ; 0.143 pF unit
XCS2 vsum vss cap_cmim w=9.7u l=9.7u
XCS3 vsum vss cap_cmim w=9.7u l=9.7u
XCS4 vsum vss cap_cmim w=9.7u l=9.7u

* COMPARATORS
* q is high when vsum is above the tap
XCMP0 vdd vss vsum vlo strobe q0 comparator
XCMP1 vdd vss vsum vmid strobe q1 comparator
XCMP2 vdd vss vsum vhi strobe q2 comparator

* PRESET SWITCHES
* Each switch is a transmission gate with a stacked NMOS side, because a single
* off NMOS would leak a few nA between vsum and the tap at 125 C.
XPI0 pre_lo_b preset_lo vdd vss sg13g2_inv_1
XPI1 pre_mid_b preset_mid vdd vss sg13g2_inv_1
XPI2 pre_hi_b preset_hi vdd vss sg13g2_inv_1
XSN0A vsum preset_lo sn0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 5 kOhm pair, 8 ns with 1.6 pF
XSN0B sn0 preset_lo vlo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; stack halves off leakage
XSP0 vsum pre_lo_b vlo vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the switch at ss 1.08 V
XSN1A vsum preset_mid sn1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as preset_lo
XSN1B sn1 preset_mid vmid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as preset_lo
XSP1 vsum pre_mid_b vmid vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as preset_lo
XSN2A vsum preset_hi sn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as preset_lo
XSN2B sn2 preset_hi vhi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as preset_lo
XSP2 vsum pre_hi_b vhi vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as preset_lo
.ends core
