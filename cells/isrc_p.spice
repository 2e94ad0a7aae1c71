.subckt isrc_p vdd vss on vsum vbp vbpc vbn vbnc

* DRIVERS
XINV1 steer on vdd vss sg13g2_inv_1
XINV2 dump steer vdd vss sg13g2_inv_1

* MAIN SOURCE
XM1 source vbp vdd vdd sg13_lv_pmos w=7u l=2u ng=7 ad=1.48p as=1.48p pd=10.96u ps=10.96u ; 7 of the 35 reference fingers for 2.000 uA
XM2 vsum gate source vdd sg13_lv_pmos w=7u l=0.5u ng=7 ad=1.48p as=1.48p pd=10.96u ps=10.96u ; saturated with vsum up to 0.78 V at 1.08 V, L=0.5u keeps the gate small

* AUXILIARY SOURCE
* Steered onto the source node it outruns XM1, the node falls until XM2 is
* cut off and the clamp gives the surplus. The drain stays on vsum.
XM3 aux_mid vbn vss vss sg13_lv_nmos w=12u l=8u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u ; 12 of 35 fingers, 3.43 uA, its 1.43 uA surplus pulls the source node down in a few ns
XM4 aux vbnc aux_mid vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; cascode keeps the swing of aux off vbn
XM5 source steer aux vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum L for little charge on the source node
XM6 vdd dump aux vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of the steering switch, so aux stays near one level
XM7 vdd vdd source vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clamp 0.35 to 0.51 V under vdd, body at vss keeps it shut at the on level

* CASCODE GATE
* Made here and lifted while the source is off, as in isrc_n, so that the
* off cascode can't conduct from vsum at 0.78 V into its lowered source.
XM8 gate_mid vbn vss vss sg13_lv_nmos w=20u l=8u ng=20 ad=3.8p as=4.1p pd=27.6u ps=30.2u ; 20 fingers, 5.71 uA moves the gate in 1 to 2 ns
XM9 gate vbnc gate_mid vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; cascode, small drain on the gate node
XM10 gate gate vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; dense enough that the source node sits 0.15 V under vdd at 27 C
XM11 gate dump lift vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum size switch
XM12 lift lift vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u ; wide, so the off level is 0.04 to 0.27 V over the on level and low impedance

* KICK COMPENSATION
XM13 steer vbp steer vdd sg13_lv_pmos w=0.85u l=0.13u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u ; overlap of 0.85 um moves vbp as far as the 0.28 V source swing does through XM1, in the other sense
.ends isrc_p
