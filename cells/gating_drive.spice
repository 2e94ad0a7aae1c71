.subckt gating_drive vdd vss fin pd ff_in ff_carry rise_a hold_a rise_b hold_b sample gclk fin_i up dn_a dn_b strobe

* INPUT RECEIVER
* pd holds the first stage, so nothing behind it toggles in power-down
Xfin_rx fin_n fin pd vdd vss sg13g2_nor2_1        ; _1, first stage behind the 1 kOhm source
Xfin_in fin_i fin_n vdd vss sg13g2_inv_1          ; _1, drives two flip-flop clocks
XCW1 fin_i vss cparasitic c=3f

* SWITCH DRIVERS
Xup up ff_in ff_carry vdd vss sg13g2_xor2_1       ; _1, 5 fF switch input of isrc_p
Xdn_a dn_a rise_a hold_a vdd vss sg13g2_or2_1     ; _1, 5 fF switch input of isrc_n
Xdn_b dn_b rise_b hold_b vdd vss sg13g2_or2_1     ; _1, 5 fF switch input of isrc_n
XCW2 up vss cparasitic c=3f
XCW3 dn_a vss cparasitic c=3f
XCW4 dn_b vss cparasitic c=3f

* STROBE
* strobe = sample and not gclk, high from Carry + 0.5 to Carry + 1
Xstb_n strobe_i gclk sample vdd vss sg13g2_nor2b_1   ; _1, strobe_i = sample and not gclk
Xstb strobe strobe_i vdd vss sg13g2_buf_4            ; _4, 45 fF of comparator gates
XCW5 strobe vss cparasitic c=5f

.ends
