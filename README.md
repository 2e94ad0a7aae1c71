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

Figures from one run of `bash .ci/run` in a fresh clone (8 cores), `signoff run signoff/groft.toml`, on the schematic netlists: transistors with junction areas and estimated wire loads, the loop logic in d_cosim. No layout exists yet, so no figure comes from an extracted layout, and none comes from the model, which does not exist yet.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| wake_up | `wake.wake_us` | 2 us (stretch 1 us) | 0.630 | 0.688 | 0.646 |
| ip_on_settle | `ip_pulse.on_error_pct` | 0.5 % | 0.071 | 0.111 | 0.230 |
| ip_off_settle | `ip_pulse.off_residue_pct` | 0.5 % | 0.005 | 0.020 | 0.041 |
| ip_overshoot | `ip_pulse.overshoot_fc` | 1 fC | 0.061 | 0.025 | 0.188 |
| in_on_settle | `in_pulse.on_error_pct` | 0.5 % | 0.052 | 0.042 | 0.122 |
| in_off_settle | `in_pulse.off_residue_pct` | 0.5 % | 0.013 | 0.051 | 0.022 |
| in_overshoot | `in_pulse.overshoot_fc` | 1 fC | 0.076 | 0.044 | 0.155 |
| comparator_delay | `comparator.delay_ns` | 3 ns | 0.718 | 1.322 | 0.546 |
| comparator_offset | `comparator_offset.offset_mv`, sigma of 30 mismatch samples | 6 mV | 3.81 | | |
| supply_current | `loop_10mhz.idd_ua` | 250 uA | 70.9 | | |
| powerdown_current | `powerdown.ipd_ua` at 125 C | 5 uA | 0.409 | 0.098 | 1.698 |
| loop_typical | `loop_10mhz.code_error` | 0.2 code | 0.025 | | |
| loop_track_9mhz | `loop_9mhz.code_error` | 0.2 code | 0.021 | 0.010 | 0.052 |
| loop_track_11mhz | `loop_11mhz.code_error` | 0.2 code | 0.011 | 0.020 | 0.011 |
| model_agree_9mhz, model_agree_11mhz | `loop_*.model_error` | 0.15 code | not measured (no model) | | |
| snr | `model.snr_db` | 80 dB | not measured (no model) | | |
| logic_bench, logic_reset, flow rows | | | not built | | |

An empty cell is a corner at which the locked row is not held, because the specification states that row at the typical corner only. The loop benches also print the mean code, the first packet's polarity and length in clocks, and the taps at release. Every loop run started with the right polarity (I_p from the first input edge to the first Carry, 2.5 to 3.6 clocks). At release the taps depend on which tap `vsum` was preset to: at the same corner, `vlo` lay 7 mV (tt) and 17 mV (slow_cold) higher in the 9 MHz run, preset to `vlo`, than in the 11 MHz run, preset to `vhi`. That points to a few hundred nA flowing through the closed preset switch, which is listed in `signoff/pending`. The comparator offset was measured on the `vhi` comparator. What is not met or not built is listed in `signoff/pending`.

Not run yet: the corner crossings of each block, mismatch of the `vlo` and `vmid` comparators, `.noise` of any block, any extracted netlist, the model, the logic's flow, and transistor benches of a start-phase sweep and of a restart during an I_n pulse. The Icarus test of the logic (`make test`) covers the start-phase sweep, a stopped input and a restart on the logic alone.

## Running it

Two commands set up and run everything on a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `bash .ci/run` | the main job: installs missing packages, builds the logic library, runs the tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make test` | the tests of the measurement code and the Icarus test of the loop logic; ends with `tests: N passed, N failed` |

`signoff` is a tool that the project needs; it comes with the machine image. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints. While designing, `signoff sim signoff/groft.toml BENCH --corner tt` runs one bench.

CI took 2920 s (49 minutes) on 8 cores in a fresh clone with an empty HOME, against an aim of 30 minutes. The seven whole-loop runs set that time: they run side by side, and the longest (9 MHz at slow_cold) took about 44 minutes. `loop_10mhz` runs at tt only, because both of its rows are held at the typical corner; the 9 and 11 MHz loop benches run at every corner.

## Departures from the architecture

- Each half of `isrc_n`, and `isrc_p`, makes its own cascode gate and lowers it while off. With the cascode gates on the shared `vbnc` line, the off half of `isrc_n` conducted backwards into `vsum` at 0.30 V (2.5% of I_n at tt, 10% at fast_hot). So the sources do not use `vbnc` and `vbpc`, and the bias and sources draw about 36 uA at tt against the 18 uA estimate.
- The logic raises `carry_en` at the falling edge where it first sees the synchronised input toggle, so the first Carry falls 2.5 to 3.5 clocks after its input edge (on the third or fourth rising edge). The release comes 3 to 4 clocks after an input edge.
- The I_n pulse is stretched by half a clock with a latch that is open while the clock is low, in place of a falling-edge flip-flop, so the half not selected never glitches when N = 4.
- The loop benches keep the configuration's gear method and reltol of 1e-4, but restore ngspice's default analog truncation tolerance (`set xtrtol=7`), allow steps up to 5 ns and put 1 TOhm from every node to ground. The reasons are in `doc/notes/loop_run_time.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block; `core` and `groft` are the parents |
| `rtl/` | loop logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks, one for each bench of `signoff/groft.toml`, and their measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits, and the pending list |
| `tests/` | tests of the measurement code and the logic |
| `doc/` | the design review table and notes on design failures |
