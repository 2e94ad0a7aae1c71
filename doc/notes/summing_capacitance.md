# Loop gain lower than planned: the comparator filters on vsum

The architecture sets the loop gain k = I_p T_clk / (C Delta) at 0.119 with C the 2 pF summing capacitor. The model bench measures C from the ramp of a known 2 uA on the extracted core, and found 3.02 pF at tt, 3.30 pF at slow_cold and 2.73 pF at fast_hot. With the measured I_p and taps, k is 0.66, 0.55 and 0.81 of nominal, where the architecture expected about 1.0, 0.8 and 1.3.

## Cause

Each comparator's input sits behind 10 kOhm on its own 0.3 pF, which was added to keep the comparators' kickback off `vsum` (`doc/notes/comparator_kickback.md`). The three filters on the `vsum` side add 0.95 pF (the capacitors, the input devices' gates and their wiring; the ramp run gives 0.954 pF at tt). Their time constant of 3.2 ns is short against the 12 ns clock, so for the loop they are part of the summing capacitance. The architecture's budget (section Budgets, SNR) and the design review's W6 expected them to add a few percent.

## Effect

The model takes the measured C, so the SNR row sees it. In the CI run at 602f72d the row gave 81.31 dB (tt), 75.42 dB (slow_cold) and 83.62 dB (fast_hot) for the worst of 8 input phases. The slow_cold figure depends on the timing of the model's clock against the input (`doc/notes/snr_slow_cold.md`), so the lower k is not shown to be its cause. The SNR at a rational carrier is set by tones that depend on where the mean I_p on-time falls between the input's sub-clock phases, and the measured switching charges move that on-time, so a lower k alone need not lower the figure.

## Fix

The design point moved to the slow corner. The loop gain must be at least 1.0 of nominal at slow_cold and at most 1.6 at fast_hot, with the filters counted in C and with I_p, I_n and Delta unchanged. From the runs above, k x C is 1.82 pF at slow_cold and 2.21 pF at fast_hot, and C at those corners is 1.093 and 0.904 of its value at tt, so the whole summing capacitance at tt must lie between about 1.53 and 1.66 pF. This departs from the specification's 2 pF.

We cut the main capacitor to four cap_cmim units of 9.7 um square (0.57 pF), placed as before on both sides of the `vsum` trunk. The ladder's tap capacitors went down to 11.2 um square (0.19 pF), a third of the main capacitor, so that the taps and `vsum` still move alike under the comparators' kicks (three on `vsum`, one on each tap). The bench stand-ins of the ladder in `in_pulse`, `ip_pulse`, `wake` and `source_match` carry the same tap capacitors. The core is now 142 x 131 um.

`signoff sim benches/dev/model.toml model_blocks` on the redrawn, extracted core gave these figures, with I_p interpolated at the middle tap and Delta half the span of the outer taps:

| Corner | C (pF) | I_p (uA) | Delta (mV) | k over nominal |
|---|---|---|---|---|
| tt | 1.595 | 1.998 | 100.4 | 1.248 |
| slow_cold | 1.742 | 1.931 | 106.7 | 1.039 |
| fast_hot | 1.450 | 2.100 | 94.5 | 1.532 |

A first try with 9.6 um units (0.56 pF) gave 1.047 and 1.544, with less margin at fast_hot.
