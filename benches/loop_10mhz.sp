GROFT whole loop with a 10 MHz input, every cell as transistors
.param fin_hz=10e6 fin_delay=3.1n
.include $ROOT/benches/include/loop.sp
.include $ROOT/cells/gating.spice

.tran 0.25n 6.7u 0 5n
.include $ROOT/benches/include/loop_run.sp

* SUPPLY CURRENT
* from release to the end, with the loop running
.control
meas tran idd_avg avg i(Vdd) from=$&t_release to=6.7u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc

.include $ROOT/benches/include/loop_table.sp
.end
