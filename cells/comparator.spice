.subckt comparator vdd vss inp inn strobe q

* INPUT FILTERS
* Each gate sits behind 10 kOhm on its own 0.3 pF. The comparator's kickback then stays on
* these two equal capacitors while it decides, and the other comparators' kickback on vsum
* arrives too late to matter. Without them the vhi comparator was 1.6 to 2.1 mV off.
XRF1 inp gatep vss rppd w=1u l=38.5u b=0 ; 10 kOhm, 3.5 ns with XCF1 against a 0.5 to 2.5 ns decision
XRF2 inn gaten vss rppd w=1u l=38.5u b=0 ; matched to XRF1
XCF1 gatep vss cap_cmim w=14.1u l=14.1u ; 0.3 pF keeps the common kickback near 50 mV
XCF2 gaten vss cap_cmim w=14.1u l=14.1u ; matched to XCF1

* INPUT PAIR AND TAIL
XM0 tail strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; minimum L leaks least when off at 125 C
XM1 fallp gatep tail vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; W/L of 20 to discharge the drawn latch in time at 0.405 V, ss -40 C
XM2 falln gaten tail vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; matched to XM1

* LATCH
XM3 outn outp fallp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; regeneration speed
XM4 outp outn falln vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matched to XM3
XM5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; regeneration speed
XM6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matched to XM5

* RESET
XM7 outn strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; precharges within half a clock
XM8 outp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matched to XM7
* The drains are equalised rather than precharged to vdd. They then rest near vdd less a
* threshold, which saved 0.45 ns of the decision at 0.405 V common mode, ss, -40 C.
XM9 fallp strobe equal vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clears the previous decision
XM10 falln strobe equal vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matched to XM9

* SR LATCH
* Buffers keep the latch's state-dependent input capacitance off outn and outp, which would otherwise favour the last decision.
XB1 setn outn vdd vss sg13g2_buf_1
XB2 resetn outp vdd vss sg13g2_buf_1
XS1 q setn qb vdd vss sg13g2_nand2_1
XS2 qb resetn q vdd vss sg13g2_nand2_1
.ends comparator
