# GROFT

GROFT (Gated Resonator-Output Frequency Transducer) is the analog hard macro of a resonant-sensor interface. It turns the sensor oscillator's 9 to 11 MHz square wave into a second-order noise-shaped 2-bit code stream at 84 MHz, and its decimation filter in logic turns the stream into frequency samples at 100 kS/s. It is a delta-sigma PLL on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V), from -40 to 125 C. It sleeps between readings and raises `ready` 192 clocks after power-down is released. The datasheet is `doc/datasheet.md`.

```
            +---------+  up       +-------------------------------+
 fin ──1k──>|         |---------->| isrc_p (2.000 uA)             |
 clk ──────>| gating  |  dn_a/b   | isrc_n (2 x 2.286 uA halves)  |──┐
 pd ───────>|         |---------->|      vsum ── 0.57 pF cap_cmim |  │ q[2:0]
            |  FF_in  |  strobe   | 3 x comparator (StrongARM)    |──┼──────> loop logic
            | FF_carry|---------->| preset switches               |  │         (groft_loop.sv,
            +---------+           +-------------------------------+  │          d_cosim)
   xin <────────┘  ^                   ^ vlo vmid vhi     ^ vbp vbpc vbn vbnc
                   │               +---------+       +---------+
    carry_en, dn_en, sample_en,    | ladder  |<-ilad-|  bias   |<── iref (10 uA), pd
    half, run, preset[2:0] <────── +---------+       +---------+
```

Each input edge toggles FF_in and each Carry toggles FF_carry; their XOR turns I_p on from the input edge to Carry. Every Carry turns one half of I_n on for 3.5 clocks. Half a clock after Carry the comparators compare `vsum` with the ladder taps, and the loop logic sets the next Carry N = 7 + 2c[n] - c[n-1] clocks later, where c is the number of taps above `vsum`. In lock the mean code is 84 MHz / f_in - 7.

## Results

Figures from one run of `bash .ci/run` in a fresh clone (8 cores, empty HOME, a read-only copy of shared/ beside it) at commit d4f484c: `signoff run signoff/groft.toml` and `signoff run signoff/core.toml`. The netlist column gives the level: "extracted core" is Magic's capacitance extraction of the drawn core (`layout/core.tcl`) with bias, ladder and `gating` on the schematic; "schematic" is the schematic with junction areas and estimated wire loads; "model" is the real-number model with its parameters from block runs at the same corner on the extracted core. `loop_9mhz` and `loop_11mhz` run `gating`'s sequential cells as a twin (below); every other bench has `gating` as transistors. The run ended green in 5131 s: SIGNOFF PASS for both configurations, with every row of `signoff/groft.toml` met (26 of 26 items) and its three planted faults caught.

