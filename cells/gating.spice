.subckt gating vdd vss clk fin pd run carry_en dn_en sample_en half up dn_a dn_b strobe xin
Xsequential vdd vss clk fin_i pd run carry_en dn_en sample_en half ff_in ff_carry rise_a hold_a rise_b hold_b sample gclk xin gating_sequential
Xdrive vdd vss fin pd ff_in ff_carry rise_a hold_a rise_b hold_b sample gclk fin_i up dn_a dn_b strobe gating_drive
.ends gating
