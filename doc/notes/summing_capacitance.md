# Loop gain lower than planned: the comparator filters on vsum

The architecture sets the loop gain k = I_p T_clk / (C Delta) at 0.119 with C the 2 pF summing capacitor. The model bench measures C from the ramp of a known 2 uA on the extracted core, and found 3.02 pF at tt, 3.30 pF at slow_cold and 2.73 pF at fast_hot. With the measured I_p and taps, k is 0.66, 0.55 and 0.81 of nominal, where the architecture expected about 1.0, 0.8 and 1.3.

## Cause

Each comparator's input sits behind 10 kOhm on its own 0.3 pF, which was added to keep the comparators' kickback off `vsum` (`doc/notes/comparator_kickback.md`). The three filters on the `vsum` side add 0.95 pF (the capacitors, the input devices' gates and their wiring; the ramp run gives 0.954 pF at tt). Their time constant of 3.2 ns is short against the 12 ns clock, so for the loop they are part of the summing capacitance. The architecture's budget (section Budgets, SNR) and the design review's W6 expected them to add a few percent.

## Effect

The model takes the measured C, so the SNR row sees it. The row is met at every corner with the lower k (`model`, 8 input phases, worst phase): 82.5 dB (tt), 84.4 dB (slow_cold) and 85.8 dB (fast_hot), from the runs recorded in the README. The behavioural loop of the architecture put slow_cold at the limit with 0.8 of nominal k, but the SNR at a rational carrier is set by tones that depend on where the mean I_p on-time falls between the input's sub-clock phases, and the measured switching charges move that on-time. A lower k alone does not lower the figure here.

## Fix

None was made. Moving the filters off `vsum`, or shrinking the summing capacitor to 1.05 pF so that the total is 2 pF, would restore the planned k. The first brings back the kickback offset, and the second departs from the 2 pF summing capacitor of the specification. Both would move the SNR, which is met. The datasheet shows the SNR against carrier so that a carrier whose tones fall worse is visible.