| Row | Figure | Limit | Netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| wake_up | `wake.wake_us` | 2 us (stretch 1 us) | extracted core | 0.6666 | 0.7763 | 0.6474 |
| ip_on_settle | `ip_pulse.on_error_pct` | 0.5 % | extracted core | 0.0839 | 0.2540 | 0.1635 |
| ip_off_settle | `ip_pulse.off_residue_pct` | 0.5 % | extracted core | 0.0259 | 0.0526 | 0.0854 |
| ip_overshoot | `ip_pulse.overshoot_fc` | 1 fC | extracted core | 0.0368 | 0.0157 | 0.1341 |
| in_on_settle | `in_pulse.on_error_pct` | 0.5 % | extracted core | 0.0625 | 0.1589 | 0.2383 |
| in_off_settle | `in_pulse.off_residue_pct` | 0.5 % | extracted core | 0.2162 | 0.2895 | 0.2018 |
| in_overshoot | `in_pulse.overshoot_fc` | 1 fC | extracted core | 0.0436 | 0.0355 | 0.1317 |
| comparator_delay | `comparator.delay_ns` | 3 ns | extracted core | 0.6609 | 1.1906 | 0.5031 |
| supply_current | `loop_10mhz.idd_ua` | 250 uA | extracted core | 71.51 |  |  |
| comparator_offset | `comparator_offset.offset_mv`, sigma of 30 mismatch samples | 6 mV | schematic | 4.48 |  |  |
| powerdown_current | `powerdown.ipd_ua` | 5 uA | extracted core | 0.4070 | 0.0973 | 1.6921 |
| loop_typical | `loop_10mhz.code_error` | 0.2 code | extracted core | 0.0062 |  |  |
| loop_track_9mhz | `loop_9mhz.code_error` | 0.2 code | extracted core, twin | 0.0208 | 0.0104 | 0.0104 |
| loop_track_11mhz | `loop_11mhz.code_error` | 0.2 code | extracted core, twin | 0.0114 | 0.0114 | 0.0114 |
| model_agree_9mhz | `loop_9mhz.model_error` | 0.15 code | extracted core, twin, and model | 0 | 0 | 0 |
| model_agree_11mhz | `loop_11mhz.model_error` | 0.15 code | extracted core, twin, and model | 0 | 0 | 0 |
| snr | `model.snr_db`, worst of 8 offsets of the first input edge | 80 dB (at least) | model | 82.89 | 81.94 | 86.39 |
| (median, not a row) | `model.snr_median_db` |  | model | 90.00 | 86.10 | 90.20 |
| (decimated, not a row) | `model.snr_decimated_db` |  | model and filter reference | 83.13 | 82.18 | 86.66 |
| (loop gain, not a row) | `model.loop_gain`, k over nominal |  | model parameters | 1.255 | 1.044 | 1.538 |
| twin_edge_mean | `gating.edge_mean_ps` | -20 to 20 ps | schematic, both forms | -4.65 | 4.86 | 1.76 |
| twin_edge_largest | `gating.edge_largest_ps` | -100 to 100 ps | schematic, both forms | -6.02 | 5.04 | -2.74 |
| gating_glitches | `gating.glitches` | 0 | schematic | 0 | 0 | 0 |
| gating_half_select | `gating.in_other_max_v` | 0.12 V | schematic | 0.00002 | 0.00001 | 0.00005 |
| logic_bench | `logic_bench.failures` | 0 | RTL around the model, Icarus | 0 | | |
| logic_reset | `logic_reset.unknown_outputs` | 0 | RTL, Icarus | 0 | | |
| flow_violations | `flow.route_violations` | 0 | stock OpenROAD flow | 0 | | |
| flow_slack_slow | `flow.slack_slow_ns` | 0 ns (at least) | stock OpenROAD flow, slow | 0.305 | | |
| flow_slack_fast | `flow.slack_fast_ns` | 0 ns (at least) | stock OpenROAD flow, fast | 0.0978 | | |

An empty cell is a corner at which the locked row is not held, because the specification states that row at the typical corner only. The rows from `twin_edge_mean` to `gating_half_select` are the project's own, not the specification's. The SNR row is the worst of 8 offsets of the first input edge over one clock; the model's SNR is also given with the median of the 8 and the SNR of the decimation filter's numpy reference on the same code streams, which the filter in logic matches bit for bit. `signoff/core.toml` gave SIGNOFF PASS: no DRC error in the kit's deck, an LVS match, `core_in_settle` met at every corner (0.063 to 0.238 %), and `fault_layout` caught.

More figures of the same run, and of runs beside it:

- The model's parameters at each corner are in the datasheet. The summing capacitance with the comparator filters is 1.58 pF (tt), 1.73 pF (slow_cold) and 1.44 pF (fast_hot), so the loop gain is 1.26, 1.04 and 1.54 of nominal, inside the design band of 1.0 to 1.6 (`doc/notes/summing_capacitance.md`). The trip points that the model took lie 0.30 to 0.81 mV above the taps.
- Comparator offset sigmas of the three comparators: 3.11 (`vlo`), 4.72 (`vmid`) and 4.48 mV (`vhi`). Each is the sigma of 30 mismatch samples, so it stands for about 0.80 to 1.34 times its value (the 95 % interval of chi-square with 29 degrees of freedom), which gives 2.5 to 4.2, 3.8 to 6.3 and 3.6 to 6.0 mV. The row judges the `vhi` comparator's.
- SNR against carrier at tt (`make snr-carrier` at 67c219a, model, worst of 4 offsets of the first input edge): 91.06 dB at 9.2 MHz, 90.67 at 9.6, 82.89 at 10.0, 89.10 at 10.4 and 91.79 at 10.8 MHz. 10 MHz is the worst carrier.
- SNR at tt with each comparator's offset drawn from its mismatch sigma (`make snr-mismatch` at d4f484c, three seeds): 85.71, 82.30 and 86.48 dB worst of 8 offsets.
- Leak (V4), slope of each source's packet charge between `vsum` 0.30 and 0.78 V, restoring sense positive: I_p 0.41, 0.63 and 0.69 fC/V, I_n (worse half) 2.00, 1.79 and 3.50 fC/V at tt, slow_cold and fast_hot. The sums, 2.41, 2.42 and 4.18 fC/V, meet the budget of 2e-3 of the summing capacitance per Carry (3.2, 3.5 and 2.9 fC/V) except at fast_hot, which stands in `signoff/pending` (`leak_budget`).
- `vsum` stays within 0.352 V (9 MHz, fast_hot) and 0.741 V (11 MHz, slow_cold) after release in the loop benches, inside the 0.30 to 0.78 V that the sources are designed for.
- Planted faults: `fault_logic` (`tests/faults/loop_filter_sign.patch`, the sign of the filter's second term flipped) by `logic_bench`, `fault_circuit` (`tests/faults/dn_a_wrong_hold.patch`) by `gating_half_select`, and `fault_circuit_model` (`tests/faults/capacitor_plate_size.patch`, the summing capacitor's plates drawn at their old 18.2 um) by `snr`. The last moved `snr` out of its row at every corner, from 76.11 dB (slow_cold) to 79.56 dB.

