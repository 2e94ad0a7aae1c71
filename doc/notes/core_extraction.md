# Switched sources on the extracted core

The first drawn core passed DRC and LVS, but on its extracted netlist the sources missed their settling rows badly. At tt I_n stayed near zero for 6 ns after its select rose, and 8 ns after turn-on it was 32% short of its on value (8 to 70% over the corners); I_p was 1.07% off. The schematic gives 0.01 to 0.2%.

## Cause and first fix: the switched source node

The schematic's wire loads had put 5 fF on each source's switched `source` node. The layout put 30 fF there for each I_n half (18 fF to vss and 9 fF to `vbn`) and 21 fF for I_p, because the steering switch and the clamp sat in a row far above the main source, with the logic row and a routing channel between. At turn-on that node swings about 0.4 V on the main current alone, so every 5 fF costs about 1 ns.

The steering switch (XM5) and clamp (XM7) were moved next to the junction of the main source and its cascode, and the node runs on a short Metal3 column. Its wiring fell to 6.7 fF (I_n) and 7.9 fF (I_p). I_n's turn-on then met its row (0.22 to 0.47%).

## Second fix: switching nets beside the bias lines

I_p still missed (0.89 to 1.38%). Adding the extracted node capacitances to the schematic one at a time left `ip_pulse` at slow_cold at 0.08%, so the node capacitance was not the cause. The extraction showed the inverter outputs and select inputs running beside the bias lines: 3.7 fF from I_p's `dump` to `vbp`, 3.5 fF from each I_n `dump` to `vbn`, 2.5 fF from `up` to `vbnc`, 2.0 fF from each `dn` to `vbpc`. These nets swing 1.2 V at every switching, and the bias lines carry 2 pF that recover slowly through the bias, so a few fC left the current off by about 1% for tens of nanoseconds.

The kick compensation device moved beside the steering switch, the routing channel was reordered so that no switching track lies next to a bias track, and supply tracks now run on each side of the select inputs. Every routed coupling from a switching net to a bias line fell under 0.2 fF. The couplings that remain come from inside the devices (drain bars over their own gate end caps, for example 4.3 fF from each I_n `gate_mid` to `vbp`). I_p then met all its rows: 0.08 to 0.25% at turn-on.

## Third fix: I_n after turn-off

I_n's residue 8 ns after turn-off was 0.60% (tt), 0.85% (slow_cold) and 0.43% (fast_hot), against 0.5%, and neither fix above moved it. Adding the extracted node capacitances and the couplings to the bias lines to the schematic left it under 0.06%, and the finger-merged extraction moved it by a third, which pointed at the rise of the switched `source` node after turn-off.

The cause was a coupling of 0.57 fF from each half's `source` node to `vsum` inside the cascode, where the source bar crossed the `vsum` stripes on Metal2. The node rises for about 12 ns after turn-off on its 6 fF of wiring, and through that coupling its rise reached `vsum` as current. The source bar now runs on Metal3 and the `vsum` bar beside the source stripe ends is gone, which leaves 0.24 fF. The details, the schematic check that needed both the coupling and the wiring load, and the figures are in `doc/notes/in_off_residue.md`.
