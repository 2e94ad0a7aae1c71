# Comparator offset from its own layout

The first drawn comparator passed DRC and LVS, but on the extracted core none of the three decided +1 mV correctly in `comparator` at tt, so `comparator_delay` had no figure. A direct sweep of the overdrive on the extracted core put the trip point of the `vlo` comparator between 2 and 6 mV, where the schematic has 0.1 to 0.2 mV.

## Cause

The layout was not symmetric about the comparator's centre line. The extracted wiring of comparator 0 gave, p side against n side (fF): gate to drain 0.72 and 0.42, drain to tail 0.53 and 0.79, drain to vss 2.98 and 2.30, strobe to latch output 0.37 and 0.12. The tail device sat off the centre line, the filter node `gaten` crossed the end of one filter resistor, and the two cross-coupled latch lines ran at different heights over different neighbours. In a StrongARM latch without a preamplifier, a few tenths of a femtofarad of imbalance on the drains or the latch outputs is worth millivolts.

## Fix

The comparator procedure in `layout/core.tcl` was redrawn symmetric: the input quad keeps its common centroid but each half now carries one drain of each side, the drains and the tail cross the quad on three Metal2 tracks with the tail in the middle, the tail device is two centred fingers with its strobe riser on the centre line, the gate buses leave as mirror images, vss shields run beside the drain tracks and the latch lines, and every one-sided wire got a twin. Most p and n pairs now agree within 0.05 fF. The strobe couples 0.143 and 0.144 fF to the two latch outputs.

On the extracted core the comparator bench then gave 0.80 ns (tt), 1.50 ns (slow_cold) and 0.60 ns (fast_hot) at 1 mV overdrive, with every decision right. The pairs still apart by more than 0.05 fF are drain to vss (0.21 fF, offset by the same amount to vdd), gate to vss (0.28 fF inside a comparator, on nodes that carry 300 fF each) and gate to vdd (0.065 fF).
