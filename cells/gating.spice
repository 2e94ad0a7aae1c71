.subckt gating vdd vss clk fin pd run carry_en dn_en sample_en half up dn_a dn_b strobe xin

* RECEIVERS
* pd holds the first stage of each receiver, so nothing behind it toggles in power-down
Xclk_rx clk_n clk pd vdd vss sg13g2_nor2_1        ; _1, first stage, light load on the bench clock
Xclk_in clk_i clk_n pd vdd vss sg13g2_nor2_1      ; _1, second NOR keeps clk_i low in power-down
Xfin_rx fin_n fin pd vdd vss sg13g2_nor2_1        ; _1, first stage behind the 1 kOhm source
Xfin_in fin_i fin_n vdd vss sg13g2_inv_1          ; _1, drives two flip-flop clocks
XCW1 clk_i vss cparasitic c=3f
XCW2 fin_i vss cparasitic c=3f

* RESETS
Xpd_inv pd_n pd vdd vss sg13g2_inv_1              ; _1, static in operation
Xrst rst_n pd run vdd vss sg13g2_nor2b_1          ; _1, rst_n = run and not pd, seven reset pins
XCW3 rst_n vss cparasitic c=3f

* CLOCK GATE
* run changes at a falling edge, while the gate latch is open
Xgate gclk_g clk_i run vdd vss sg13g2_lgcp_1      ; _1, latch-based gate, glitch-free
Xgbuf gclk gclk_g vdd vss sg13g2_buf_2            ; _2, seven clock pins and the strobe gate
XCW4 gclk_g vss cparasitic c=2f
XCW5 gclk vss cparasitic c=5f

* INPUT MONITOR
Xmon mon mon_n fin_i mon_n pd_n vdd vss sg13g2_dfrbp_1   ; _1, toggle flop, smallest with Q_N
Xxin xin mon vdd vss sg13g2_buf_1                 ; _1, drives the logic input only
XCW6 xin vss cparasitic c=3f

* PHASE DETECTOR
Xff_in ff_in ff_in_n fin_i ff_in_n rst_n vdd vss sg13g2_dfrbp_1     ; _1, toggle flop, smallest with Q_N
Xcarry_d carry_d ff_carry carry_en vdd vss sg13g2_xor2_1           ; _1, toggles FF_carry when carry_en
Xff_carry ff_carry gclk carry_d rst_n vdd vss sg13g2_dfrbpq_1      ; _1, smallest resettable flop
Xup up ff_in ff_carry vdd vss sg13g2_xor2_1                        ; _1, 5 fF switch input of isrc_p
XCW7 up vss cparasitic c=3f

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
Xdn_a dn_a rise_a hold_a vdd vss sg13g2_or2_1     ; _1, 5 fF switch input of isrc_n
Xdn_b dn_b rise_b hold_b vdd vss sg13g2_or2_1     ; _1, 5 fF switch input of isrc_n
XCW8 dn_a vss cparasitic c=3f
XCW9 dn_b vss cparasitic c=3f

* STROBE
* strobe = sample and not gclk, high from Carry + 0.5 to Carry + 1
Xsample sample gclk sample_en rst_n vdd vss sg13g2_dfrbpq_1   ; _1, smallest resettable flop
Xstb_n strobe_i gclk sample vdd vss sg13g2_nor2b_1            ; _1, strobe_i = sample and not gclk
Xstb strobe strobe_i vdd vss sg13g2_buf_4                     ; _4, 45 fF of comparator gates
XCW10 strobe vss cparasitic c=5f

.ends
