# GROFT datasheet

GROFT (Gated Resonator-Output Frequency Transducer) is the analog hard macro of a resonant-sensor interface. It turns the sensor oscillator's 9 to 11 MHz square wave into a second-order noise-shaped 2-bit code stream at 84 MHz, and its decimation filter in logic turns that stream into frequency samples at 100 kS/s. It is a delta-sigma PLL on IHP SG13G2 with sg13_lv devices. Between readings it sleeps, and it raises `ready` 192 clocks (2.29 us) after power-down is released.

```
            +---------+  up       +-------------------------------+
 fin ──1k──>|         |---------->| isrc_p (2.000 uA)             |
 clk ──────>| gating  |  dn_a/b   | isrc_n (2 x 2.286 uA halves)  |──┐
 pd ───────>|         |---------->|      vsum ── 0.57 pF cap_cmim |  │ q[2:0]
            |  FF_in  |  strobe   | 3 x comparator (StrongARM)    |──┼──> groft_loop ──> code, valid
            | FF_carry|---------->| preset switches               |  │         │
            +---------+           +-------------------------------+  │         v
   xin <────────┘  ^                   ^ vlo vmid vhi     ^ bias      │   groft_decimator ──> sample
                   │               +---------+       +---------+     │   (100 kS/s)
    carry_en, dn_en, sample_en,    | ladder  |<-ilad-|  bias   |<── iref (10 uA), pd
    half, run, preset[2:0] <────── +---------+       +---------+
```

## Operation

Each rising input edge toggles FF_in and each Carry toggles FF_carry. Their XOR turns the positive source I_p on from the input edge until the Carry, and every Carry turns one half of the negative source I_n on for 3.5 clocks. Both work into the summing node `vsum`. Half a clock after each Carry three StrongARM comparators compare `vsum` with the ladder taps `vlo`, `vmid` and `vhi`. The code c is the number of taps above `vsum`, and the logic loads its counter so that the next Carry follows N = 7 + 2c[n] - c[n-1] clocks later (4 to 13). In lock the mean code is 84 MHz / f_in - 7: 2.333 at 9 MHz, 1.400 at 10 MHz and 0.636 at 11 MHz.

When `pd` falls the biases wake, the logic counts clocks over 8 input periods, presets `vsum` onto the tap that suits the input frequency, and raises `ready` after 192 clocks. It then releases the phase detector on an input edge and takes the next edge as the first one. The first Carry follows on the third or fourth rising clock edge after it. If the count of input edges less Carry events leaves -1 to +1, or 12 clocks pass without an input edge, the logic holds `valid` low and starts again from the preset.

The macro holds no feedback amplifier and no self-biased block. Its bias copies the reference current `iref` from the bench through cascode mirrors, and its only loop is the delta-sigma loop itself, whose tracking the loop benches show. It therefore has no stability or start-up figure.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | analog supply, 1.08 to 1.32 V, and ground |
| `fin` | in | sensor square wave, 9 to 11 MHz, through 1 kOhm with finite edges |
| `clk` | in | 84 MHz clock; keeps running in power-down |
| `iref` | in | 10 uA reference current sunk into the macro; blocked in power-down |
| `pd` | in | power-down, active high |
| `q[2:0]` | out | comparator decisions, valid from Carry + 0.5 clock + 3 ns to the next strobe |
| `xin` | out | monitor flip-flop, toggled by each input edge while `pd` is low |
| `carry_en`, `dn_en`, `sample_en`, `half`, `preset[2:0]`, `run` | in | levels from the loop logic |
| `code[1:0]`, `valid`, `ready` | logic out | the code stream, one `valid` clock per Carry, and `ready` |
| `sample[23:0]`, `sample_valid` | logic out | decimation filter output, signed, 100 kS/s |

`sample` is zero for a 10 MHz input and rises by 358400 LSB per MHz (2.79 Hz per LSB). A new sample is marked by `sample_valid` every 840 clocks on average; each waits for the first Carry past its desired time, so the spacing moves by up to one Carry period.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Clock | 84 MHz |
| Input | 9 to 11 MHz square wave through 1 kOhm |
| Reference current | 10 uA |

The corners are tt (27 C, 1.2 V), slow_cold (ss, -40 C, 1.08 V, resistors and MIM capacitors at their worst case) and fast_hot (ff, 125 C, 1.32 V, best case).

## Results

The figures come from the CI run at commit d4f484c (`bash .ci/run` in a fresh clone on 8 cores, with an empty HOME). The netlist column gives the level of each figure: "extracted core" is the capacitance extraction of the drawn core with the bias, ladder and gating on the schematic, "schematic" has junction areas and estimated wire loads, and "model" is the real-number model with its parameters from block runs at the same corner. An empty cell is a corner at which the specification does not hold that row. The rows `twin_edge_mean` to `gating_half_select` are the project's own checks of the gating twin.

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

