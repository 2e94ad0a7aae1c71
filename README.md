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

Figures from one run of `bash .ci/run` in a fresh clone (8 cores) at commit ad81230, `signoff run signoff/groft.toml`, on the schematic netlists: transistors with junction areas and estimated wire loads, the loop logic in d_cosim. No layout exists yet, so no figure comes from an extracted layout, and none comes from the model, which does not exist yet. `loop_9mhz` and `loop_11mhz` run `gating`'s sequential cells as a twin (below); every other bench has `gating` as transistors.

| Row | Figure | Limit | `gating` | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| wake_up | `wake.wake_us` | 2 us (stretch 1 us) | transistors | 0.630 | 0.688 | 0.646 |
| ip_on_settle | `ip_pulse.on_error_pct` | 0.5 % | transistors | 0.071 | 0.111 | 0.230 |
| ip_off_settle | `ip_pulse.off_residue_pct` | 0.5 % | transistors | 0.005 | 0.019 | 0.041 |
| ip_overshoot | `ip_pulse.overshoot_fc` | 1 fC | transistors | 0.061 | 0.025 | 0.188 |
| in_on_settle | `in_pulse.on_error_pct` | 0.5 % | transistors | 0.052 | 0.042 | 0.122 |
| in_off_settle | `in_pulse.off_residue_pct` | 0.5 % | transistors | 0.013 | 0.051 | 0.022 |
| in_overshoot | `in_pulse.overshoot_fc` | 1 fC | transistors | 0.076 | 0.044 | 0.154 |
| comparator_delay | `comparator.delay_ns` | 3 ns |  | 0.718 | 1.322 | 0.546 |
| comparator_offset | `comparator_offset.offset_mv`, sigma of 30 mismatch samples | 6 mV |  | 3.81 |  |  |
| supply_current | `loop_10mhz.idd_ua` | 250 uA | transistors | 70.9 |  |  |
| powerdown_current | `powerdown.ipd_ua` at 125 C | 5 uA | transistors | 0.409 | 0.098 | 1.698 |
| loop_typical | `loop_10mhz.code_error` | 0.2 code | transistors | 0.025 |  |  |
| loop_track_9mhz | `loop_9mhz.code_error` | 0.2 code | twin | 0.021 | 0.010 | 0.052 |
| loop_track_11mhz | `loop_11mhz.code_error` | 0.2 code | twin | 0.011 | 0.020 | 0.011 |
| twin_edge_mean | `gating.edge_mean_ps` | -20 to 20 ps | both | -4.65 | 4.86 | 1.76 |
| twin_edge_largest | `gating.edge_largest_ps` | -100 to 100 ps | both | -6.02 | 5.04 | -2.74 |
| gating_glitches | `gating.glitches` | 0 | transistors | 0 | 0 | 0 |
| gating_half_select | `gating.in_other_max_v` | 0.12 V | transistors | 0.00002 | 0.00001 | 0.00005 |
| model_agree_9mhz, model_agree_11mhz | `loop_*.model_error` | 0.15 code | twin | not measured (no model) | | |
| snr | `model.snr_db` | 80 dB | | not measured (no model) | | |
| logic_bench, logic_reset, flow rows | | | | not built | | |

An empty cell is a corner at which the locked row is not held, because the specification states that row at the typical corner only. The `gating` column gives the form of `gating` in the runs of benches that hold it. The rows from `twin_edge_mean` to `gating_half_select` are the project's own, not the specification's. The loop benches also print the mean code, the first packet's polarity and length in clocks, and the taps at release. Every loop run started with the right polarity (I_p from the first input edge to the first Carry, 2.5 to 3.5 clocks). At release the taps depend on which tap `vsum` was preset to: `vlo` lay 10.6 mV (tt), 17.1 mV (slow_cold) and 5.4 mV (fast_hot) higher in the 9 MHz run, preset to `vlo`, than in the 11 MHz run, preset to `vhi`. The second plan review traces this to the count of 16 input periods, which ends too close to `ready` for the tap to recover, and it is listed in `signoff/pending`. The comparator offset was measured on the `vhi` comparator. What is not met or not built is listed in `signoff/pending`.

Not run yet: the corner crossings of each block, mismatch of the `vlo` and `vmid` comparators, `.noise` of any block, any extracted netlist, the model, the logic's flow, and transistor benches of a start-phase sweep and of a restart during an I_n pulse. The Icarus test of the logic (`make test`) covers the start-phase sweep, a stopped input and a restart on the logic alone.

