# GROFT

GROFT (Gated Resonator-Output Frequency Transducer) is the analog hard macro of a resonant-sensor interface. It turns the sensor oscillator's 9 to 11 MHz square wave into a second-order noise-shaped 2-bit code stream at 84 MHz. It is a delta-sigma PLL on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V), from -40 to 125 C. It sleeps between readings and raises `ready` 192 clocks after power-down is released.

```
            +---------+  up       +-------------------------------+
 fin ──1k──>|         |---------->| isrc_p (2.000 uA)             |
 clk ──────>| gating  |  dn_a/b   | isrc_n (2 x 2.286 uA halves)  |──┐
 pd ───────>|         |---------->|          vsum ── 2 pF cap_cmim |  │ q[2:0]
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

Figures from one run of `bash .ci/run` in a fresh clone (8 cores, empty HOME) at commit c836b8a: `signoff run signoff/groft.toml` and `signoff run signoff/core.toml`. The netlist column gives the level: "extracted core" is Magic's capacitance extraction of the drawn core (`layout/core.tcl`) with bias, ladder and `gating` on the schematic; "schematic" is the schematic with junction areas and estimated wire loads. No figure comes from the model, which does not exist yet. `loop_9mhz` and `loop_11mhz` run `gating`'s sequential cells as a twin (below); every other bench has `gating` as transistors.

| Row | Figure | Limit | Netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| wake_up | `wake.wake_us` | 2 us (stretch 1 us) | extracted core | 0.709 | 0.823 | 0.658 |
| ip_on_settle | `ip_pulse.on_error_pct` | 0.5 % | extracted core | 0.080 | 0.246 | 0.165 |
| ip_off_settle | `ip_pulse.off_residue_pct` | 0.5 % | extracted core | 0.026 | 0.056 | 0.086 |
| ip_overshoot | `ip_pulse.overshoot_fc` | 1 fC | extracted core | 0.037 | 0.016 | 0.134 |
| in_on_settle | `in_pulse.on_error_pct` | 0.5 % | extracted core | 0.062 | 0.158 | 0.263 |
| in_off_settle | `in_pulse.off_residue_pct` | 0.5 % | extracted core | **0.599** | **0.850** | 0.430 |
| in_overshoot | `in_pulse.overshoot_fc` | 1 fC | extracted core | 0.042 | 0.034 | 0.128 |
| core_in_settle (`core.toml`) | `in_pulse.on_error_pct` | 0.5 % | extracted core | 0.062 | 0.158 | 0.263 |
| comparator_delay | `comparator.delay_ns` | 3 ns | extracted core | 0.795 | 1.504 | 0.600 |
| comparator_offset | `comparator_offset.offset_mv`, sigma of 30 mismatch samples | 6 mV | schematic | 4.02 |  |  |
| supply_current | `loop_10mhz.idd_ua` | 250 uA | extracted core | 71.6 |  |  |
| powerdown_current | `powerdown.ipd_ua` at 125 C | 5 uA | extracted core | 0.407 | 0.097 | 1.692 |
| loop_typical | `loop_10mhz.code_error` | 0.2 code | extracted core | 0.025 |  |  |
| loop_track_9mhz | `loop_9mhz.code_error` | 0.2 code | extracted core, twin | 0.010 | 0.021 | 0.010 |
| loop_track_11mhz | `loop_11mhz.code_error` | 0.2 code | extracted core, twin | 0.011 | 0.011 | 0.011 |
| twin_edge_mean | `gating.edge_mean_ps` | -20 to 20 ps | schematic, both forms | -4.65 | 4.86 | 1.76 |
| twin_edge_largest | `gating.edge_largest_ps` | -100 to 100 ps | schematic, both forms | -6.02 | 5.04 | -2.74 |
| gating_glitches | `gating.glitches` | 0 | schematic | 0 | 0 | 0 |
| gating_half_select | `gating.in_other_max_v` | 0.12 V | schematic | 0.00002 | 0.00001 | 0.00005 |
| model_agree_9mhz, model_agree_11mhz | `loop_*.model_error` | 0.15 code | | not measured (no model) | | |
| snr | `model.snr_db` | 80 dB | | not measured (no model) | | |
| logic_bench, logic_reset, flow rows | | | | not built | | |

Figures in bold miss their limit and stand in `signoff/pending`: on the schematic `in_off_settle` was 0.013 to 0.051 %, and the extracted core's own analysis is in `doc/notes/core_extraction.md`. An empty cell is a corner at which the locked row is not held, because the specification states that row at the typical corner only. The rows from `twin_edge_mean` to `gating_half_select` are the project's own, not the specification's. `signoff/core.toml` gave SIGNOFF PASS: no DRC error in the kit's deck, an LVS match, and `core_in_settle` met at every corner.

More figures of the same run:

- Comparator offsets (V1), sigma of 30 mismatch samples at tt on the schematic: 2.87 mV (`vlo`), 4.44 mV (`vmid`), 4.02 mV (`vhi`, the row), with means of -0.52, -1.60 and 1.06 mV. `vhi` decides first in each trial; the others follow the kickback of the strobes before them, 3 clocks apart.
- Source spread over the same 30 samples on the extracted core (`source_match`, rows of this project's own that gate nothing): I_p 1.997 uA with sigma/mean 1.04 %, I_n half A 2.288 uA with 0.74 %, half B 2.283 uA with 0.93 %, I_n over I_p 1.146 with 1.29 % (half A) and 1.20 % (half B).
- `vsum` after release (V3), lowest to highest: 0.417 to 0.479 V (tt), 0.440 to 0.510 V (slow_cold), 0.387 to 0.457 V (fast_hot) at 9 MHz; 0.589 to 0.680, 0.631 to 0.715 and 0.539 to 0.638 V at 11 MHz; 0.517 to 0.577 V at 10 MHz (tt). All lie inside the 0.30 to 0.78 V that the sources are designed for.
- Leak (V4), slope of each source's packet charge between `vsum` 0.30 and 0.78 V, restoring sense positive: I_p 0.41, 0.63 and 0.69 fC/V, I_n (worse half) 2.02, 1.79 and 3.51 fC/V at tt, slow_cold and fast_hot. The sums, 2.43, 2.42 and 4.20 fC/V, meet the 4 fC/V budget except at fast_hot, which stands in `signoff/pending` (`leak_budget`).
- Taps at release (V2): with 8 input periods counted, `vlo` lay 0.003 mV (tt), 3.35 mV (slow_cold) and -0.93 mV (fast_hot) higher in the 9 MHz run, preset to `vlo`, than in the 11 MHz run. It was 10.6, 17.1 and 5.4 mV with 16 periods. `vhi` lay 6.4, 9.9 and 6.0 mV lower in the 11 MHz run, preset to `vhi`. The rest is the slow recovery of the whole ladder string (`doc/notes/preset_tap.md`) and stands in `signoff/pending`.
- Every loop run started with the right polarity, I_p from the first input edge to the first Carry for 2.5 to 3.6 clocks.
- Both planted faults were caught: `fault_circuit` (`tests/faults/dn_a_wrong_hold.patch`, the OR gate of `dn_a` fed from the other half's hold) by `gating_half_select`, and `fault_layout` (`tests/faults/core_strobe_fold_via.patch`, a missing via in the folded strobe branch) by the core's LVS.

Corner crossings, the start-phase sweep and the restart on transistors are recorded in `doc/crossings.md` and `doc/start.md`; both were run on the schematic core before it was drawn. Not run yet: `.noise` of any block, the model and the logic's flow.

## Drawn core

![Layout of the core](doc/core_layout.png)

The core (`cells/core.spice`: both sources, the four 0.5 pF units of the summing capacitor, the three comparators with their input filters, and the preset switches) is drawn flat by one Magic script, `layout/core.tcl`, from the kit's device generators, with the kit's standard cells placed from the kit's own layouts. `make layout` writes `build/layout/core.gds`; the GDS is never committed. The core is 142 x 148 um.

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
| `make -j5 crossings` | each block's shortest bench at three corners beyond the lock's | `doc/crossings.md` |
| `make -j8 start-sweep` | the 9 MHz loop with eight input phases at release | `doc/start.md` |
| `make -j3 restart` | the 10 MHz loop losing lock during an I_n pulse and restarting | `doc/start.md` |
| `make model-blocks` | the model's parameters alone, from its block runs at each corner | the log |
| `make snr-carrier` | the model on the test signal at five carriers from 9.2 to 10.8 MHz, four input phases each, at tt | `doc/datasheet.md` |
| `make plots RUN=FOLDER` | the datasheet's curves from the run folders of a whole `signoff run signoff/groft.toml` and from `make snr-carrier`; needs matplotlib | `doc/plots/` |
| `make layout-png` | the picture of the core's layout below, from the built GDS | `doc/core_layout.png` |

`signoff` is a tool that the project needs; it comes with the machine image. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints. While designing, `signoff sim signoff/groft.toml BENCH --corner tt` runs one bench, and `signoff extract signoff/core.toml core` writes the core's extracted netlist to `build/extracted/core.spice`. The layout needs Magic, Netgen, KLayout and python3 with the klayout module, which come with the machine image; `tools/setup.sh` checks for them.

## CI budget

The budget below comes from the run folders of the 8-core run of `.ci/run` at c836b8a, in a fresh clone with an empty HOME, which ended with exit 0 (SIGNOFF PASS for `core.toml`, SIGNOFF OPEN for `groft.toml`). Each time is one bench's runs, each on one core; every ngspice run holds one thread. The two configurations run side by side, so for the first 20 minutes more runs than cores were going. Three runs were repeated alone on this machine at the same commit to check the CPU time: `loop_9mhz` at slow_cold took 22.8 CPU minutes (20.6 in CI), `comparator` at tt 11.7 (13.1 in CI) and `in_pulse` at slow_cold 7.1 (9.9 in CI).

| Bench | Runs | Minutes in CI | Longest run | Minutes at d64aa21 (schematic) |
|---|---|---|---|---|
| `loop_10mhz` (every cell as transistors, tt) | 1 | 50.5 | 50.5 | 38.6 |
| `loop_9mhz` (twin, with its delay run) | 3 | 61.1 | 20.6 (slow_cold) | 34.5 |
| `loop_11mhz` (twin, with its delay run) | 3 | 56.3 | 19.2 (fast_hot) | 31.4 |
| `comparator_offset` (three searches a sample) | 30 | 40.4 | 2.1 | 33.3 |
| `comparator` | 3 | 38.0 | 13.1 | 9.7 |
| `in_pulse`, `ip_pulse`, `wake` | 9 | 51.2 | 9.9 | 3.9 |
| `gating` | 3 | 16.4 | 5.6 | 21.9 |
| `powerdown` | 3 | 5.5 | 1.9 | 4.9 |
| `source_match` | 30 | 4.3 | 0.2 | |
| `fault_circuit` (`gating` again at every corner) | 3 | about 16 | 7 | |
| `core.toml`: `in_pulse`, DRC, LVS, `fault_layout` | 3 | about 28 | 9.7 | |
| all | | about 368 | | 178.2 |

| Machine | Wall time of `.ci/run` | Aim |
|---|---|---|
| 8 cores, commit c836b8a | 4650 s (78 minutes) | 30 minutes |
| 2 cores (`taskset -c 0,1`), estimated from the table | about 190 minutes | under 120 minutes |
| 2 cores, commit d64aa21, schematic, measured | 5594 s (93 minutes) | under 120 minutes |

The extracted core doubled the cost. Magic extracts every finger as a device of its own, so the core carries about 400 PSP devices against about 170 on the schematic, and its 600 wiring capacitors add nodes. Every bench that instantiates the core now takes 1.5 to 13 times as long; the pulse benches, which ran the schematic sources alone, grew the most. On 8 cores `loop_10mhz` (50 minutes, started 20 minutes after CI began) sets the wall time. On 2 cores the sum of CPU time sets it, and the estimate is far over the 120-minute limit, so a 2-core CI machine would stop this run. This stands in `signoff/pending` (`loop_run_time`). The extraction with each device's fingers merged (about 160 devices) ran `in_pulse` 2.5 times as fast, but it moved I_n's residue after turn-off from 0.60 to 0.40 %, so it was not adopted (`doc/notes/core_extraction.md`).

## Departures from the architecture

- Each half of `isrc_n`, and `isrc_p`, makes its own cascode gate and lowers it while off. With the cascode gates on the shared `vbnc` line, the off half of `isrc_n` conducted backwards into `vsum` at 0.30 V (2.5% of I_n at tt, 10% at fast_hot). So the sources do not use `vbnc` and `vbpc`, and the bias and sources draw about 36 uA at tt against the 18 uA estimate.
- The logic raises `carry_en` at the falling edge where it first sees the synchronised input toggle, so the first Carry falls 2.5 to 3.5 clocks after its input edge (on the third or fourth rising edge). The release comes 3 to 4 clocks after an input edge.
- The I_n pulse is stretched by half a clock with a latch that is open while the clock is low, in place of a falling-edge flip-flop, so the half not selected never glitches when N = 4.
- The loop benches keep the configuration's gear method and reltol of 1e-4, but restore ngspice's default analog truncation tolerance (`set xtrtol=7`), allow steps up to 5 ns and put 1 TOhm from every node to ground. The reasons are in `doc/notes/loop_run_time.md`.
- The bench input is a PWL trapezoid with a breakpoint every 0.25 ns along each edge, in place of a pulse source, because on a plain pulse Newton diverged into NaN across the receiver's switching point (`doc/notes/input_edge_nan.md`).
- The twin's delays are trimmed by a twin run on the delay run's levels, because the ideal ramps of the bridges left the clock-derived edges 10 to 20 ps early at slow_cold (`doc/twin.md`).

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
