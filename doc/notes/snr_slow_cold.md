# SNR at slow_cold below the limit after the harness clock was aligned

In the CI run at 602f72d the model bench gave `snr_db` of 81.31 dB at tt, 75.42 dB at slow_cold and 83.62 dB at fast_hot, against 80 dB. At slow_cold all 8 input phases lie between 75.4 and 76.3 dB, so the floor is not a tone of one phase. A run of the same bench before the harness clock was aligned with the decks' clock gave 84.4 dB at slow_cold (`doc/notes/model_first_carry.md`).

## What was run

Each run below is one input phase (phase 0) of the test signal, 2^17 Carry events, with the parameters that the CI run measured at slow_cold, in Icarus:

| Run | SNR |
|---|---|
| the committed model and harness | 75.44 dB |
| the filter nodes as one pole behind `vsum` (filter capacitance 1 fF) | 75.38 dB |
| comparator noise off | 75.62 dB |
| the gating and comparator delays of tt | 75.92 dB |
| the committed model, harness clock half a period later | 86.33 dB |
| the model and harness as they were before the alignment | 86.54 dB |

Neither the two-node filter, nor the noise estimate, nor the slower delays of slow_cold set the floor. Moving the clock by half a period against the input and the logic's reset moves the figure by 11 dB. The carrier's phase is already swept by the 8 input phases, and a shift of half a clock is worth 0.1 clock modulo the 0.2 clock spacing of the input's sub-clock phases at 10 MHz, which the 8 phases cover. The figure therefore depends on something that the input phase does not sweep, such as the timing of the first Carry events after release or of the logic's reset against the clock.

## Status

The cause is not found, and no design change has been tried. `snr` stands in `signoff/pending` with these figures. The next runs should record the whole code stream of both clock timings from release and compare their phase trajectories, and check that the 8 input phases of the bench sample the clock's timing against the input as intended, before any design attempt.
