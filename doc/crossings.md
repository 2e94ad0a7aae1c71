# Corner crossings

The lock holds every row at three corners, where process, supply, temperature and the passives all lean the same way. The specification's ranges also allow them to lean apart, so each block's shortest bench was run once at three more corners:

| Corner | Process | Supply | Temperature | rppd and cap_cmim |
|---|---|---|---|---|
| `ff_hot_low` | ff | 1.08 V | 125 C | typical |
| `ss_cold_fast_passives` | ss | 1.08 V | -40 C | bcs (low) |
| `ff_hot_slow_passives` | ff | 1.32 V | 125 C | wcs (high) |

The corners are in `benches/dev/crossings.toml`, outside `signoff/`, so CI does not run them. `make -j5 crossings` runs every bench at every corner and writes `build/crossings/table.txt`, with a line for every row and figure and a line for any bench that failed.

## Run of 2026-12-21, schematic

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

The pulse benches also print each source's `vsum`-dependent charge as a slope, restoring sense positive, against 4 fC/V for all sources together (architecture, Leak).

| Slope, fC/V | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|
| I_p (`ip_pulse.slope_fc_per_v`) | 1.63 | 0.66 | 0.69 |
| I_n, worse half (`in_pulse.slope_fc_per_v`) | 3.34 | 1.69 | 3.20 |
| sum | 4.97 | 2.35 | 3.89 |

At `ff_hot_low` the sum is 4.97 fC/V, over the budget. Hot, fast devices at 1.08 V leave the I_p cascode the least headroom at `vsum` = 0.78 V, so I_p's on value alone gives 1.27 fC/V there, against 0.46 at fast_hot (1.32 V). By the architecture's estimate, (5/3)(e / w_b)^2 with e = 4.97 fC/V / 2 pF = 2.5e-3 per Carry and w_b = 0.016, the in-band noise rises by about 0.17 dB at that crossing. This is listed in `signoff/pending` with its figure.
