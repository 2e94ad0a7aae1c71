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

Every figure below comes from `signoff run signoff/groft.toml` in CI on the schematic netlists (transistors with junction areas and estimated wire loads). No layout exists yet, so no figure is from an extracted layout, and no figure is from a model.

RESULTS_TABLE

## Running it

Two commands set up and run everything on a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `bash .ci/run` | the main job: installs missing packages, builds the logic library, runs the tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make test` | the tests of the measurement code and the Icarus test of the loop logic; ends with `tests: N passed, N failed` |

`signoff` is a tool that the project needs; it comes with the machine image. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints. While designing, `signoff sim signoff/groft.toml BENCH --corner tt` runs one bench.

CI_TIME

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
