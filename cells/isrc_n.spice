* One half of I_n. The two halves are this subcircuit twice, and the layout
* draws them as mirror images about the vsum trunk.
.subckt isrc_n_half vdd vss on vsum vbp vbpc vbn vbnc

* DRIVERS
XINV1 dump on vdd vss sg13g2_inv_1
XINV2 steer dump vdd vss sg13g2_inv_1

* MAIN SOURCE
XM1 source vbn vss vss sg13_lv_nmos w=8u l=8u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u ; 8 of the 35 reference fingers for 2.286 uA, L=8u for output resistance at 0.15 V
XM2 vsum gate source vss sg13_lv_nmos w=4u l=1u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u ; weak inversion for vsum down to 0.30 V, small gate so that it recharges in 2 ns

* AUXILIARY SOURCE
* Steered onto the source node it outruns XM1, the node rises until XM2
* is cut off and the clamp takes the surplus. The drain stays on vsum.
XM3 aux_mid vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u ; 12 of 35 fingers, 3.43 uA, its 1.14 uA surplus lifts the source node in a few ns
XM4 aux vbpc aux_mid vdd sg13_lv_pmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u ; cascode keeps the swing of aux off vbp
XM5 source steer aux vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum L for little charge on the source node
XM6 vss dump aux vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of the steering switch, so aux stays near one level
XM7 vss vss source vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clamp at 0.52 to 0.62 V, body at vdd keeps it shut at the on level

* CASCODE GATE
* The cascode gate is made in each half and drops while the half is off.
* A gate on a shared line would leave the off cascode conducting backwards,
* from its raised source into vsum, once vsum is down at 0.30 V, since vsum
* is then only about 0.12 V above the on level of the source node.
XM8 gate_mid vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=20 ad=3.8p as=4.1p pd=27.6u ps=30.2u ; 20 fingers, 5.71 uA recharges the gate in 1 to 2 ns
XM9 gate vbpc gate_mid vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; cascode, small drain on the gate node
XM10 gate gate vss vss sg13_lv_nmos w=0.5u l=0.7u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; dense enough that the source node sits 0.18 V above vss at 27 C
XM11 gate dump drop vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum size switch
XM12 drop drop vss vss sg13_lv_nmos w=40u l=0.5u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u ; wide, so the off level is 0.16 to 0.30 V under the on level and low impedance

* KICK COMPENSATION
XM13 steer vbn steer vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u ; overlap of 1.3 um moves vbn as far as the 0.4 V source swing does through the main source, in the other sense
.ends isrc_n_half

* Two identical halves serve alternate Carry events, so each has a whole
* Carry period to recover.
.subckt isrc_n vdd vss on_a on_b vsum vbp vbpc vbn vbnc
XA vdd vss on_a vsum vbp vbpc vbn vbnc isrc_n_half
XB vdd vss on_b vsum vbp vbpc vbn vbnc isrc_n_half
.ends isrc_n
