GROFT whole loop with a 10 MHz input
* benches/lib/loop_bench.tcl adds gating, as transistors or as its twin
.param fin_hz=10e6 fin_delay=3.1n
.include $ROOT/benches/include/loop.sp

.tran 0.25n 6.7u 0 5n
.include $ROOT/benches/include/loop_run.sp
.include $ROOT/benches/include/loop_table.sp
.end