The corner crossings were run again on the extracted core after the redraw (`doc/crossings.md`): every row was met, and every comparator decides 1 mV in under 2.7 ns at every crossing. The start-phase sweep and the restart on transistors (`doc/start.md`) were run on the schematic core before it was drawn, and were not rerun.

## Drawn core

![Layout of the core](doc/core_layout.png)

The core (`cells/core.spice`: both sources, the four 0.143 pF units of the main summing capacitor, the three comparators with their input filters, and the preset switches) is drawn flat by one Magic script, `layout/core.tcl`, from the kit's device generators, with the kit's standard cells placed from the kit's own layouts. `make layout` writes `build/layout/core.gds`; the GDS is never committed. The core is 142 x 131 um.

- `vsum` is a short trunk down the middle. The sources sit at the top, I_p centred and the two halves of `isrc_n` mirror images about the trunk, drawn by one procedure. The capacitor units sit on both sides of the trunk, which joins their top plates on TopMetal1, and the three comparators side by side at the bottom, left to right `vlo`, `vmid`, `vhi`.
- The strobe reaches the three comparators from one point, with equal lengths (the middle branch is folded).
- Each comparator's input pair is a common-centroid quad of its four fingers (A B B A) with dummies at both ends, its filter resistors and capacitors are matched pairs side by side, and the comparator is symmetric about its centre line down to the shields beside the drain and latch lines.
- The main source devices have dummies at both ends. The bias lines are kept apart from every switching net by supply tracks.
- Every port is labelled on metal in the top cell, in the schematic's order.

`signoff/core.toml` signs the core off alone: DRC in the kit's deck, LVS against `core` and its children, and `core_in_settle` (I_n settling) on the extracted netlist with the schematic bias at every corner. In `signoff/groft.toml` the core names its layout, so every bench that instantiates `core` simulates Magic's extraction (capacitance only). The settling, wake-up and comparator-delay benches instantiate `core` with the schematic bias and ladder, and the loop benches simulate the extracted core with the rest as schematic. The two design failures met on the extracted core, the sources' switched nodes and bias couplings and the comparators' layout offset, are in `doc/notes/core_extraction.md` and `doc/notes/comparator_layout_offset.md`.

## Gating twin

A whole-loop run with every cell as transistors takes 37 to 49 CPU minutes, nearly all of it in `gating`'s 360 transistors at 84 MHz, so seven such runs would not fit a 2-core CI in 120 minutes. `loop_10mhz`, which holds the main function at typical alone and gives the supply current, keeps every cell as transistors, and so does `powerdown`. The every-corner tracking runs, `loop_9mhz` and `loop_11mhz`, keep as transistors the cells that drive the core (`gating_drive`: the `fin` receiver, the `up` XOR, the `dn` ORs, the strobe gate and its buffer), and run the flip-flops, latches and clock gate (`gating_sequential`) as `model/gating_twin.sv` in d_cosim. Each of these runs first simulates `gating` as transistors at its own corner for 0.21 us, takes from it the delay and edge time of every twin output, trims them with a twin run on the same levels, prints them, and then runs the loop. The `gating` bench compares the two forms edge by edge at every corner on another Carry pattern. `doc/twin.md` has the details and the records of `make twin-10mhz` and `make -j6 loop-sweep`.

## Running it

Two commands set up and run everything on a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `bash .ci/run` | the main job: installs missing packages, builds the logic libraries and the core's layout, runs the tests, then `signoff run` on each configuration in `signoff/` side by side, and prints `signoff/pending` |
| `make test` | the tests of the measurement code and the Icarus test of the loop logic; ends with `tests: N passed, N failed` |

Longer runs are make targets outside CI, whose results are recorded:

