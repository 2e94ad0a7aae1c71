* GATING WITH ITS SEQUENTIAL LOGIC AS THE TWIN
* The receiver on fin and the gates that drive the core stay kit cells. The
* flip-flops, latches and clock gate run in d_cosim. Each twin output passes a
* d_buffer and a dac_bridge whose delays and edges the bench script takes from
* a transistor run of gating at the same corner and writes as the twin_*
* models (twin_models.sp in the run folder).
.subckt gating vdd vss clk fin pd run carry_en dn_en sample_en half up dn_a dn_b strobe xin
Xdrive vdd vss fin pd ff_in ff_carry rise_a hold_a rise_b hold_b sample gclk fin_i up dn_a dn_b strobe gating_drive

* TWIN
Ain [clk fin_i pd run carry_en dn_en sample_en half]
+ [clk_t fin_t pd_t run_early carry_en_t dn_en_t sample_en_t half_t] twin_in
Arun run_early run_t twin_run
Atwin [clk_t fin_t pd_t run_t carry_en_t dn_en_t sample_en_t half_t]
+ [ff_in_t ff_carry_t rise_a_t hold_a_t rise_b_t hold_b_t sample_t gclk_t xin_t] twin_cosim
Aff_in ff_in_t ff_in_d twin_ff_in
Aff_carry ff_carry_t ff_carry_d twin_ff_carry
Arise_a rise_a_t rise_a_d twin_rise_a
Ahold_a hold_a_t hold_a_d twin_hold_a
Arise_b rise_b_t rise_b_d twin_rise_b
Ahold_b hold_b_t hold_b_d twin_hold_b
Asample sample_t sample_d twin_sample
Agclk gclk_t gclk_d twin_gclk
Axin xin_t xin_d twin_xin
Aff_in_out [ff_in_d] [ff_in] twin_ff_in_out
Aff_carry_out [ff_carry_d] [ff_carry] twin_ff_carry_out
Arise_a_out [rise_a_d] [rise_a] twin_rise_a_out
Ahold_a_out [hold_a_d] [hold_a] twin_hold_a_out
Arise_b_out [rise_b_d] [rise_b] twin_rise_b_out
Ahold_b_out [hold_b_d] [hold_b] twin_hold_b_out
Asample_out [sample_d] [sample] twin_sample_out
Agclk_out [gclk_d] [gclk] twin_gclk_out
Axin_out [xin_d] [xin] twin_xin_out

* LOADS
* one kit inverter for each input pin of the replaced cells
XLclk clk_l clk vdd vss sg13g2_inv_1              ; clock receiver
XLpd1 pd_l1 pd vdd vss sg13g2_inv_1               ; clock receiver, both stages
XLpd2 pd_l2 pd vdd vss sg13g2_inv_1
XLpd3 pd_l3 pd vdd vss sg13g2_inv_1               ; pd inverter
XLpd4 pd_l4 pd vdd vss sg13g2_inv_1               ; reset gate
XLrun1 run_l1 run vdd vss sg13g2_inv_1            ; reset gate
XLrun2 run_l2 run vdd vss sg13g2_inv_1            ; clock gate
XLcarry carry_l carry_en vdd vss sg13g2_inv_1     ; FF_carry toggle gate
XLdn1 dn_l1 dn_en vdd vss sg13g2_inv_1            ; half select, both halves
XLdn2 dn_l2 dn_en vdd vss sg13g2_inv_1
XLsample sample_l sample_en vdd vss sg13g2_inv_1  ; sample flop
XLhalf1 half_l1 half vdd vss sg13g2_inv_1         ; half select, both halves
XLhalf2 half_l2 half vdd vss sg13g2_inv_1
XLfin1 fin_l1 fin_i vdd vss sg13g2_inv_1          ; FF_in clock
XLfin2 fin_l2 fin_i vdd vss sg13g2_inv_1          ; monitor clock
.ends gating
