GROFT whole loop with a 10 MHz input that stops, loses lock and resumes
* benches/lib/loop_bench.tcl adds gating, as transistors or as its twin
.param fin_hz=10e6 fin_delay=3.1n
.include $ROOT/benches/include/loop.sp

* INPUT STOP
* The sensor's output is clamped low through 10 ohm from stop_at to
* resume_at, both inside a low phase of the input, so no edge is cut.
Sstop fin 0 stop_on 0 stop_switch
Vstop stop_on 0 pwl(0 0 {stop_at} 0 {stop_at+1n} 1 {resume_at} 1 {resume_at+1n} 0)
.model stop_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

.control
save v(x1.dn_a) v(x1.dn_b)
.endc

.tran 0.25n 10.7u 0 5n
.include $ROOT/benches/include/loop_run.sp

* LOSS OF LOCK
* The loss must fall inside an I_n pulse (dn_a plus dn_b at a full level),
* I_n must be off within a clock of run falling, and vsum on its preset tap
* before the second release.
.control
meas tran t_loss when v(run)=0.6 fall=1
meas tran t_restart when v(run)=0.6 rise=2
let in_at_loss_v = 0
let dn_sum = v(x1.dn_a)+v(x1.dn_b)
meas tran in_at_loss_v find dn_sum at=$&t_loss
let late = t_loss+12n
meas tran in_after_loss_v max dn_sum from=$&late to=$&t_restart
let before = t_restart-12n
meas tran vsum_before find v(x1.vsum) at=$&before
meas tran vmid_before find v(x1.vmid) at=$&before
let vsum_preset_error_mv = (vsum_before-vmid_before)*1e3
let loss_us = t_loss*1e6
echo "loss_us = $&loss_us"
echo "in_at_loss_v = $&in_at_loss_v"
echo "in_after_loss_v = $&in_after_loss_v"
echo "vsum_preset_error_mv = $&vsum_preset_error_mv"
.endc

.include $ROOT/benches/include/loop_table.sp
.end
