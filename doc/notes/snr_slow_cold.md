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

## Cause

Two faults of the plan lay behind the figure, and the design review's fourth round found both (Y1 and Y2).

- The 8 input phases were eighths of the 100 ns carrier period. At 10 MHz they fall 1.05 clocks apart, so modulo the clock all eight lay within 0.35 of a clock, and the half-clock shift of the harness moved the input into offsets that no phase tried. The SNR at 10 MHz is set by tones whose level depends on where the input edges fall against the clock, so a whole clock of offsets must be judged.
- The comparators' filters made the summing capacitance 3.30 pF at slow_cold, so k was 0.55 of nominal there. The behavioural loop of the architecture (Budgets, SNR) gives 76.3 dB worst over a clock of offsets at that gain, close to the 75.4 dB the model gave.

## Fix

The model bench now moves the first input edge by eighths of a clock period (`doc/notes/snr_clock_phases.md`), and the summing capacitance was cut to about 1.6 pF at tt, so that k lies between 1.0 and 1.6 of nominal over the corners (`doc/notes/summing_capacitance.md`). `signoff sim signoff/groft.toml model` at afe6a37, on the redrawn core before the comparator change, gave:

| Corner | `loop_gain` | Worst of 8 offsets | Median |
|---|---|---|---|
| tt | 1.245 | 83.57 dB | 90.10 dB |
| slow_cold | 1.037 | 81.19 dB | 86.81 dB |
| fast_hot | 1.527 | 85.95 dB | 90.51 dB |

The row is met at every corner. The CI figures are in the README.
