# Off cascode conducting backwards at low vsum

The first isrc_n took both cascode gates from the shared vbnc line, as in the delta-sigma PLL paper (Fig. 10). With vsum held at 0.30 V the off half sourced current into vsum: 2.5 % of I_n at tt and 10 % at fast_hot. The auxiliary source holds the off source node near 0.5 V, above vsum, so vsum becomes the source terminal of the cascode. Its gate-to-vsum voltage is then only about 0.1 V short of the on condition, and in weak inversion that leaves 1 to 10 % of the current.

No source node level fixes this, because vsum at 0.30 V is only 0.12 V above the on level of the source node. We now generate the cascode gate inside each half (a diode fed by 5.7 uA) and drop it by 0.16 to 0.30 V while the half is off, through a switch onto a wide diode. The off residue at 0.30 V fell to 0.01 to 0.05 %. isrc_p got the same gate for the mirrored case (vsum at 0.78 V with vdd at 1.08 V).
