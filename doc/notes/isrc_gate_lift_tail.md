# Slow gate lift leaking through the cascode overlap

To make the off level of the isrc_p cascode gate shallower, a 44 kOhm resistor was first put in series with the off switch. The gate then moved with a time constant of about 2 ns, and its slope coupled through the drain overlap of the cascode into vsum. The residue 8 ns after turn-off was 0.35 % at tt and 1.4 % at slow_cold, although the cascode itself was already off.

A wide diode-connected device now sets the off level. Its impedance is about 6 kOhm, so the gate settles within 1 ns, and the residue is under 0.05 % at every corner.
