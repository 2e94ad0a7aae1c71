# Preset switch kick at release

The model was to take one figure for the preset tap at release, set `vsum` to it and let that comparator's threshold return from it. The block run of the preset move (`benches/model/preset.sp`, at the move and release times of the model's own run) showed that `vsum` and the tap part when the switch opens. Within 3 ns of the preset select falling, the tap drops by 2 to 6 mV while `vsum` moves by under 0.2 mV, and the tap then returns over about 100 ns.

At tt on the core of 602f72d, from the agreement runs of `loop_9mhz` and `loop_11mhz`:

| Tap | Hold | `vsum` after release, block run | `vsum` after release, loop deck | Tap 3 ns after release | Tap at the end of the block run | Return |
|---|---|---|---|---|---|---|
| `vlo` (9 MHz) | 122 clocks | 453.17 mV | 453.11 mV | 451.03 mV | 452.70 mV | 146 ns |
| `vhi` (11 MHz) | 139 clocks | 653.19 mV | 653.02 mV | 647.61 mV | 653.90 mV | 87 ns |

`vsum` in the block run lies within 0.2 mV of the loop deck's, so the run reproduces the release. The drop comes with the select's falling edge, and we have not split it between the switch devices' channel charge and the coupling of the preset lines to the tap in the drawn core. The first strobes after release come 50 to 100 ns later, when the tap still lies 1 to 2 mV under its final value.

## Fix

The model takes both. It sets `vsum` to the settled tap plus `release_mv` (`vsum` just after release less the tap's final value) and lets the threshold of that comparator return from `recover_mv` (the tap just after release less its final value) with `recover_ns`, the area of the tap's difference over 1 us after release divided by that difference. The return is not a single exponential: the whole string still recovers from the move, so `vhi` rises by another 1 mV between 200 ns and 1 us. The area gives one time constant for both parts.

With this, `model_error` at tt was 0.0312 (9 MHz) and 0 (11 MHz), and the codes of the model and the transistors agreed on the first 9 and 27 Carry events. The note `doc/notes/model_first_carry.md` recorded agreement up to event 11 at 11 MHz before.

A smaller kick would need a change of the preset switch or its wiring in the core, for example a half-size dummy device on the tap side.