The comparator offset sigmas of the three comparators are 3.11 mV (`vlo`), 4.72 mV (`vmid`) and 4.48 mV (`vhi`). Each is the sigma of 30 mismatch samples, so it stands for about 0.80 to 1.34 times its value (the 95 % interval of chi-square with 29 degrees of freedom). The intervals are 2.5 to 4.2 mV (`vlo`), 3.8 to 6.3 mV (`vmid`) and 3.6 to 6.0 mV (`vhi`). Each comparator decides 1 mV within these times on the extracted core (`comparator`):

| Comparator | tt | slow_cold | fast_hot |
|---|---|---|---|
| `vlo` | 0.661 ns | 1.191 ns | 0.503 ns |
| `vmid` | 0.540 ns | 1.036 ns | 0.412 ns |
| `vhi` | 0.501 ns | 1.047 ns | 0.368 ns |

At the corner crossings the slowest is the `vlo` comparator at ss, 1.08 V, -40 C with the passives low, 2.12 ns (`doc/crossings.md`).

## Model

`model/groft_model.sv` is a real-number model of the analog macro, run in Icarus with the unchanged loop logic and the twin of `gating`'s sequential cells. Between events it integrates the charge of the sources on the summing capacitance. Every parameter comes from block simulations at the same corner, on the extracted core where the core is drawn:

| Parameter | Block simulation |
|---|---|
| Summing capacitance | the ramp of a known 2 uA on the core, with the comparators' input filters behind their resistors |
| I_p on-value and switching charge, at `vsum` 0.30 and 0.78 V | packets of 2 and 6 clocks with `vsum` held |
| I_n on-value, charge by the strobe and rest of the packet, per half, at 0.30 and 0.78 V | one packet of each half with `vsum` held |
| Taps | the ladder with the three comparators strobing on it, each tap just before the strobes |
| Comparator delay | strobe to `q` in the ramp run |
| Comparator trip points | a search on each tap after the ramp, in the same run (below) |
| `vsum` and the preset tap at release, and the tap's return | the preset move at the run's own timing, in a short run of bias, ladder and core |
| Comparator input filter | the step response of one filter's resistor and capacitor |
| Comparator noise | `.noise` of the input pair and filters, an estimate (below) |
| Gating delays (`fin` to `up` and `xin`, clock to `up`, `dn_a`, `dn_b` and `strobe`) | the transistor delay run of `gating` |
| Wake time | the wake-up deck |

The comparator noise is an estimate from `.noise`. ngspice has no periodic noise analysis and its devices are silent in transient, so the input-referred density of the input pair and filters is read at 10 MHz, with the tail on and the drains held, and taken over the noise bandwidth of an integration as long as the decision, 1 / (2 t_d). The model draws the noise from a seeded generator.

Each comparator's trip point is its filter node less its tap, read 0.2 ns before the strobe rises, at which its decision changes. This is what the model compares: its filtered `vsum` against the tap plus the offset. After the capacitance ramp, `vsum` is held on a copy of each tap in turn (a transconductor that draws nothing from the ladder) and let go a clock before the first of 8 strobes. A clock after each decision a charge packet moves `vsum` against it, each packet 0.62 of the one before. The trip point is the mean of the highest input decided low and the lowest decided high, and the bench fails if these lie more than 0.2 mV apart.

At release the preset switch leaves `vsum` at the tap's value of that moment, and its own charge kicks the tap as it opens, so `vsum` and the tap part by a few mV (`doc/notes/preset_release_kick.md`). A short model run gives the tap that the count picks and the times of the move and the release. A block run then repeats that move on the extracted core at the same timing, and gives `vsum` and the tap 3 ns after release, each less the tap's final value, and the time constant of the tap's return. The model sets `vsum` to the settled tap plus the first, and that comparator's threshold follows the settled tap plus the second times exp(-t / tau). At 10 MHz the count keeps `vmid`, on which the preset sits from power-down, so there is no move and both shifts are zero.

The 8 input phases of the model bench move the first input edge by j/8 of a clock period (j = 0 to 7), because the carrier's timing against the clock is random in use. `make snr-carrier` takes j = 0, 2, 4 and 6.

The parameters that the model bench measured in the CI run at d4f484c (`model`, block runs on the extracted core with the schematic bias, ladder and gating). The loop gain is (I_p / 2 uA) (2 pF / C) (0.1 V / Delta), with I_p at `vmid` and Delta half the span of the outer taps, against the design band of 1.0 to 1.6 (architecture, Budgets).

