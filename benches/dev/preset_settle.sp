GROFT preset tap recovery: vsum moved from vmid to vlo, sources and strobe off
.param t_move=0.1u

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

* BIAS, LADDER AND CORE
XBIAS vdd 0 iref pd vbp vbpc vbn vbnc ilad bias
XL ilad vmid vlo 0 ladder
Vlow low_src 0 0
Rlow low_src low 1k
XDUT vdd 0 vsum vlo vmid ilad low low low low pre_lo pre_mid low q0 q1 q2 vbp vbpc vbn vbnc core

* PRESET MOVE
* vsum sits on vmid at the operating point and moves to vlo at t_move,
* as when the period count ends at 9 MHz
Vpre_mid pre_mid_src 0 pwl(0 {vdd} {t_move} {vdd} {t_move+0.1n} 0)
Vpre_lo pre_lo_src 0 pwl(0 0 {t_move} 0 {t_move+0.1n} {vdd})
Rpre_mid pre_mid_src pre_mid_in 1k
Rpre_lo pre_lo_src pre_lo_in 1k
XBMID pre_mid pre_mid_in vbench 0 sg13g2_buf_1
XBLO pre_lo pre_lo_in vbench 0 sg13g2_buf_1

.tran 1n 4.1u 0 2n

.control
save v(vlo) v(vmid) v(ilad) v(vsum)
run
meas tran vlo_start find v(vlo) at=90n
meas tran vlo_end find v(vlo) at=4.1u
let dt = 0
foreach after 0.5 1.0 1.3 1.5 2.0 3.0
  let when = 0.1u + $after*1u
  meas tran vlo_at find v(vlo) at=$&when
  let shift_uv = 1e6*(vlo_at-vlo_end)
  echo "vlo $after us after the move: $&shift_uv uV above its value at 4 us"
end
let vlo_final_v = vlo_end
let vlo_step_mv = 1e3*(vlo_start-vlo_end)
echo "vlo_final_v = $&vlo_final_v"
echo "vlo_step_mv = $&vlo_step_mv"
.endc
.end