| Target | Runs | Record |
|---|---|---|
| `make twin-10mhz` | the 10 MHz loop at tt with `gating` as transistors and as its twin | `doc/twin.md` |
| `make -j6 loop-sweep` | the loop at 9.5, 10.5 and 10.8 MHz at slow_cold in both forms | `doc/twin.md` |
| `make -j5 crossings` | each block's shortest bench at three corners beyond the lock's, on the extracted core | `doc/crossings.md` |
| `make -j8 start-sweep` | the 9 MHz loop with eight input phases at release | `doc/start.md` |
| `make -j3 restart` | the 10 MHz loop losing lock during an I_n pulse and restarting | `doc/start.md` |
| `make model-blocks` | the model's parameters alone, from its block runs at each corner | the log |
| `make snr-carrier` | the model on the test signal at five carriers from 9.2 to 10.8 MHz, four offsets of the first input edge each (0, 2, 4 and 6 eighths of a clock), at tt | `doc/datasheet.md` |
| `make snr-mismatch` | the model on the test signal at tt with each comparator's offset drawn from its mismatch sigma, three fixed seeds | `doc/datasheet.md` |
| `make comparator-sweep` | the `comparator` deck at five overdrives from 0.3 to 30 mV on the extracted core at tt | `doc/datasheet.md` |
| `make plots RUN=FOLDER` | the datasheet's curves from the run folders of a whole `signoff run signoff/groft.toml`, of `make snr-carrier` and of `make comparator-sweep`; needs matplotlib (`python3 -m pip install matplotlib`) | `doc/plots/` |
| `make layout-png` | the picture of the core's layout below, from the built GDS | `doc/core_layout.png` |

`signoff` is a tool that the project needs; it comes with the machine image. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints. While designing, `signoff sim signoff/groft.toml BENCH --corner tt` runs one bench, and `signoff extract signoff/core.toml core` writes the core's extracted netlist to `build/extracted/core.spice`. The layout needs Magic, Netgen, KLayout and python3 with the klayout module, which come with the machine image; `tools/setup.sh` checks for them.

## CI budget

The whole of `.ci/run` at d4f484c, in a fresh clone on 8 cores with an empty HOME, took 5131 s of wall time, and `time` gave 386.5 minutes of user CPU and 1.2 of system. For its first 35 minutes the machine also carried `make snr-carrier` and `make snr-mismatch` (one run each), and for 11 minutes near its end `make comparator-sweep` (five runs). These are not in the CPU figure, but they slowed the run's own processes. The table gives each bench's span in that run's folders, from the first to the last file of each run, summed over its runs. Spans on a loaded machine overstate the CPU time, so they only rank the benches; their sum, with the builds and `make test`, is about 400 minutes against the 386.5 measured.

