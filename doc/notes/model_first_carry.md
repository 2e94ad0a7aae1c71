# Model and transistors parting after the first Carry events

The first comparison of the model with `loop_11mhz` at tt gave the same mean code within 0.03, but the codes parted at Carry event 13, and `vsum` at the first strobe after release lay 4.4 mV higher in the model.

## Causes

- The model's run harness released the logic half a clock later than the deck. Its clock process waited half a period before its first edge, so its rising edges fell where the deck's falling edges are, and every clock-timed event moved by 5.95 ns against the input edges. Fixed: the clock rises at 0.05 ns, as the deck's pulse source crosses mid-supply. The releases then agree within 0.11 ns.
- The harness read its settings in a block of their own, which Icarus could run after the block that placed the first input edge. With a phase of 0.625 or more the input then stalled after its first edge. Fixed: the input block reads the settings before it places any edge.
- The rest is the preset tap. The model starts from the tap as the ramp run measures it, 652.2 mV for `vhi` at tt, while the deck's `vhi` at release is 647.9 mV, because moving `vsum` onto the tap shares charge with it and the ladder string recovers slowly (`doc/notes/preset_tap.md`, `preset_tap_shift` in `signoff/pending`). The 4.3 mV stays on `vsum` as an offset until a decision near a threshold goes the other way.

## Result

With both fixes the model's mean code over Carry events 9 to 40 at 11 MHz and tt is 0.625, equal to the transistors', and the codes agree up to Carry event 11. The model does not follow the tap's recovery, so the first Carry events are shared only as far as the tap offset allows. The model_agree rows judge the mean code, which both runs hold to within one differing decision.

## Later change

The model now takes `vsum` and the preset tap at release, and the tap's return after it, from a block run of the same preset move at the run's own timing (`doc/notes/preset_release_kick.md`), and the comparators' trip points from a search in the ramp run. Both loop benches print what the model took.
