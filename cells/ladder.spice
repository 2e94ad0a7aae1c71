.subckt ladder vhi vmid vlo vss

* STRING
* Taps are made of equal 5 kOhm units so that their ratios hold over the resistor corners.
XR1 vhi mid1 vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit
XR2 mid1 vmid vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit
XR3 vmid mid2 vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit
XR4 mid2 vlo vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit
XR5 vlo low1 vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit
XR6 low1 low2 vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit
XR7 low2 low3 vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit
XR8 low3 low4 vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit
XR9 low4 low5 vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit
XR10 low5 low6 vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit
XR11 low6 low7 vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit
XR12 low7 low8 vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit
XR13 low8 vss vss rppd w=1u l=19.2u b=0 ; 5 kOhm unit

* TAP CAPACITORS
* Each tap carries a third of the main summing capacitor, without the filters,
* because vsum takes three comparator kicks and each tap one. Both filter nodes
* then move alike at the strobe, and the smaller cap shortens the tap's recovery
* after a preset move.
XC1 vhi vss cap_cmim w=11.2u l=11.2u ; 0.19 pF
XC2 vmid vss cap_cmim w=11.2u l=11.2u ; 0.19 pF
XC3 vlo vss cap_cmim w=11.2u l=11.2u ; 0.19 pF

* WIRING
XCW1 vhi vss cparasitic c=10f
XCW2 vmid vss cparasitic c=10f
XCW3 vlo vss cparasitic c=10f
.ends ladder