| Parameter | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Summing capacitance with filters | pF | 1.584 | 1.733 | 1.439 |
| Filter capacitance on vsum | pF | 0.9531 | 1.046 | 0.8663 |
| One filter's time constant | ns | 3.165 | 3.781 | 2.642 |
| I_p at vsum 0.30 V | uA | 1.999 | 1.934 | 2.102 |
| I_p at vsum 0.78 V | uA | 1.997 | 1.93 | 2.099 |
| I_p switching charge per packet, 0.30 V | fC | -5.3 | -5.962 | -3.876 |
| I_p switching charge per packet, 0.78 V | fC | -5.362 | -6.031 | -3.934 |
| I_n half A at 0.30 V | uA | 2.278 | 2.221 | 2.335 |
| I_n half A at 0.78 V | uA | 2.292 | 2.234 | 2.358 |
| I_n half B at 0.30 V | uA | 2.278 | 2.222 | 2.335 |
| I_n half B at 0.78 V | uA | 2.292 | 2.235 | 2.357 |
| I_n half A charge by the strobe beyond its on-value, 0.30 V | fC | -8.407 | -8.768 | -7.905 |
| I_n half A rest of the packet beyond its on-value, 0.30 V | fC | 1.114 | 1.259 | 1.411 |
| vlo, just before the strobes | V | 0.4521 | 0.4797 | 0.4276 |
| vmid | V | 0.5525 | 0.5863 | 0.5225 |
| vhi | V | 0.6531 | 0.6932 | 0.6173 |
| Trip point of the vlo comparator against its tap | mV | 0.4817 | 0.2951 | 0.5542 |
| Trip point of the vmid comparator | mV | 0.4946 | 0.471 | 0.6953 |
| Trip point of the vhi comparator | mV | 0.7128 | 0.6179 | 0.8066 |
| Comparator delay, strobe to q | ns | 0.3482 | 0.5252 | 0.3275 |
| Comparator input noise sigma (.noise estimate) | mV | 0.7268 | 0.5444 | 0.8353 |
| fin to up | ns | 0.5438 | 0.8981 | 0.3663 |
| clock to up | ns | 0.6472 | 1.044 | 0.4599 |
| clock to dn_a rising | ns | 0.6219 | 1.001 | 0.4384 |
| falling clock to strobe rising | ns | 0.505 | 0.7986 | 0.3615 |
| Wake time | ns | 666.6 | 776.3 | 647.4 |
| Loop gain k over nominal (`loop_gain`) |  | 1.255 | 1.044 | 1.538 |

The SNR of the model's code stream for the test signal (10 MHz carrier, 12 kHz message, 500 kHz deviation, 2^17 Carry events, 25 kHz band, the message's harmonics left out), at each offset of the first input edge, from the same run:

| Offset (eighths of a clock) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Worst | Median |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 89.51 | 88.72 | 91.31 | 92.16 | 82.89 | 90.49 | 90.90 | 85.03 | 82.89 | 90.00 |
| slow_cold | 88.87 | 81.94 | 86.37 | 86.25 | 82.19 | 89.35 | 85.95 | 83.81 | 81.94 | 86.10 |
| fast_hot | 90.01 | 90.85 | 90.26 | 90.59 | 91.82 | 86.39 | 90.13 | 89.02 | 86.39 | 90.20 |

The loop benches took these figures of the preset tap at release from their own block runs, with the trip points above (`loop_9mhz` presets `vlo`, `loop_11mhz` presets `vhi`). `vsum` and the tap are given just after release, and the tap returns to its settled value with the time constant given:

| Run | Corner | `vsum` at release | Tap just after release | Tap's return | First Carry events shared with the transistors |
|---|---|---|---|---|---|
| `loop_9mhz` | tt | 452.03 mV | 447.81 mV | 70 ns | 5 |
| `loop_9mhz` | slow_cold | 483.22 mV | 476.78 mV | 71 ns | 5 |
| `loop_9mhz` | fast_hot | 427.48 mV | 422.77 mV | 63 ns | 9 |
| `loop_11mhz` | tt | 653.23 mV | 645.95 mV | 60 ns | 27 |
| `loop_11mhz` | slow_cold | 693.28 mV | 686.44 mV | 62 ns | 15 |
| `loop_11mhz` | fast_hot | 617.43 mV | 609.24 mV | 53 ns | 27 |

After the shared events the two code streams may part while their mean codes still agree. The mean codes over Carry events 9 to 40 agreed exactly at every corner.

With each comparator's offset drawn from its mismatch sigma (3.11, 4.72 and 4.48 mV at tt, from `comparator_offset` in the same CI run) and added to its measured trip point, `make snr-mismatch` at d4f484c gave at tt:

| Seed | `vlo` offset | `vmid` offset | `vhi` offset | Worst of 8 offsets | Median |
|---|---|---|---|---|---|
| 1 | 0.54 mV | -2.01 mV | -4.15 mV | 85.71 dB | 90.34 dB |
| 2 | -1.94 mV | 0.24 mV | 9.88 mV | 82.30 dB | 88.33 dB |
| 3 | 0.15 mV | 5.20 mV | -2.83 mV | 86.48 dB | 90.55 dB |

