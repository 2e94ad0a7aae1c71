# Loop gain lower than planned: the comparator filters on vsum

The architecture sets the loop gain k = I_p T_clk / (C Delta) at 0.119 with C the 2 pF summing capacitor. The model bench measures C from the ramp of a known 2 uA on the extracted core, and found 3.02 pF at tt, 3.30 pF at slow_cold and 2.73 pF at fast_hot. With the measured I_p and taps, k is 0.66, 0.55 and 0.81 of nominal, where the architecture expected about 1.0, 0.8 and 1.3.

## Cause

Each comparator's input sits behind 10 kOhm on its own 0.3 pF, which was added to keep the comparators' kickback off `vsum` (`doc/notes/comparator_kickback.md`). The three filters on the `vsum` side add 0.95 pF (the capacitors, the input devices' gates and their wiring; the ramp run gives 0.954 pF at tt). Their time constant of 3.2 ns is short against the 12 ns clock, so for the loop they are part of the summing capacitance. The architecture's budget (section Budgets, SNR) and the design review's W6 expected them to add a few percent.

## Effect

The model takes the measured C, so the SNR row sees it. In the CI run at 602f72d the row gave 81.31 dB (tt), 75.42 dB (slow_cold) and 83.62 dB (fast_hot) for the worst of 8 input phases. The slow_cold figure depends on the timing of the model's clock against the input (`doc/notes/snr_slow_cold.md`), so the lower k is not shown to be its cause. The SNR at a rational carrier is set by tones that depend on where the mean I_p on-time falls between the input's sub-clock phases, and the measured switching charges move that on-time, so a lower k alone need not lower the figure.

## Fix

None was made. Moving the filters off `vsum`, or shrinking the summing capacitor to 1.05 pF so that the total is 2 pF, would restore the planned k. The first brings back the kickback offset, and the second departs from the 2 pF summing capacitor of the specification. Either is a candidate attempt for the SNR row once the cause of the slow_cold figure is known. The datasheet shows the SNR against carrier so that a carrier whose tones fall worse is visible.
