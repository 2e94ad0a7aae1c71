* MODEL PRESET
* vsum sits on vmid from the operating point, moves onto another tap at
* t_move as when the period count ends, and is let go t_hold later as at
* release. Sources and strobe are off, as in the wait.
.param t_move=20n t_hold=1.25u t_after=0.3u to_lo=1 to_hi=0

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

* PRESETS
Vmid mid_src 0 pwl(0 {vdd} {t_move} {vdd} {t_move+100p} 0)
Vlo lo_src 0 pwl(0 0 {t_move} 0 {t_move+100p} {to_lo*vdd} {t_move+t_hold} {to_lo*vdd} {t_move+t_hold+100p} 0)
Vhi hi_src 0 pwl(0 0 {t_move} 0 {t_move+100p} {to_hi*vdd} {t_move+t_hold} {to_hi*vdd} {t_move+t_hold+100p} 0)
Rmid mid_src mid_in 1k
Rlo lo_src lo_in 1k
Rhi hi_src hi_in 1k
XBMD preset_mid mid_in vbench 0 sg13g2_buf_1
XBLO preset_lo lo_in vbench 0 sg13g2_buf_1
XBHI preset_hi hi_in vbench 0 sg13g2_buf_1

* CORE
* sources and strobe held off
Vlow low_src 0 0
Rlow low_src low 1k
XDUT vdd 0 vsum vlo vmid vhi low low low low preset_lo preset_mid preset_hi q0 q1 q2 vbp vbpc vbn vbnc core

.tran 1n {t_move+t_hold+t_after} 0 2n

.control
save v(vsum) v(vlo) v(vhi) v(preset_lo) v(preset_hi)
run
set wr_vecnames
set wr_singlescale
wrdata preset.dat v(vsum) v(vlo) v(vhi) v(preset_lo) v(preset_hi)
.endc