These are figures of this datasheet, not rows. The three seeds lie between 0.6 dB below and 3.6 dB above the figure with the measured trip points alone (82.89 dB).

The switching charges are the charge that a packet delivers beyond its on-value times the width of its select at the core's input. Their negative sign is mostly the sources' turn-on delay.

## Curves

The curves are drawn by `make plots` (`tools/datasheet_plots.py`) from the run folders of the CI run named under Results, from `make snr-carrier` at 67c219a and from `make comparator-sweep` at dd3e144.

![I_p and I_n pulses](plots/source_pulses.png)

I_p and I_n on the extracted core at tt, with `vsum` held at 0.30 and 0.78 V: the last 20 clocks of each pulse deck, the train of packets as in lock.

The spike at each turn-off is the steering switch's edge, which kicks the main source's node through the switch's overlap while the cascode gate moves to its off level, so the cascode passes a little more current for about 0.3 ns before it cuts off. It rises 7.0 uA above the on-value on I_p (9.0 uA in all) and 10.7 uA on I_n (12.9 uA in all) at tt, and carries 0.63 fC and 0.77 fC beyond the on-value; a tail of the other sign follows as the nodes settle. The figures are `spike_ua` and `spike_fc` of `ip_pulse` and `in_pulse` in the CI run (13.5 uA and 0.99 fC on I_p, 17.6 uA and 0.99 fC on I_n at fast_hot). The settling rows are judged from 8 ns after the edge, past the spike, and the model takes its charge in the switching charge of each packet.

![Wake-up](plots/wake.png)

Both sources after `pd` falls, over their final values, at each corner (extracted core, schematic bias).

![Loop after release](plots/loop_release.png)

The code and `vsum` of the 10 MHz loop after release, every cell as transistors, at tt.

![Model spectrum](plots/model_spectrum.png)

The model's code stream for the test signal at tt (first input edge at offset 0), with the 25 kHz band. The message sits at 12 kHz and the shaped noise rises at 40 dB a decade above the band.

![SNR against input timing and carrier](plots/snr.png)

Left: the SNR in 25 kHz at each of the 8 offsets of the first input edge (eighths of a clock), at each corner, from the model bench, with the loop gain of each corner. Right: the worst and median of 4 offsets (0, 2, 4 and 6 eighths of a clock) at five carriers at tt, from `make snr-carrier`:

| Carrier | 9.2 MHz | 9.6 MHz | 10.0 MHz | 10.4 MHz | 10.8 MHz |
|---|---|---|---|---|---|
| Worst of 4 offsets | 91.06 dB | 90.67 dB | 82.89 dB | 89.10 dB | 91.79 dB |
| Median | 91.62 dB | 91.28 dB | 90.21 dB | 89.60 dB | 92.30 dB |

The carrier of 10 MHz is the worst, because 84 / 10 = 8.4 clocks puts the input edges on only five sub-clock phases, so the quantisation error forms tones whose level depends on where the edges fall against the clock.

![Layout of the core](core_layout.png)

The drawn core, 142 x 131 um.

![Comparator decision against overdrive](plots/comparator.png)

The worst decision delay of the three comparators (rising and falling) on the extracted core at tt, from `make comparator-sweep`, which runs the `comparator` deck, with `vsum` let float at each strobe, at 0.3, 1, 3, 10 and 30 mV of overdrive: 0.66 ns at 1 mV, 0.62 ns at 3 mV, 0.58 ns at 10 mV and 0.55 ns at 30 mV, set each time by the `vlo` comparator. At 0.3 mV a comparator decided the wrong way, since the trip points lie 0.48 to 0.71 mV above the taps at tt (Model).

## Open items

These stand in `signoff/pending`:

- `vsum`-dependent charge of the sources is 4.18 fC/V at fast_hot (0.69 on I_p, 3.50 on the worse half of I_n), over the leak budget of 2e-3 of the summing capacitance per Carry, which is 2.9 fC/V on the 1.44 pF of fast_hot (about 0.2 dB of in-band noise by the architecture's estimate). The model takes the measured charge at each corner, and the SNR row holds.
- The preset tap lies 3 to 8 mV under its settled value just after release, because the preset switch kicks it as it opens, and it returns over 53 to 71 ns. The model takes `vsum` and the tap at release from a block run of the same move.
- `gating` leaks 1.0 uA at fast_hot in power-down, a third of the leakage budget; the power-down row is met with 1.69 uA.
- The whole CI takes longer than its 30-minute aim on 8 cores and would not finish in 120 minutes on 2 cores.
