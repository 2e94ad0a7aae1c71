* GATING EDGES
* gating driven by the levels in levels.sp, which the bench script writes
* with the input frequency and pd, and loaded as in the macro

* SUPPLIES, CLOCK AND INPUT
Vdd vdd 0 {vdd}
.include $ROOT/benches/include/bench_supply.sp

* POWER-DOWN
Rpd pd_src pd 1k

* LOGIC DRIVERS
* 100 ps edges through 500 ohm, as from the logic's bridges in the loop benches
Rcarry carry_src carry_en 500
Rdn dn_src dn_en 500
Rsample sample_src sample_en 500
Rhalf half_src half 500
Rrun run_src run 500

* GATING
Xdut vdd 0 clk fin pd run carry_en dn_en sample_en half up dn_a dn_b strobe xin gating

* LOADS
* switch inputs of isrc_p and the isrc_n halves, three comparator clocks, the xin bridge
XCup up 0 cap_cmim w=1.83u l=1.83u
XCdn_a dn_a 0 cap_cmim w=1.83u l=1.83u
XCdn_b dn_b 0 cap_cmim w=1.83u l=1.83u
XCstrobe strobe 0 cap_cmim w=5.48u l=5.48u
XLX lxin xin vbench 0 sg13g2_buf_1
