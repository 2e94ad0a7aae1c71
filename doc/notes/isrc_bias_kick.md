# Bias line kick from the source node swing

Each turn-on moves the drain of the main mirror device (the source node) by 0.3 to 0.5 V. Through its overlap capacitance this moved vbn by about 0.25 mV, and with gm/I near 25 /V the current settled from 0.3 % low, with the 20 ns time constant of the bias line. isrc_p showed the same on vbp.

A first fix coupled the local cascode gate, which swings the other way, onto vbn through a 2.9 fF MIM capacitor. Once the gate off level was made shallower its swing varied from 0.08 to 0.24 V over the corners, and the cancellation failed at slow_cold. We now use the overlap of a small transistor of the same type, gate on the bias line and drain and source on the rail-to-rail steering node (1.3 um for isrc_n, 0.85 um for isrc_p). The rail swing tracks the source swing within about 30 % over the corners, and the error 8 ns after turn-on dropped below 0.1 % at tt and slow_cold.
