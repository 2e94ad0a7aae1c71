GROFT whole loop with an 11 MHz input
* benches/lib/loop_bench.tcl adds gating, as transistors or as its twin
.param fin_hz=11e6 fin_delay=2.9n
.include $ROOT/benches/include/loop.sp

.tran 0.25n 6.4u 0 5n
.include $ROOT/benches/include/loop_run.sp
.include $ROOT/benches/include/loop_table.sp
.end
