.subckt isrc_n vdd vss on_a on_b vsum vbp vbpc vbn vbnc

* HALF A DRIVERS
XINV1A dump_a on_a vdd vss sg13g2_inv_1
XINV2A steer_a dump_a vdd vss sg13g2_inv_1

* HALF A MAIN SOURCE
XM1A source_a vbn vss vss sg13_lv_nmos w=8u l=8u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u ; 8 of the 35 reference fingers for 2.286 uA, L=8u for output resistance at 0.15 V
XM2A vsum gate_a source_a vss sg13_lv_nmos w=4u l=1u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u ; weak inversion for vsum down to 0.30 V, small gate so that it recharges in 2 ns

* HALF A AUXILIARY SOURCE
* Steered onto the source node it outruns XM1A, the node rises until XM2A
* is cut off and the clamp takes the surplus. The drain stays on vsum.
XM3A aux_mid_a vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u ; 12 of 35 fingers, 3.43 uA, its 1.14 uA surplus lifts the source node in a few ns
XM4A aux_a vbpc aux_mid_a vdd sg13_lv_pmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u ; cascode keeps the swing of aux off vbp
XM5A source_a steer_a aux_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum L for little charge on the source node
XM6A vss dump_a aux_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of the steering switch, so aux stays near one level
XM7A vss vss source_a vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clamp at 0.52 to 0.62 V, body at vdd keeps it shut at the on level

* HALF A CASCODE GATE
* The cascode gate is made in each half and drops while the half is off.
* A gate on a shared line would leave the off cascode conducting backwards,
* from its raised source into vsum, once vsum is down at 0.30 V, since vsum
* is then only about 0.12 V above the on level of the source node.
XM8A gate_mid_a vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=20 ad=3.8p as=4.1p pd=27.6u ps=30.2u ; 20 fingers, 5.71 uA recharges the gate in 1 to 2 ns
XM9A gate_a vbpc gate_mid_a vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; cascode, small drain on the gate node
XM10A gate_a gate_a vss vss sg13_lv_nmos w=0.5u l=0.7u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; dense enough that the source node sits 0.18 V above vss at 27 C
XM11A gate_a dump_a drop_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum size switch
XM12A drop_a drop_a vss vss sg13_lv_nmos w=40u l=0.5u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u ; wide, so the off level is 0.16 to 0.30 V under the on level and low impedance

* HALF A KICK COMPENSATION
XM13A steer_a vbn steer_a vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u ; overlap of 1.3 um moves vbn as far as the 0.4 V source swing does through the main source, in the other sense

* HALF A WIRE LOADS
XCW1A source_a vss cparasitic c=5f
XCW2A aux_a vss cparasitic c=3f
XCW3A steer_a vss cparasitic c=2f
XCW4A dump_a vss cparasitic c=2f
XCW5A gate_a vss cparasitic c=3f

* HALF B DRIVERS
XINV1B dump_b on_b vdd vss sg13g2_inv_1
XINV2B steer_b dump_b vdd vss sg13g2_inv_1

* HALF B MAIN SOURCE
XM1B source_b vbn vss vss sg13_lv_nmos w=8u l=8u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u ; 8 of the 35 reference fingers for 2.286 uA, L=8u for output resistance at 0.15 V
XM2B vsum gate_b source_b vss sg13_lv_nmos w=4u l=1u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u ; weak inversion for vsum down to 0.30 V, small gate so that it recharges in 2 ns

* HALF B AUXILIARY SOURCE
XM3B aux_mid_b vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u ; 12 of 35 fingers, 3.43 uA, its 1.14 uA surplus lifts the source node in a few ns
XM4B aux_b vbpc aux_mid_b vdd sg13_lv_pmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u ; cascode keeps the swing of aux off vbp
XM5B source_b steer_b aux_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum L for little charge on the source node
XM6B vss dump_b aux_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of the steering switch, so aux stays near one level
XM7B vss vss source_b vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clamp at 0.52 to 0.62 V, body at vdd keeps it shut at the on level

* HALF B CASCODE GATE
XM8B gate_mid_b vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=20 ad=3.8p as=4.1p pd=27.6u ps=30.2u ; 20 fingers, 5.71 uA recharges the gate in 1 to 2 ns
XM9B gate_b vbpc gate_mid_b vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; cascode, small drain on the gate node
XM10B gate_b gate_b vss vss sg13_lv_nmos w=0.5u l=0.7u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; dense enough that the source node sits 0.18 V above vss at 27 C
XM11B gate_b dump_b drop_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum size switch
XM12B drop_b drop_b vss vss sg13_lv_nmos w=40u l=0.5u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u ; wide, so the off level is 0.16 to 0.30 V under the on level and low impedance

* HALF B KICK COMPENSATION
XM13B steer_b vbn steer_b vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u ; overlap of 1.3 um moves vbn as far as the 0.4 V source swing does through the main source, in the other sense

* HALF B WIRE LOADS
XCW1B source_b vss cparasitic c=5f
XCW2B aux_b vss cparasitic c=3f
XCW3B steer_b vss cparasitic c=2f
XCW4B dump_b vss cparasitic c=2f
XCW5B gate_b vss cparasitic c=3f
.ends isrc_n
