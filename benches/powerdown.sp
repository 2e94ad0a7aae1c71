GROFT power-down current with clock and input running
.param fin_hz=10e6 fin_delay=3n
.include $ROOT/cells/groft.spice
.include $ROOT/cells/gating.spice
.include $ROOT/benches/include/bench_supply.sp

* MACRO
Vdd vdd 0 {vdd}
X1 vdd 0 fin clk iref pd q0 q1 q2 xin carry_en dn_en sample_en half preset_lo preset_mid preset_hi run groft

* LOGIC LEVELS
* The loop logic sits in reset while pd is high: run low and the preset on vmid.
Vpd pd_src 0 {vdd}
Rpd pd_src pd 1k
Vlo lo_src 0 0
Rcarry lo_src carry_en 1k
Rdn lo_src dn_en 1k
Rsample lo_src sample_en 1k
Rhalf lo_src half 1k
Rplo lo_src preset_lo 1k
Rphi lo_src preset_hi 1k
Rrun lo_src run 1k
Rpmid pd_src preset_mid 1k

* LOADS
* the logic's input bridges, as in the loop benches
XLQ0 lq0 q0 vbench 0 sg13g2_buf_1
XLQ1 lq1 q1 vbench 0 sg13g2_buf_1
XLQ2 lq2 q2 vbench 0 sg13g2_buf_1
XLX lxin xin vbench 0 sg13g2_buf_1

.tran 0.1n 400n
.control
run
meas tran idd_avg avg i(Vdd) from=200n to=400n
let ipd_ua = -idd_avg*1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
