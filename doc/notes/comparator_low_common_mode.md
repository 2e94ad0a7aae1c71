# Comparator speed at low common mode

On the extracted core the `comparator` bench gave 3.04 ns for the `vlo` comparator at `ss_cold_fast_passives` (ss, 1.08 V, -40 C, passives bcs, `vlo` at 0.405 V), where the schematic gave 2.11 ns. The lock's corners gave 1.50 ns at most. We want every comparator to decide 1 mV in under 2.7 ns at every corner and crossing.

## Cause

We timed the phases of one decision on the extracted core with every tap and `vsum` on ideal sources at one common mode, so the three comparators see the same inputs. At 0.405 V and `ss_cold_fast_passives`, timed from the strobe's half supply:

| Phase | 0.405 V | 0.55 V |
|---|---|---|
| the lower drain (`fallp`, `falln`) at half supply | 0.70 ns | 0.28 ns |
| the lower output (`outp`, `outn`) at 0.9 of the supply | 0.92 ns | 0.33 ns |
| the lower output at half supply | 2.12 ns | 0.62 ns |
| the outputs 0.3 V apart | 2.66 ns | 1.05 ns |
| `q` | 2.93 to 3.01 ns | 1.28 to 1.33 ns |

The input pair integrates the drains in time. The slow step is the common-mode fall of the outputs from 0.9 of the supply to half, 1.2 ns at 0.405 V against 0.3 ns at 0.55 V. With the gates at 0.405 V the input pair is in weak inversion at ss and -40 C, and its current must discharge the drains and the outputs together before the latch can regenerate. The latch and the SR latch are not the cause: the buffer and NAND add about 0.8 ns in both cases, once the outputs have split.

The drawing made it worse because it added 8.8 fF of wiring to each output (3.8 fF to vss, 1.05 fF to vdd and 2.7 fF between `outn` and `outp`, which ran 0.3 um apart over 16.5 um on Metal2) and 5.9 fF to each drain. Edits of the extracted netlist, at 0.405 V and 0.8 mV:

| Edit of the extracted comparator | `q` delay |
|---|---|
| none | 2.93 ns |
| wiring on the outputs and drains removed | 1.81 ns |
| wiring on the outputs only removed | 2.12 ns |
| `outn` to `outp` at 0.9 fF | 2.75 ns |
| input pair W doubled | 2.10 ns |
| input pair L 0.8 um | 2.77 ns |
| input pair L 0.35 um | 3.69 ns |
| tail device three times as wide, after the fix's first two steps | 0.12 ns faster |
| latch NMOS twice as wide, after the fix's first two steps | 0.06 ns slower |

Note that a shorter input pair is slower. The threshold of sg13_lv_nmos rises towards short L (reverse short-channel effect), and at 0.405 V that outweighs W/L.

## Fix

- The input fingers are 5 um wide instead of 4 um (W/L 20), so the pair carries 25 % more current. The quad keeps its place, its order and its dummies. The substrate tap between the quad and the latch moved up by 1 um into the gap below the latch, and the outline stays 41.4 x 30 um with the ports in place.
- The cross-coupled lines run 1.6 um apart instead of 0.6 um, with their vss shields moved out by 0.6 um. The coupling between `outn` and `outp` fell from 2.69 to 0.84 fF and each output carries 6.9 fF of wiring instead of 8.8 fF.
- XM9 and XM10 now equalise the drains during reset instead of precharging them to vdd. Their sources are joined by a Metal3 line (`equal`) above the latch. The drains rest near vdd less a threshold, so the input pair has 0.45 V less to discharge before the latch conducts. Both drains are reset alike, so no memory of the last decision is kept. They rested 0.4 to 1.4 mV apart with ideal inputs, against about 0.1 mV with the precharge, which is worth well under 0.1 mV at the input.

The first drawing of the taller quad moved the upper vss shield 1 um away from `falln`, and `falln` then carried 0.3 fF less than `fallp`. That was enough to decide +0.94 mV wrongly at 0.55 V. The shield is back at 0.75 um from `falln`, tied to the outer strips of the dummies, and the two drains now differ by 0.07 fF, as before the change.

With ideal inputs at `ss_cold_fast_passives` the decision now takes 2.00 to 2.07 ns at 0.405 V and 1.07 to 1.08 ns at 0.55 V, with both decisions correct after 30 mV the other way. DRC and LVS of the core are clean.

## Bench figures

The `comparator` bench on the extracted core with `vsum` let float at the strobe, on the core with the 0.57 pF main capacitor and 0.19 pF taps. These came from `signoff sim signoff/groft.toml comparator --corner tt,slow_cold,fast_hot` and `signoff sim benches/dev/crossings.toml comparator --corner ss_cold_fast_passives,ff_hot_low,ff_hot_slow_passives`, both at the commit that merged this change:

| Corner | `vlo` | `vmid` | `vhi` | Before the change |
|---|---|---|---|---|
| tt | 0.66 ns | 0.54 ns | 0.50 ns | 0.80 ns worst |
| slow_cold | 1.19 ns | 1.04 ns | 1.05 ns | 1.50 ns worst |
| fast_hot | 0.50 ns | 0.41 ns | 0.37 ns | 0.60 ns worst |
| `ss_cold_fast_passives` | 2.12 ns | 1.20 ns | 1.05 ns | 3.04, 1.5 and 1.3 ns |
| `ff_hot_low` | 0.56 ns | 0.52 ns | 0.50 ns | |
| `ff_hot_slow_passives` | 0.41 ns | 0.36 ns | 0.34 ns | |

Every decision was right, and every overdrive at the strobe lay within 17 uV of 1 mV. The bench also prints how far `vsum` still lay from its level when the gate opened (`settle_error_uv`, 22 to 191 uV). Through 1 kOhm and the gate, whose devices are barely on at mid-supply at 1.08 V and -40 C, the largest step of the sequence (100 mV) is not quite complete in the 4.9 clocks before the next release. This does not bias the delay, because the overdrive that counts is measured at each strobe on the floating node and corrected pass by pass. An earlier draft of the bench withheld the delay when this figure exceeded 20 uV, so it reported no delay at slow_cold and at `ss_cold_fast_passives`, where the decisions were right.
