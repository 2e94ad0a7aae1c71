# Cascode gate recharging too slowly

The first local cascode gates were large (W = 8 um, L = 1 um, with a replica of the same density) and were pulled all the way down to the shift level while off. At turn-on the gate needed about 8 ns to come back, while the auxiliary current left the source node in 3 ns. The main source then pulled the source node 50 mV under its on level, and the current overshot by 14 % and was still 4.7 % high 8 ns after turn-on.

We cut the gate capacitance (cascode W = 4 um, replica one finger of 0.5 um by 0.7 um), dropped the resistor under the replica, which had slowed its last 20 mV, and limited the off level with a wide diode instead of the full collapse. The gate now returns in 1 to 2 ns, and the error 8 ns after turn-on is at most 0.12 % for isrc_n and 0.23 % for isrc_p over the three corners.
