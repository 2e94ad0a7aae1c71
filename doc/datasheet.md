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

The figures come from the CI run at commit 602f72d (`bash .ci/run` in a fresh clone on 8 cores), except the comparator delay, which that run stopped at its time limit and which was rerun afterwards with `signoff sim signoff/groft.toml comparator` at the same commit (marked "rerun"). The netlist column gives the level of each figure: "extracted core" is the capacitance extraction of the drawn core with the bias, ladder and gating on the schematic, "schematic" has junction areas and estimated wire loads, and "model" is the real-number model with its parameters from block runs at the same corner. An empty cell is a corner at which the specification does not hold that row. The rows `twin_edge_mean` to `gating_half_select` are the project's own checks of the gating twin.

| Row | Figure | Limit | Netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| wake_up | `wake.wake_us` | 2 us (stretch 1 us) | extracted core | 0.7093 | 0.8226 | 0.6574 |
| ip_on_settle | `ip_pulse.on_error_pct` | 0.5 % | extracted core | 0.0807 | 0.2477 | 0.1627 |
| ip_off_settle | `ip_pulse.off_residue_pct` | 0.5 % | extracted core | 0.0289 | 0.061 | 0.0857 |
| ip_overshoot | `ip_pulse.overshoot_fc` | 1 fC | extracted core | 0.037 | 0.016 | 0.134 |
| in_on_settle | `in_pulse.on_error_pct` | 0.5 % | extracted core | 0.0629 | 0.1587 | 0.2376 |
| in_off_settle | `in_pulse.off_residue_pct` | 0.5 % | extracted core | 0.2156 | 0.2896 | 0.2018 |
| in_overshoot | `in_pulse.overshoot_fc` | 1 fC | extracted core | 0.0435 | 0.0355 | 0.1314 |
| comparator_delay | `comparator.delay_ns` | 3 ns | extracted core | 0.7951 (rerun) | 1.504 (rerun) | 0.6002 (rerun) |
| supply_current | `loop_10mhz.idd_ua` | 250 uA | extracted core | 71.6 |  |  |
| comparator_offset | `comparator_offset.offset_mv`, sigma of 30 mismatch samples | 6 mV | schematic | 4.02 |  |  |
| powerdown_current | `powerdown.ipd_ua` | 5 uA | extracted core | 0.4069 | 0.09728 | 1.692 |
| loop_typical | `loop_10mhz.code_error` | 0.2 code | extracted core | 0.0062 |  |  |
| loop_track_9mhz | `loop_9mhz.code_error` | 0.2 code | extracted core, twin | 0.0208 | 0.0521 | 0.0208 |
| loop_track_11mhz | `loop_11mhz.code_error` | 0.2 code | extracted core, twin | 0.0114 | 0.0199 | 0.0114 |
| model_agree_9mhz | `loop_9mhz.model_error` | 0.15 code | extracted core, twin, and model | 0.0312 | 0.0625 | 0.0312 |
| model_agree_11mhz | `loop_11mhz.model_error` | 0.15 code | extracted core, twin, and model | 0 | 0 | 0 |
| snr | `model.snr_db` | 80 dB (at least) | model | 81.31 | 75.42 | 83.62 |
| (median, not a row) | `model.snr_median_db` |  | model | 82.21 | 75.76 | 84.45 |
| (decimated, not a row) | `model.snr_decimated_db` |  | model and filter reference | 81.61 | 75.66 | 83.84 |
| twin_edge_mean | `gating.edge_mean_ps` | -20 to 20 ps | schematic, both forms | -4.65 | 4.86 | 1.76 |
| twin_edge_largest | `gating.edge_largest_ps` | -100 to 100 ps | schematic, both forms | -6.02 | 5.04 | -2.74 |
| gating_glitches | `gating.glitches` | 0 | schematic | 0 | 0 | 0 |
| gating_half_select | `gating.in_other_max_v` | 0.12 V | schematic | 0.00002 | 0.00001 | 0.00005 |
| logic_bench | `logic_bench.failures` | 0 | RTL around the model, Icarus | 0 | | |
| logic_reset | `logic_reset.unknown_outputs` | 0 | RTL, Icarus | 0 | | |
| flow_violations | `flow.route_violations` | 0 | stock OpenROAD flow | 0 | | |
| flow_slack_slow | `flow.slack_slow_ns` | 0 ns (at least) | stock OpenROAD flow, slow | 0.305 | | |
| flow_slack_fast | `flow.slack_fast_ns` | 0 ns (at least) | stock OpenROAD flow, fast | 0.0978 | | |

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

The 8 input phases of the model bench move the first input edge by j/8 of a clock period (j = 0 to 7), and `make snr-carrier` takes j = 0, 2, 4 and 6.

The parameters that the model bench measured in the CI run at 602f72d (`model`, block runs on the extracted core with the schematic bias, ladder and gating):

