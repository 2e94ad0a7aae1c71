GROFT whole loop with a 9 MHz input, input phase at release set by the corner
* benches/lib/loop_bench.tcl adds gating, as transistors or as its twin
.param fin_hz=9e6
.include $ROOT/benches/include/loop.sp

.tran 0.25n 7.3u 0 5n
.include $ROOT/benches/include/loop_run.sp
.include $ROOT/benches/include/loop_table.sp
.end
