.subckt bias vdd vss iref pd vbp vbpc vbn vbnc ilad

* POWER-DOWN
XINV1 pdb pd vdd vss sg13g2_inv_1

* NMOS REFERENCE
* iref enters above the resistor, so vbnc sits one I*R above vbn and the
* line comes up from iref alone, with no loop to start.
XM1 vbnc pdb iref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series switch, NMOS half
XM14 vbnc pd iref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; PMOS half carries iref at 1.08 V, where the NMOS half is nearly off
XR1 vbnc vbn vss rppd w=1u l=48u b=0 ; 12.6 kOhm, puts the reference source at 0.17 to 0.18 V
XM2 vbn vbnc nref vss sg13_lv_nmos w=70u l=2u ng=35 ad=13.6p as=13.6p pd=85.6u ps=85.6u ; 35 cascode fingers in weak inversion
XM3 nref vbn vss vss sg13_lv_nmos w=35u l=8u ng=35 ad=6.8p as=6.8p pd=49.6u ps=49.6u ; 35 fingers of 0.2857 uA, the unit of both sources

* PMOS REFERENCE
XM4 pref vbp vdd vdd sg13_lv_pmos w=35u l=2u ng=35 ad=6.8p as=6.8p pd=49.6u ps=49.6u ; 35 fingers of 0.2857 uA
XM5 vbp vbpc pref vdd sg13_lv_pmos w=35u l=0.5u ng=35 ad=6.8p as=6.8p pd=49.6u ps=49.6u ; 35 cascode fingers
XR2 vbp vbpc vss rppd w=1u l=52u b=0 ; 13.6 kOhm, puts the reference source 0.16 V under vdd
XM6 vbpc vbnc nsink vss sg13_lv_nmos w=70u l=2u ng=35 ad=13.6p as=13.6p pd=85.6u ps=85.6u ; copy of the NMOS reference cascode
XM7 nsink vbn vss vss sg13_lv_nmos w=35u l=8u ng=35 ad=6.8p as=6.8p pd=49.6u ps=49.6u ; copy of the NMOS reference, 10 uA

* LADDER CURRENT
XM8 lref vbp vdd vdd sg13_lv_pmos w=35u l=2u ng=35 ad=6.8p as=6.8p pd=49.6u ps=49.6u ; 35 fingers, 10 uA
XM9 ilad vbpc lref vdd sg13_lv_pmos w=35u l=0.5u ng=35 ad=6.8p as=6.8p pd=49.6u ps=49.6u ; cascode, saturated with the tap near 0.7 V at 1.08 V

* COLLAPSE
XM10 vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum L, it only holds the line and leaks least
XM11 vbnc pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum L, as XM10
XM12 vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small, it only holds the line
XM13 vbpc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small, as XM12

* DECOUPLING
XC1 vbn vss cap_cmim w=36u l=36u ; 1.94 pF
XC2 vbnc vss cap_cmim w=26u l=26u ; 1.01 pF
XC3 vbp vdd cap_cmim w=36u l=36u ; 1.94 pF
XC4 vbpc vdd cap_cmim w=26u l=26u ; 1.01 pF

* WIRE LOADS
XCW1 nref vss cparasitic c=5f
XCW2 pref vss cparasitic c=5f
XCW3 nsink vss cparasitic c=5f
XCW4 lref vss cparasitic c=5f
XCW5 pdb vss cparasitic c=2f
.ends bias