| Bench | Runs | Span in CI, minutes | Longest run |
|---|---|---|---|
| `loop_9mhz` (twin, delay run, the model's block runs, trip search and preset run, and the model) | 3 | 61.6 | 20.7 |
| `loop_11mhz` (the same) | 3 | 56.5 | 19.1 |
| `comparator_offset` | 30 | 44.4 | 2.4 |
| `loop_10mhz` (every cell as transistors, tt) | 1 | 38.3 | 38.3 |
| `comparator` | 3 | 36.4 | 14.4 |
| `model` (block runs, wake deck, 8 offsets of 2^17 Carry events) | 3 | 35.3 | 12.4 |
| `fault_circuit_model` (`model` at every corner on the patched layout) | 3 | 32.4 | 11.3 |
| `in_pulse`, `ip_pulse`, `wake` | 9 | 42.6 | 8.1 |
| `flow` (stock OpenROAD flow, one core) | 1 | 21.4 | 21.4 |
| `gating`, and its rerun for `fault_circuit` | 6 | 23.8 | 4.6 |
| `powerdown`, `source_match`, `logic_bench`, `logic_reset` | 36 | 8.3 | 1.8 |

| Machine | Wall time of `.ci/run` | CPU by `time` | Aim |
|---|---|---|---|
| 8 cores, commit d4f484c, with other runs beside it for part of the time | 5131 s (86 minutes) | 386.5 minutes | 30 minutes, and 190 CPU minutes |
| 8 cores, commit b0b048e (the design review's run) | 2629 s (44 minutes) | 228 minutes | |
| 2 cores (`taskset -c 0,1`), not run | at least 194 minutes from the CPU figure | | under 100 minutes |

The run added about 160 CPU minutes to the 228 of b0b048e. The new fault reruns the model bench at every corner (about 32 minutes). The trip search and the preset run add about 2 minutes to each of the 9 runs that measure the model's parameters. `comparator_offset` now strobes every 4 clocks with `vsum` let float, in transients of 124 ns in place of 96 ns, and the `comparator` deck floats `vsum` too. The rest is not yet accounted for, since the load beside the run slowed every process; a run alone on the machine must separate it. In `signoff run signoff/groft.toml` the spec benches took 3410 s and the fault reruns 1273 s after them, and the flow started late and ran on one core, so the wall time is set by that order as much as by `loop_10mhz`. On 2 cores CI would not finish in 120 minutes, which stands in `signoff/pending` (`loop_run_time`).

## Departures from the architecture

- Each half of `isrc_n`, and `isrc_p`, makes its own cascode gate and lowers it while off. With the cascode gates on the shared `vbnc` line, the off half of `isrc_n` conducted backwards into `vsum` at 0.30 V (2.5% of I_n at tt, 10% at fast_hot). So the sources do not use `vbnc` and `vbpc`, and the bias and sources draw about 36 uA at tt against the 18 uA estimate.
- The logic raises `carry_en` at the falling edge where it first sees the synchronised input toggle, so the first Carry falls 2.5 to 3.5 clocks after its input edge (on the third or fourth rising edge). The release comes 3 to 4 clocks after an input edge.
- The I_n pulse is stretched by half a clock with a latch that is open while the clock is low, in place of a falling-edge flip-flop, so the half not selected never glitches when N = 4.
- The loop benches keep the configuration's gear method and reltol of 1e-4, but restore ngspice's default analog truncation tolerance (`set xtrtol=7`), allow steps up to 5 ns and put 1 TOhm from every node to ground. The reasons are in `doc/notes/loop_run_time.md`.
- The bench input is a PWL trapezoid with a breakpoint every 0.25 ns along each edge, in place of a pulse source, because on a plain pulse Newton diverged into NaN across the receiver's switching point (`doc/notes/input_edge_nan.md`).
- The twin's delays are trimmed by a twin run on the delay run's levels, because the ideal ramps of the bridges left the clock-derived edges 10 to 20 ps early at slow_cold (`doc/twin.md`).
- The decimation filter's comb sums five codes, ((1 - z^-5) / (1 - z^-1))^2 with a gain of 25, where the paper's loop sums four. A desired sample here spans five nominal Carry periods (42 / 8.4 clocks), and the comb's zeros must fall on the frequencies that the 2 MS/s resampling folds onto the band. With four codes the filter's output at 10 MHz lay up to 4.6 dB under the code stream's SNR in a behavioural test, with five it lay 0.3 to 0.6 dB above it.
- The main summing capacitor is 0.57 pF (four 0.143 pF units), not the specification's 2 pF. The comparators' input filters (10 kOhm on 0.3 pF each) settle within a clock, so every packet charges them too, and the summing capacitance is about 1.6 pF in all at tt. With the specification's I_p, I_n and Delta this puts the loop gain k at 1.04 of nominal at slow_cold and 1.53 at fast_hot. The SNR row holds at every corner only with k at least 1.0 of nominal at the slow corner, where 2 pF in all would give about 0.83 (`doc/notes/summing_capacitance.md`). Each ladder tap carries a third of the main capacitor (0.19 pF), so that the comparators' kicks move `vsum` and the taps alike.
- The model takes each comparator's trip point from a search after the capacitance ramp, in the same run, and `vsum` and the preset tap at release from a short run of the same preset move. The preset switch kicks its tap as it opens, so the model keeps `vsum` and that tap apart at release (`doc/notes/preset_release_kick.md`).
- The model runs in Icarus. The comparator noise is an estimate from `.noise` of the input pair and filters, over the noise bandwidth of an integration as long as the decision.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block; `core`, `gating` and `groft` are the parents |
| `layout/` | `core.tcl`, the Magic script that draws the core |
| `tools/` | the package check, the d_cosim library's export list, and the scripts that draw the layout's PNG and the datasheet's curves |
| `rtl/` | loop logic, the decimation filter and the logic's top in SystemVerilog, and the loop logic's d_cosim wrapper |
| `model/` | the real-number model of the macro and its run harness, the numpy reference of the decimation filter, and the twin of `gating`'s sequential cells with its d_cosim wrapper |
| `flow/` | the stock OpenROAD flow's configuration, constraints and script for the logic |
| `benches/` | ngspice decks (the model's block runs under `benches/model/`), the scripts of the command benches of `signoff/groft.toml`, and their measurement scripts |
| `signoff/` | the sign-off configurations (`groft.toml` for the macro, `core.toml` for the drawn core), the locked limits, and the pending list |
| `tests/` | tests of the measurement code and the logic, and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet, the design review table, the records of the runs outside CI (`twin.md`, `crossings.md`, `start.md`), the layout's picture, the datasheet's curves and notes on design failures |
