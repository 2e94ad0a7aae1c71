# Corner crossings

The lock holds every row at three corners, where process, supply, temperature and the passives all lean the same way. The specification's ranges also allow them to lean apart, so each block's shortest bench was run once at three more corners:

| Corner | Process | Supply | Temperature | rppd and cap_cmim |
|---|---|---|---|---|
| `ff_hot_low` | ff | 1.08 V | 125 C | typical |
| `ss_cold_fast_passives` | ss | 1.08 V | -40 C | bcs (low) |
| `ff_hot_slow_passives` | ff | 1.32 V | 125 C | wcs (high) |

The corners are in `benches/dev/crossings.toml`, outside `signoff/`, so CI does not run them. The configuration names the core's layout, so every bench that instantiates `core` simulates its extraction. `make -j5 crossings` runs every bench at every corner and writes `build/crossings/table.txt`, with a line for every row and figure and a line for any bench that failed.

## Run on the extracted core

This run was made at d616fda, on the core with the 0.57 pF main summing capacitor, 0.19 pF taps and the comparator sized for the low common mode (`doc/notes/comparator_low_common_mode.md`), with the bias, ladder and `gating` on the schematic and `gating` as transistors. The comparator rows came from `signoff sim benches/dev/crossings.toml comparator --corner ss_cold_fast_passives,ff_hot_low,ff_hot_slow_passives -j 3`, and the others from the make target's rules for each bench and corner (`make -j 2` on the 15 logs). No bench failed and every row was met.

| Row or figure | Limit | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| `wake.wake_us` | 2 us (stretch 1 us) | 0.675 | 0.664 | 0.706 |
| `ip_pulse.on_error_pct` | 0.5 % | 0.164 | 0.269 | 0.110 |
| `ip_pulse.off_residue_pct` | 0.5 % | 0.094 | 0.107 | 0.087 |
| `ip_pulse.overshoot_fc` | 1 fC | 0.145 | 0.017 | 0.124 |
| `in_pulse.on_error_pct` | 0.5 % | 0.151 | 0.176 | 0.141 |
| `in_pulse.off_residue_pct` | 0.5 % | 0.161 | 0.322 | 0.198 |
| `in_pulse.overshoot_fc` | 1 fC | 0.132 | 0.039 | 0.116 |
| `comparator.delay_ns` | 3 ns, and 2.7 ns as the design aim | 0.563 | 2.118 | 0.409 |
| `powerdown.ipd_ua` | 5 uA | 1.484 | 0.097 | 1.692 |
| `gating.edge_mean_ps` | 20 ps | -2.08 | -5.67 | -2.90 |
| `gating.edge_largest_ps` | 100 ps | 4.40 | -8.34 | -4.10 |
| `gating.glitches` | 0 | 0 | 0 | 0 |
| `gating.in_other_max_v` | 0.12 V | 0.00004 | 0.00001 | 0.00005 |

The three comparators decided 1 mV in these times:

| Comparator | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|
| `vlo` | 0.563 ns | 2.118 ns | 0.409 ns |
| `vmid` | 0.518 ns | 1.196 ns | 0.363 ns |
| `vhi` | 0.501 ns | 1.052 ns | 0.344 ns |

An earlier run with the core's layout key, before the comparator change, gave 3.04 ns for the `vlo` comparator at `ss_cold_fast_passives`, where its input pair sits in weak inversion at 0.405 V. Every comparator now decides in under 2.7 ns at every crossing, and at the lock's corners too (1.19 ns worst, at slow_cold). The `gating` figures equal the schematic run's, since `gating` holds no part of the core.

The slopes of the sources' `vsum`-dependent charge, restoring sense positive, on the extracted core:

| Slope, fC/V | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|
| I_p (`ip_pulse.slope_fc_per_v`) | 1.67 | 0.70 | 0.69 |
| I_n, worse half (`in_pulse.slope_fc_per_v`) | 3.58 | 1.82 | 3.43 |
| sum | 5.24 | 2.51 | 4.12 |

## Run on the schematic

This run was made on the schematic netlists, with the core's estimated wire loads taken out but before its layout existed, and with `gating` as transistors. No bench failed and every row was met. Limits are the specification's; the `gating` figures are held to this project's own bounds in `signoff/groft.toml`.

| Row or figure | Limit | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|
| `wake.wake_us` | 2 us (stretch 1 us) | 0.674 | 0.566 | 0.701 |
| `ip_pulse.on_error_pct` | 0.5 % | 0.120 | 0.081 | 0.118 |
| `ip_pulse.off_residue_pct` | 0.5 % | 0.075 | 0.051 | 0.089 |
| `ip_pulse.overshoot_fc` | 1 fC | 0.139 | 0.028 | 0.147 |
| `in_pulse.on_error_pct` | 0.5 % | 0.057 | 0.021 | 0.080 |
| `in_pulse.off_residue_pct` | 0.5 % | 0.068 | 0.035 | 0.081 |
| `in_pulse.overshoot_fc` | 1 fC | 0.140 | 0.047 | 0.134 |
| `comparator.delay_ns` | 3 ns | 0.512 | 2.110 | 0.375 |
| `powerdown.ipd_ua` | 5 uA | 1.490 | 0.097 | 1.698 |
| `gating.edge_mean_ps` | 20 ps | -2.08 | -5.67 | -2.90 |
| `gating.edge_largest_ps` | 100 ps | 4.40 | -8.34 | -4.10 |
| `gating.glitches` | 0 | 0 | 0 | 0 |
| `gating.in_other_max_v` | 0.12 V | 0.00004 | 0.00001 | 0.00005 |

The comparator is slowest where the transistors are slow and the supply low but the filters fast (2.11 ns at `ss_cold_fast_passives`, against 1.32 ns at slow_cold in the CI run at ad81230), and it still has 0.9 ns in hand.

## Leak against its budget

The pulse benches also print each source's `vsum`-dependent charge as a slope, restoring sense positive. The architecture allows a leak of e = 2e-3 of the summing capacitance per Carry for all sources together (architecture, Leak), which was 4 fC/V on 2 pF and is about 3.2 fC/V on the 1.6 pF of the redrawn core at typical passives. The schematic run above gave:

| Slope, fC/V | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|
| I_p (`ip_pulse.slope_fc_per_v`) | 1.63 | 0.66 | 0.69 |
| I_n, worse half (`in_pulse.slope_fc_per_v`) | 3.34 | 1.69 | 3.20 |
| sum | 4.97 | 2.35 | 3.89 |

On the extracted core the sums are 5.24, 2.51 and 4.12 fC/V (above). Hot, fast devices at 1.08 V leave the I_p cascode the least headroom at `vsum` = 0.78 V, so I_p's on value alone gives most of its 1.67 fC/V at `ff_hot_low`, against about 0.5 at fast_hot (1.32 V). By the architecture's estimate, (5/3)(e / w_b)^2 with e = 5.24 fC/V / 1.6 pF = 3.3e-3 per Carry and w_b = 0.016, the in-band noise rises by about 0.3 dB at that crossing. This is listed in `signoff/pending` with its figure.
