.subckt groft vdd vss fin clk iref pd q0 q1 q2 xin carry_en dn_en sample_en half preset_lo preset_mid preset_hi run
Xbias vdd vss iref pd vbp vbpc vbn vbnc vhi bias
Xladder vhi vmid vlo vss ladder
Xgating vdd vss clk fin pd run carry_en dn_en sample_en half up dn_a dn_b strobe xin gating
Xcore vdd vss vsum vlo vmid vhi up dn_a dn_b strobe preset_lo preset_mid preset_hi q0 q1 q2 vbp vbpc vbn vbnc core

* WIRE LOADS
XCW1 vbp vss cparasitic c=10f
XCW2 vbpc vss cparasitic c=10f
XCW3 vbn vss cparasitic c=10f
XCW4 vbnc vss cparasitic c=10f
XCW5 up vss cparasitic c=5f
XCW6 dn_a vss cparasitic c=5f
XCW7 dn_b vss cparasitic c=5f
.ends groft
