# GROFT datasheet

GROFT (Gated Resonator-Output Frequency Transducer) is the analog hard macro of a resonant-sensor interface. It turns the sensor oscillator's 9 to 11 MHz square wave into a second-order noise-shaped 2-bit code stream at 84 MHz, and its decimation filter in logic turns that stream into frequency samples at 100 kS/s. It is a delta-sigma PLL on IHP SG13G2 with sg13_lv devices. Between readings it sleeps, and it raises `ready` 192 clocks (2.29 us) after power-down is released.

```
            +---------+  up       +-------------------------------+
 fin ──1k──>|         |---------->| isrc_p (2.000 uA)             |
 clk ──────>| gating  |  dn_a/b   | isrc_n (2 x 2.286 uA halves)  |──┐
 pd ───────>|         |---------->|          vsum ── 2 pF cap_cmim |  │ q[2:0]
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

RESULTS_TABLE

## Model

`model/groft_model.sv` is a real-number model of the analog macro, run in Icarus with the unchanged loop logic and the twin of `gating`'s sequential cells. Between events it integrates the charge of the sources on the summing capacitance. Every parameter comes from block simulations at the same corner, on the extracted core where the core is drawn:

| Parameter | Block simulation |
|---|---|
| Summing capacitance | the ramp of a known 2 uA on the core, with the comparators' input filters behind their resistors |
| I_p on-value and switching charge, at `vsum` 0.30 and 0.78 V | packets of 2 and 6 clocks with `vsum` held |
| I_n on-value, charge by the strobe and rest of the packet, per half, at 0.30 and 0.78 V | one packet of each half with `vsum` held |
| Taps | the ladder with the three comparators strobing on it |
| Comparator delay | strobe to `q` in the ramp run |
| Comparator input filter | the step response of one filter's resistor and capacitor |
| Comparator noise | `.noise` of the input pair and filters, an estimate (below) |
| Gating delays (`fin` to `up` and `xin`, clock to `up`, `dn_a`, `dn_b` and `strobe`) | the transistor delay run of `gating` |
| Wake time | the wake-up deck |

The comparator noise is an estimate from `.noise`. ngspice has no periodic noise analysis and its devices are silent in transient, so the input-referred density of the input pair and filters is read at 10 MHz, with the tail on and the drains held, and taken over the noise bandwidth of an integration as long as the decision, 1 / (2 t_d). The model draws the noise from a seeded generator. The comparators' systematic offsets are taken as zero: on the extracted core every comparator decided a 1 mV overdrive correctly at every corner (`comparator`), so they lie under 1 mV.

MODEL_TABLE

## Curves

CURVES

## Open items

OPEN_ITEMS
