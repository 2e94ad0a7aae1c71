GROFT whole loop with a 10.8 MHz input
* benches/lib/loop_bench.tcl adds gating, as transistors or as its twin
.param fin_hz=10.8e6 fin_delay=3.3n
.include $ROOT/benches/include/loop.sp

.tran 0.25n 6.5u 0 5n
.include $ROOT/benches/include/loop_run.sp
.include $ROOT/benches/include/loop_table.sp
.end
