# SNR at tt below the limit over a whole clock of input phases

The model bench used to move the first input edge by eighths of the 100 ns carrier period. At 10 MHz these fall 1.05 clocks apart, so modulo the clock all eight lay within 0.35 of a clock. The bench now moves the first edge by eighths of the clock period itself. With the trip points and the preset tap at release also taken from block runs, and the taps read just before the strobes, `signoff sim signoff/groft.toml model --corner tt` on the core of 602f72d (C of 3.02 pF, loop gain 0.66 of nominal) gave:

| Phase (eighths of a clock) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| SNR of the code stream (dB) | 83.03 | 80.14 | 83.77 | 81.37 | 82.10 | 82.95 | 78.81 | 83.18 |

The worst phase gives 78.81 dB against the 80 dB limit, and the median is 82.53 dB. The CI run at 602f72d gave 81.31 dB worst over the carrier-period phases. A run before the taps were read just before the strobes (1.3 to 1.6 mV lower taps) gave 79.64 dB worst and 82.02 dB median, with phase 6 again the worst.

## Cause

At 10 MHz the input edges take only five sub-clock phases, and the quantisation error forms tones whose level depends on where the input sits against the clock. The old phases missed the worst offsets. With the loop gain at 0.66 of nominal, the worst offset lies under the limit, as the behavioural loop of the architecture (Budgets, SNR) also predicts for that gain (79.2 dB worst at 0.66).

## Fix

No change in the model. The architecture's design point, a summing capacitance of about 1.65 pF at tt with the filters, raises the loop gain to about 1.2 of nominal at tt and at least 1.0 at slow_cold. On that core (`signoff sim signoff/groft.toml model` at afe6a37, loop gain 1.245 at tt) the worst offset gave 83.57 dB and the median 90.10 dB at tt, and the row is met at every corner (`doc/notes/snr_slow_cold.md`).
