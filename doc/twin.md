# Gating twin

A whole-loop run with every cell as transistors takes 40 to 50 CPU minutes, and nearly all of it goes into the 360 transistors of `gating` at 84 MHz. The loop runs that hold tracking at every corner (`loop_9mhz`, `loop_11mhz`) therefore run `gating`'s sequential logic as a SystemVerilog twin in d_cosim, with the delays of the transistor cells at the same corner. `loop_10mhz`, which holds the main function at typical alone and gives the supply current, keeps every cell of `gating` as transistors, and so does `powerdown`.

## What stays transistors

`gating` is written as two subcircuits. `gating_drive` holds the cells that make the edges the core sees, and stays transistors in every run:

- the `fin` receiver (NOR2 with `pd` and an inverter), whose threshold and the 1 kOhm source set the input edge,
- the XOR that makes `up`, the two OR2 that make `dn_a` and `dn_b`, and the strobe NOR2B with its `buf_4`.

`gating_sequential` holds the clock receiver, the resets, the clock gate, FF_in, FF_carry, the I_n flip-flops and latches, the sample flop, the `xin` monitor, and the gates in front of them. `model/gating_twin.sv` is its twin, and `benches/include/gating_twin.sp` defines a `gating` subcircuit of `gating_drive` and the twin, with the same ports as the transistor `gating`. The bench script puts one or the other in front of the loop deck.

| Twin net | Meaning |
|---|---|
| `clk`, `fin_i`, `pd`, `run`, `carry_en`, `dn_en`, `sample_en`, `half` | inputs, through an `adc_bridge` at half the supply (10 ps) |
| `ff_in`, `ff_carry` | into the `up` XOR |
| `rise_a`, `hold_a`, `rise_b`, `hold_b` | into the `dn_a` and `dn_b` OR2 |
| `sample`, `gclk` | into the strobe NOR2B |
| `xin` | the macro's `xin` port |

Each twin output passes a `d_buffer` with its own rising and falling delay and a `dac_bridge` with its own rising and falling ramp. `run` reaches the twin through a `d_buffer` with the reset release delay. A kit inverter loads each analog net for every input pin of a replaced cell that hung on it (15 in all), so every kept cell and every logic driver sees its real load.

## Delays at the corner

Every twin run first runs `gating` as transistors at its own corner, on 0.21 us of levels as the logic drives them (two Carry events 4 clocks apart and a 14 MHz input), and reads from that run:

- for each twin output and each direction, the mean delay from its reference edge (the bench clock rising or falling, or `fin_i` rising) to the output, both at half the supply,
- the 20 to 80% time of each output edge, over 0.6, as the length of the `dac_bridge` ramp,
- the reset release, from `run` rising to `rst_n` rising.

The `d_buffer` delay is the measured delay less the input bridge, the d_cosim delay and half the ramp. A ramp crosses half the supply when the cell's output does, but a kept gate switches at its own threshold, where the two waveforms differ. At slow_cold that left the twin's clock edges 10 to 20 ps early at the kept gates' outputs. The script therefore runs the twin once more on the same levels and takes the mean difference of each kind of output edge off the twin output that makes it (`up` rising from FF_in, `up` falling from FF_carry, `dn_a` and `dn_b` rising from `rise_a` and `rise_b`, falling from `hold_a` and `hold_b`, `strobe` from `gclk`, and `xin` itself). Every run prints the delays, edges and trims that it used (`twin_NODE_DIRECTION_ps`, `_edge_ps`, `_trim_ps`). Nothing is read from another bench or a committed table.

The twin does not time the clearing of its flip-flops when `pd` rises or `run` falls. Those edges set no packet in lock, and a restart presets `vsum` to a tap anyway.

## The gating bench

`gating` (in `signoff/groft.toml`, every corner) runs the delay run and its trim, then drives the transistor cells and the twin with the same 0.95 us of levels: Carry events that follow a 10.2 MHz input 1 to 6 clocks after each edge, so that N takes the values 12, 4, 13, 5, 9 and 7, then `pd` high with clock and input running. It pairs the edges of `up`, `dn_a`, `dn_b`, `strobe` and `xin` before `pd` rises and prints, for each kind of edge, the count, the mean signed difference (twin less transistors) and the largest. The rows `twin_edge_mean` (within 20 ps) and `twin_edge_largest` (within 100 ps) hold the worst kind. The transistor run also gives the glitch count (`gating_glitches`, none allowed), the highest level of the I_n half not selected (`gating_half_select`, at most 0.12 V), and the power-down levels and current of `gating` alone.

The figures below come from the `gating` bench in the 8-core CI run at commit ad81230 (times in ps, twin less transistors). Every kind of edge kept its mean within 4.9 ps and its largest difference within 6.1 ps, against the rows' 20 and 100 ps. The trims of that run were largest at slow_cold, where `gclk` rising took 22.9 ps and `rise_a` rising 13.6 ps. At fast_hot none exceeded 6 ps.

