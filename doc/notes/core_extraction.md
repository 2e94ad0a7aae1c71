# Switched sources on the extracted core

The first drawn core passed DRC and LVS, but on its extracted netlist the sources missed their settling rows badly. At tt I_n stayed near zero for 6 ns after its select rose, and 8 ns after turn-on it was 32% short of its on value (8 to 70% over the corners); I_p was 1.07% off. The schematic gives 0.01 to 0.2%.

## Cause and first fix: the switched source node

The schematic's wire loads had put 5 fF on each source's switched `source` node. The layout put 30 fF there for each I_n half (18 fF to vss and 9 fF to `vbn`) and 21 fF for I_p, because the steering switch and the clamp sat in a row far above the main source, with the logic row and a routing channel between. At turn-on that node swings about 0.4 V on the main current alone, so every 5 fF costs about 1 ns.

The steering switch (XM5) and clamp (XM7) were moved next to the junction of the main source and its cascode, and the node runs on a short Metal3 column. Its wiring fell to 6.7 fF (I_n) and 7.9 fF (I_p). I_n's turn-on then met its row (0.22 to 0.47%).

## Second fix: switching nets beside the bias lines

I_p still missed (0.89 to 1.38%). Adding the extracted node capacitances to the schematic one at a time left `ip_pulse` at slow_cold at 0.08%, so the node capacitance was not the cause. The extraction showed the inverter outputs and select inputs running beside the bias lines: 3.7 fF from I_p's `dump` to `vbp`, 3.5 fF from each I_n `dump` to `vbn`, 2.5 fF from `up` to `vbnc`, 2.0 fF from each `dn` to `vbpc`. These nets swing 1.2 V at every switching, and the bias lines carry 2 pF that recover slowly through the bias, so a few fC left the current off by about 1% for tens of nanoseconds.

The kick compensation device moved beside the steering switch, the routing channel was reordered so that no switching track lies next to a bias track, and supply tracks now run on each side of the select inputs. Every routed coupling from a switching net to a bias line fell under 0.2 fF. The couplings that remain come from inside the devices (drain bars over their own gate end caps, for example 4.3 fF from each I_n `gate_mid` to `vbp`). I_p then met all its rows: 0.08 to 0.25% at turn-on.

## Still open: I_n after turn-off

I_n's residue 8 ns after turn-off is 0.60% (tt) and 0.85% (slow_cold), against 0.5%, and 0.43% at fast_hot. Neither fix moved it. Adding the extracted capacitances of `source`, `gate`, `aux`, `aux_mid`, `gate_mid` and `drop`, and the couplings of `aux`, `aux_mid`, `gate_mid` and `source` to the bias lines, to the schematic one group at a time and all together left it under 0.06% at slow_cold. So the rest comes from something that the schematic does not model at all.

One lead: Magic extracts each finger as a device of its own. The same extraction with the parallel fingers of each device merged into one device with `ng` fingers, summed width and summed junctions gave 0.40% at tt in place of 0.60%, and 1.1 fC less turn-on charge error, while a DC check of two fingers against one device of `ng=2` agreed to seven digits. The finger-level model therefore moves this figure by a third, and the merge was not adopted, since it would sign off a netlist that differs from the one extracted. The row stands in `signoff/pending` with its figures.
