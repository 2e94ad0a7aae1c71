* LOOP RUN
* The run, the taps at release and the range of vsum, which every whole-loop deck shares. The
* deck gives the input and the .tran line, and ends with loop_table.sp, after
* any figures of its own: linearize there makes a new current plot.
.control
save v(valid) v(code1) v(code0) v(run) v(fin) v(x1.up) v(x1.strobe) v(x1.vlo) v(x1.vmid) v(x1.vhi) v(x1.vsum) i(Vdd)
set xtrtol=7
run

* TAPS AT RELEASE
meas tran t_release when v(run)=0.6 rise=1
meas tran vlo_release find v(x1.vlo) when v(run)=0.6 rise=1
meas tran vmid_release find v(x1.vmid) when v(run)=0.6 rise=1
meas tran vhi_release find v(x1.vhi) when v(run)=0.6 rise=1
let vlo_release_mv = vlo_release*1e3
let vmid_release_mv = vmid_release*1e3
let vhi_release_mv = vhi_release*1e3
echo "vlo_release_mv = $&vlo_release_mv"
echo "vmid_release_mv = $&vmid_release_mv"
echo "vhi_release_mv = $&vhi_release_mv"

* VSUM RANGE AFTER RELEASE
* the sources are designed for 0.30 to 0.78 V
meas tran vsum_min_v min v(x1.vsum) from=$&t_release
meas tran vsum_max_v max v(x1.vsum) from=$&t_release
echo "vsum_min_v = $&vsum_min_v"
echo "vsum_max_v = $&vsum_max_v"
.endc