| Edge | Count | Mean, tt | Largest, tt | Mean, slow_cold | Largest, slow_cold | Mean, fast_hot | Largest, fast_hot |
|---|---|---|---|---|---|---|---|
| `up` rising | 8 | 0.34 | 2.04 | 0.78 | -3.39 | 0.03 | -2.73 |
| `up` falling | 7 | -3.48 | -6.02 | 2.15 | 3.68 | -0.35 | -1.31 |
| `dn_a` rising | 3 | -1.42 | -3.40 | 4.86 | 5.04 | -0.35 | -0.46 |
| `dn_a` falling | 3 | 0.55 | 2.44 | 2.53 | 3.44 | -1.62 | -2.74 |
| `dn_b` rising | 4 | -4.65 | -4.92 | -0.20 | -2.15 | 0.06 | 0.68 |
| `dn_b` falling | 4 | -1.68 | -2.41 | -0.67 | -1.94 | 1.47 | 2.50 |
| `strobe` rising | 7 | -0.27 | -0.58 | 0.33 | -2.19 | 1.76 | 2.68 |
| `strobe` falling | 7 | 0.74 | 2.30 | 2.86 | 3.99 | -0.17 | -2.08 |
| `xin` rising | 4 | 0.41 | 2.96 | 0.48 | 1.89 | -0.16 | -2.52 |
| `xin` falling | 4 | -0.27 | -0.36 | 0.05 | 0.10 | -0.03 | -0.05 |

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `glitches` | 0 | 0 | 0 |
| `in_other_max_v` (V) | 0.00002 | 0.00001 | 0.00005 |
| `up_pd_max_v` (V) | 0.000000 | 0.000000 | 0.000020 |
| `strobe_pd_max_v` (V) | 0.000000 | 0.000000 | 0.000017 |
| `xin_pd_max_v` (V) | 0.000000 | 0.000000 | 0.000018 |
| `ipd_gating_na` (nA) | 30.3 | 11.9 | 979.5 |

The power-down current of `gating` alone (`ipd_gating_na`) is averaged over one input period, 50 ns after `pd` rises, with the clock and input still running. At fast_hot it is about a third of the macro's 3 uA leakage budget, as `signoff/pending` lists (`gating_leakage`).

## The 10 MHz comparison

`make twin-10mhz` runs the 10 MHz loop at tt with `gating` as transistors and as the twin, and prints `vsum` at each strobe in both runs and the first Carry event whose code differs. While the codes agree, a constant edge error adds up at every Carry (20 ps of I_p is 0.04 fC, 0.025 mV on 1.6 pF), so the codes may part late without fault. A difference before Carry 9 would point at the twin.

We ran it at commit ecbc54f (`signoff sim benches/dev/twin.toml twin_10mhz --corner tt`, one core, on a machine shared with other runs). It then ran `benches/loop_10mhz.sp`. The target now runs `benches/dev/loop_10mhz.sp`, the same input and stop time without the supply current, because `loop_10mhz.sp` has become a plain deck that includes `gating` as transistors itself. Both runs released at the same time, gave the same taps at release and the same first packet (3.107 clocks), and every one of the 40 Carry events had the same code, so `first_code_difference = 0`. `vsum` at each strobe differed by at most 0.022 mV, with no drift: the difference at strobe 40 was -0.016 mV.

| Form | Carry events | Mean code | Code error | Time |
|---|---|---|---|---|
| transistors | 43 | 1.3750 | 0.0250 | 43.5 min |
| twin | 43 | 1.3750 | 0.0250 | 10.5 min, 1.3 of them for the delay run |

The twin run also prints a supply current, 52.2 uA against 70.9 uA with the transistor cells. It lacks the sequential cells and the clock tree of `gating`, about 19 uA, which is why `supply_current` comes from `loop_10mhz` with every cell as transistors.

## Loop runs at other frequencies

`make -j6 loop-sweep` runs the loop at 9.5, 10.5 and 10.8 MHz at slow_cold, each with `gating` as transistors and as the twin (`benches/dev/twin.toml`).

We ran it at commit ecbc54f, after the input source gained its breakpoints (`doc/notes/input_edge_nan.md`), all six runs side by side on six cores with another run beside them. Before that change the transistor runs at 10.5 and 10.8 MHz stopped with "timestep too small" 0.58 us and 94 ns after release, while 9.5, 9.8 and 10.2 MHz ran through. Every run now ran through, and each pair gave the same codes.

| Input | Form | Carry events | Mean code | Code error | First packet | Time |
|---|---|---|---|---|---|---|
| 9.5 MHz | transistors | 46 | 1.8438 | 0.0016 | right polarity | 49 min |
| 9.5 MHz | twin | 46 | 1.8438 | 0.0016 | right polarity | 17 min |
| 10.5 MHz | transistors | 43 | 1.0312 | 0.0312 | right polarity | 45 min |
| 10.5 MHz | twin | 43 | 1.0312 | 0.0312 | right polarity | 16 min |
| 10.8 MHz | transistors | 44 | 0.7812 | 0.0035 | right polarity | 44 min |
| 10.8 MHz | twin | 44 | 0.7812 | 0.0035 | right polarity | 16 min |

The times are wall times on a loaded machine, with the delay run of each twin run included.
