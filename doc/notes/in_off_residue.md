# I_n residue after turn-off on the extracted core

This is the third recorded attempt at the row `in_off_settle`: I_n must be under 0.5% of its on value 8 ns after turn-off, on the extracted core at every corner. The first two attempts are in "Switched sources on the extracted core" (sections "Cause and first fix" and "Second fix"). They left the residue at 0.60% (tt), 0.85% (slow_cold) and 0.43% (fast_hot), against 0.03 to 0.08% on the schematic.

## The waveform

We ran the in_pulse deck at slow_cold with vsum at 0.30 V (the worse level) on the extracted core and on the schematic core. I_n of each half was taken through a 0 V source in series with the drains of its cascode (XM2), so the cascode's own current can be told apart from whatever else reaches vsum. The internal nodes of both halves were saved.

The residue is negative: after turn-off, current flows into vsum. It does not decay slowly. It holds at about -1.3 to -1.5% from 3 to 6 ns and collapses between 8 and 12 ns.

| Time after turn-off | Schematic, total | Extracted, total | Extracted, through the cascodes | Extracted, source node |
|---|---|---|---|---|
| 2 ns | -0.46% | -2.96% | -0.78% | 0.22 V |
| 4 ns | +0.03% | -1.53% | -0.01% | 0.35 V |
| 6 ns | +0.12% | -1.31% | +0.02% | 0.46 V |
| 8 ns | +0.03% | -0.86% | +0.06% | 0.55 V |
| 10 ns | 0.00% | -0.25% | +0.06% | 0.60 V |
| 12 ns | 0.00% | -0.06% | +0.02% | 0.61 V |

At 8 ns the cascodes carry +0.06%, as on the schematic, so the -0.9% comes through no device. It comes through wiring capacitance into vsum, which the bench holds at a fixed level. The switched `source` node of the half just turned off is still rising at about 36 mV/ns toward the clamp level of 0.62 V, and the extraction puts 0.57 fF between that node and vsum. 0.57 fF at 36 mV/ns is 21 nA, 0.9% of the 2.22 uA on value. On the schematic the same node is settled by 8 ns (0.617 V).

## Confirmation on the schematic

Lumped capacitors were added to the schematic half, and the slow_cold deck was run at vsum 0.30 V:

| Added to each half | Residue |
|---|---|
| nothing | 0.029% |
| `source` to vsum 0.572 fF, `gate` to vsum 0.946 fF | 0.075% |
| `source` 6.13 fF and `gate` 6.38 fF of wiring to vss | 0.057% |
| both of the above | 0.841% |
| `source` to vsum, with both wiring loads | 0.866% |
| `gate` to vsum, with both wiring loads | 0.083% |
| `source` to vsum, with the `source` load alone | 0.882% |

The residue therefore needs both parts. The wiring load slows the rise of `source` after turn-off, and the coupling turns that rise into current into vsum. Either one alone leaves the schematic figure. The schematic check recorded in that note added the node loads and the couplings to the bias lines, but not the coupling from `source` to vsum, so it saw no change. The same mechanism explains why the merged-finger netlist moved the figure by a third: a small change in the rise of `source` shifts a waveform that is falling steeply at 8 ns.

## Where the coupling was

The coupling lies inside each half's cascode. Its source stripes were joined by a Metal2 bar across the middle of the device, over the vsum stripes, and the vsum bar on Metal1 ran just below the ends of the source stripes. We changed only the I_n halves in `slice` of the core layout script:

- The source bar of the cascode runs on Metal3, with a via stack on every source stripe. Metal2 stays only as pads on the source stripes.
- The vsum bar between the cascode's vsum stripes is left out. The stripes already run down to the vsum line at the bottom of the sources, so vsum stays connected.

| Extracted coupling to vsum (each half) | Before | After |
|---|---|---|
| `source` | 0.572 fF | 0.241 fF |
| `gate` | 0.946 fF | 0.645 fF |
| `source` wiring, total | 6.70 fF | 6.41 fF |

With the Metal3 bar alone the coupling of `source` was 0.465 fF. I_p is drawn by the same procedure and is not changed.

## Results

| Run | Residue | in_on_settle | in_overshoot |
|---|---|---|---|
| slow_cold, as drawn | 0.8495% | 0.1583% | 0.0339 fC |
| slow_cold, changed cascode | 0.2896% | 0.1587% | 0.0355 fC |
| tt, changed cascode | 0.2156% | 0.0629% | 0.0435 fC |

The change brings the residue under 0.5% at slow_cold and tt, and the other two I_n rows stay met. LVS and DRC of the core pass with it (`signoff run signoff/core.toml --only lvs`, then `--only drc`). The change is in the core layout script, and the README gives the figures of the whole run that followed.

## What was run

- `make layout`, then `signoff sim signoff/groft.toml in_pulse --corner slow_cold` in a copy of the project, as drawn and with the change, and `--corner tt` with the change.
- `signoff extract signoff/core.toml core` for the junction and coupling values above.
- ngspice on copies of the slow_cold in_pulse deck, at vsum 0.30 V only, with the extracted core or the schematic core, the two series sources and the saved internal nodes.

## Other findings

- The per-finger extraction gives the same drain and source areas and perimeters as the schematic on `source`, `aux`, `aux_mid`, `drop` and `vsum`, summed per device. No shared diffusion is counted twice there.
- The cascode-gate cascode XM9 is drawn with its two outer stripes on `gate` (1.36 um^2 and 9.36 um) and its middle stripe on `gate_mid`, the reverse of the schematic's small drain on `gate` (0.76 um^2 and 4.76 um). This adds 0.6 um^2 and 4.6 um of junction to `gate`, and it is not part of this residue, since the schematic reproduced the residue without it.
- The kick compensation device XM13 has its drain and source on the same net (`steer`). The extraction gives it 4.28 um^2 and 32.2 um on one terminal in place of 0.44 um^2 and 3.3 um. This is the Metal1 area and perimeter of the `steer` node, counted as junction. I_p's XM13 has the same error (4.05 um^2). It loads `steer` with junction capacitance that the layout does not have, and it is not part of this residue either.
