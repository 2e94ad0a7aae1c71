# The model fault that stopped the bench before the SNR

The first slip planted for `fault_circuit_model` drew the ladder's four units between `vlo` and `vhi` twice as long, so the taps lay about 200 mV apart and k was about half of its design value. Run on a patched copy at slow_cold, the model bench stopped before any SNR: "the hi comparator decided 8 strobes low and 0 high in its trip search". With the taps at about 0.48, 0.69 and 0.90 V, the packets of the trip search, each 0.62 of the one before, could not move `vsum` across the `vhi` comparator's trip point. `snr` was then reported as not measured. A check that can't run fails, so the row failed, but the slip was caught by a crash and not by its figure.

## Fix

The slip is now the summing capacitor's four plates drawn at their old 18.2 um while the schematic has 9.7 um ones (`tests/faults/capacitor_plate_size.patch`, rebuilt with `make layout`). The extracted core then carries about 3 pF in all, and the model measures it. Run on a patched copy, the model bench gave 75.51 dB at slow_cold and 79.06 dB at tt. In the CI run at d4f484c the fault moved `snr` out of its row at every corner, from 76.11 dB (slow_cold) to 79.56 dB. The ladder patch was removed before landing.