| Parameter | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Summing capacitance with filters | pF | 3.016 | 3.3 | 2.734 |
| Filter capacitance on vsum | pF | 0.9545 | 1.044 | 0.8703 |
| One filter's time constant | ns | 3.169 | 3.775 | 2.654 |
| I_p at vsum 0.30 V | uA | 1.999 | 1.934 | 2.102 |
| I_p at vsum 0.78 V | uA | 1.997 | 1.93 | 2.1 |
| I_p switching charge per packet, 0.30 V | fC | -5.304 | -5.966 | -3.876 |
| I_p switching charge per packet, 0.78 V | fC | -5.367 | -6.037 | -3.965 |
| I_n half A at 0.30 V | uA | 2.278 | 2.221 | 2.335 |
| I_n half A at 0.78 V | uA | 2.292 | 2.234 | 2.358 |
| I_n half B at 0.30 V | uA | 2.278 | 2.222 | 2.335 |
| I_n half B at 0.78 V | uA | 2.292 | 2.235 | 2.357 |
| I_n half A charge by the strobe beyond its on-value, 0.30 V | fC | -8.407 | -8.768 | -7.907 |
| I_n half A rest of the packet beyond its on-value, 0.30 V | fC | 1.113 | 1.258 | 1.411 |
| vlo | V | 0.4513 | 0.4797 | 0.4249 |
| vmid | V | 0.5517 | 0.5864 | 0.5194 |
| vhi | V | 0.6522 | 0.6933 | 0.6141 |
| Comparator delay, strobe to q | ns | 0.4406 | 0.814 | 0.3766 |
| Comparator input noise sigma (.noise estimate) | mV | 0.6462 | 0.4373 | 0.7789 |
| fin to up | ns | 0.5438 | 0.8981 | 0.3663 |
| clock to up | ns | 0.6472 | 1.044 | 0.4599 |
| clock to dn_a rising | ns | 0.6219 | 1.001 | 0.4384 |
| falling clock to strobe rising | ns | 0.505 | 0.7986 | 0.3615 |
| Wake time | ns | 709.3 | 822.6 | 657.4 |

The switching charges are the charge that a packet delivers beyond its on-value times the width of its select at the core's input. Their negative sign is mostly the sources' turn-on delay.

## Curves

The curves are drawn by `make plots` (`tools/datasheet_plots.py`) from the run folders of the CI run named under Results, and from `make snr-carrier`.

![I_p and I_n pulses](plots/source_pulses.png)

I_p and I_n on the extracted core at tt, with `vsum` held at 0.30 and 0.78 V: the last 20 clocks of each pulse deck, the train of packets as in lock.

![Wake-up](plots/wake.png)

Both sources after `pd` falls, over their final values, at each corner (extracted core, schematic bias).

![Loop after release](plots/loop_release.png)

The code and `vsum` of the 10 MHz loop after release, every cell as transistors, at tt.

![Model spectrum](plots/model_spectrum.png)

The model's code stream for the test signal at tt (input phase 0), with the 25 kHz band. The message sits at 12 kHz and the shaped noise rises at 40 dB a decade above the band.

![SNR against input phase and carrier](plots/snr.png)

Left: the SNR in 25 kHz at each of the 8 input phases, at each corner, from the model bench. Right: the worst and median of 4 input phases at five carriers at tt, from `make snr-carrier`. The carrier of 10 MHz is the worst, because 84 / 10 = 8.4 clocks puts the input edges on only five sub-clock phases, so the quantisation error forms tones.

![Layout of the core](core_layout.png)

The drawn core, 142 x 131 um.

![Comparator decision against overdrive](plots/comparator.png)

The worst decision delay of the three comparators (rising and falling) on the extracted core at tt, from `make comparator-sweep`, which runs the `comparator` deck at 0.3, 1, 3, 10 and 30 mV of overdrive: 0.80 ns at 1 mV, 0.74 ns at 3 mV, 0.69 ns at 10 mV and 0.66 ns at 30 mV. At 0.3 mV one comparator decided the wrong way, so its systematic offset lies between 0.3 and 1 mV.

## Open items

These stand in `signoff/pending`:

- The SNR row misses at slow_cold (75.4 dB against 80 dB in the model); the figure moved by 11 dB with the timing of the model's clock, and the cause is not yet found (`doc/notes/snr_slow_cold.md`).
- `vsum`-dependent charge of the sources is 4.19 fC/V at fast_hot, over the 4 fC/V budget (about 0.1 dB of in-band noise).
- The preset taps sit a few mV off at release, because the ladder string recovers slowly after `vsum` moves onto a tap. The model takes `vsum` and the tap at release from a block run of the same move.
- `gating` leaks 1.0 uA at fast_hot in power-down, a third of the leakage budget; the power-down row is met with 1.69 uA.
- No planted circuit fault yet moves a model figure out of its row.
- The whole CI takes longer than its 30-minute aim on 8 cores and would not finish in 120 minutes on 2 cores.