## Gating twin

A whole-loop run with every cell as transistors takes 37 to 49 CPU minutes, nearly all of it in `gating`'s 360 transistors at 84 MHz, so seven such runs would not fit a 2-core CI in 120 minutes. `loop_10mhz`, which holds the main function at typical alone and gives the supply current, keeps every cell as transistors, and so does `powerdown`. The every-corner tracking runs, `loop_9mhz` and `loop_11mhz`, keep as transistors the cells that drive the core (`gating_drive`: the `fin` receiver, the `up` XOR, the `dn` ORs, the strobe gate and its buffer), and run the flip-flops, latches and clock gate (`gating_sequential`) as `model/gating_twin.sv` in d_cosim. Each of these runs first simulates `gating` as transistors at its own corner for 0.21 us, takes from it the delay and edge time of every twin output, trims them with a twin run on the same levels, prints them, and then runs the loop. The `gating` bench compares the two forms edge by edge at every corner on another Carry pattern. `doc/twin.md` has the details and the records of `make twin-10mhz` and `make -j6 loop-sweep`.

## Running it

Two commands set up and run everything on a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `bash .ci/run` | the main job: installs missing packages, builds the logic library, runs the tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make test` | the tests of the measurement code and the Icarus test of the loop logic; ends with `tests: N passed, N failed` |

Longer runs are make targets outside CI, recorded in `doc/twin.md`: `make twin-10mhz` (the 10 MHz loop at tt with `gating` as transistors and as its twin) and `make -j6 loop-sweep` (the loop at 9.5, 10.5 and 10.8 MHz at slow_cold in both forms).

`signoff` is a tool that the project needs; it comes with the machine image. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints. While designing, `signoff sim signoff/groft.toml BENCH --corner tt` runs one bench.

## CI budget

The budget below comes from the run folders of one run of `.ci/run` under `taskset -c 0,1` in a fresh clone with an empty HOME, at commit d64aa21, which ended with SIGNOFF OPEN and exit 0. That commit came before the input source gained its points along the edges, which add about 1.6% of timepoints to a loop run. Each time is one bench's run on one core, while the other core ran another bench. CPU time is close to these times, since every ngspice run holds one thread.

| Bench | Runs | CPU minutes | Longest run |
|---|---|---|---|
| `loop_10mhz` (every cell as transistors, tt) | 1 | 38.6 | 38.6 |
| `loop_9mhz` (twin, with its delay run) | 3 | 34.5 | 13.0 (tt) |
| `loop_11mhz` (twin, with its delay run) | 3 | 31.4 | 12.0 (fast_hot) |
| `comparator_offset` | 30 | 33.3 | 1.2 |
| `gating` | 3 | 21.9 | 8.2 (slow_cold) |
| `comparator` | 3 | 9.7 | 3.7 |
| `powerdown` | 3 | 4.9 | 1.7 |
| `in_pulse`, `ip_pulse`, `wake` | 9 | 3.9 | 0.9 |
| all | 55 | 178.2 | |

| Machine | Wall time of `.ci/run` | Aim |
|---|---|---|
| 2 cores (`taskset -c 0,1`), commit d64aa21 | 5594 s (93 minutes) | under 120 minutes |
| 8 cores, commit ad81230 | 2725 s (45 minutes) | 30 minutes |

On 2 cores the total CPU time sets the wall time, about 89 minutes of benches after 3 minutes of build and tests. signoff starts the benches in the order of the rows that they serve, so `loop_10mhz` starts after the 42 runs of the pulse and comparator benches (26 minutes in on 2 cores, 9 minutes on 8). On 8 cores that start and `loop_10mhz` itself set the wall time, which misses the 30-minute aim and stands in `signoff/pending` (`loop_run_time`). `loop_10mhz` was a command bench in the 2-core run and is a plain deck in the 8-core run, with the same netlist and figures.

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
| `rtl/` | loop logic in SystemVerilog and its d_cosim wrapper |
| `model/` | the twin of `gating`'s sequential cells and its d_cosim wrapper |
| `benches/` | ngspice decks and the scripts of the command benches of `signoff/groft.toml`, and their measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits, and the pending list |
| `tests/` | tests of the measurement code and the logic |
| `doc/` | the design review table, the twin's records (`twin.md`) and notes on design failures |
