# Reference switch choking at 1.08 V

The series switch that blocks iref in power-down was first a single NMOS between the iref pin and vbnc. At slow_cold vbnc sits near 0.5 V, so the switch had 0.58 V of gate drive against a threshold near 0.55 V. The pin rose to 1.02 V, out of the compliance of the bench mirror, and only 4 uA reached the reference.

The switch is now a transmission gate. The PMOS half is driven by the pin voltage itself, so the pin settles at 0.36 to 0.69 V over the corners and the full 10 uA flows.
