.subckt gating_sequential vdd vss clk fin_i pd run carry_en dn_en sample_en half ff_in ff_carry rise_a hold_a rise_b hold_b sample gclk xin

* CLOCK RECEIVER
* pd holds the first stage, and the second NOR keeps clk_i low in power-down
Xclk_rx clk_n clk pd vdd vss sg13g2_nor2_1        ; _1, light load on the bench clock
Xclk_in clk_i clk_n pd vdd vss sg13g2_nor2_1      ; _1
XCW1 clk_i vss cparasitic c=3f

* RESETS
Xpd_inv pd_n pd vdd vss sg13g2_inv_1              ; _1, static in operation
Xrst rst_n pd run vdd vss sg13g2_nor2b_1          ; _1, rst_n = run and not pd, seven reset pins
XCW2 rst_n vss cparasitic c=3f

* CLOCK GATE
* run changes at a falling edge, while the gate latch is open
Xgate gclk_g clk_i run vdd vss sg13g2_lgcp_1      ; _1, latch-based gate, glitch-free
Xgbuf gclk gclk_g vdd vss sg13g2_buf_2            ; _2, seven clock pins and the strobe gate
XCW3 gclk_g vss cparasitic c=2f
XCW4 gclk vss cparasitic c=5f

* INPUT MONITOR
Xmon mon mon_n fin_i mon_n pd_n vdd vss sg13g2_dfrbp_1   ; _1, toggle flop, smallest with Q_N
Xxin xin mon vdd vss sg13g2_buf_1                 ; _1, drives the logic input only
XCW5 xin vss cparasitic c=3f

* PHASE DETECTOR
Xff_in ff_in ff_in_n fin_i ff_in_n rst_n vdd vss sg13g2_dfrbp_1     ; _1, toggle flop, smallest with Q_N
Xcarry_d carry_d ff_carry carry_en vdd vss sg13g2_xor2_1           ; _1, toggles FF_carry when carry_en
Xff_carry ff_carry gclk carry_d rst_n vdd vss sg13g2_dfrbpq_1      ; _1, smallest resettable flop

* I_N PULSE
* Each half has its own rising-edge flop, so the half not selected never sees
* a glitch when half and the pulse change at the same clock edge. The latch,
* open while the clock is low, stretches the 3-clock pulse by half a clock.
Xsel_a en_a half dn_en vdd vss sg13g2_nor2b_1     ; _1, en_a = dn_en and not half
Xsel_b en_b dn_en half vdd vss sg13g2_and2_1      ; _1, en_b = dn_en and half
Xrise_a rise_a gclk en_a rst_n vdd vss sg13g2_dfrbpq_1   ; _1, smallest resettable flop
Xrise_b rise_b gclk en_b rst_n vdd vss sg13g2_dfrbpq_1   ; _1, smallest resettable flop
Xhold_a hold_a rise_a gclk rst_n vdd vss sg13g2_dllrq_1  ; _1, smallest resettable latch
Xhold_b hold_b rise_b gclk rst_n vdd vss sg13g2_dllrq_1  ; _1, smallest resettable latch

* STROBE
Xsample sample gclk sample_en rst_n vdd vss sg13g2_dfrbpq_1   ; _1, smallest resettable flop

.ends
