# Preset tap at release

With 16 input periods in the period count, `vlo` sat 10.6 mV (tt), 17.1 mV (slow_cold) and 5.4 mV (fast_hot) higher at release in the 9 MHz loop run, preset to `vlo`, than in the 11 MHz run, preset to `vhi`. Moving `vsum` onto the tap shares 2 pF of charge with it, and the count ended only 20 to 40 clocks before `ready`.

## Fix and what it left

The logic now counts 8 input periods, so the preset moves 109 to 124 clocks before `ready` at 9 and 11 MHz. In the CI run at c836b8a (extracted core, `gating` as its twin) the difference fell to 0.003 mV at tt and -0.9 mV at fast_hot, but it is still 3.35 mV at slow_cold (481.97 against 478.62 mV). The same run shows the mirror case on `vhi`, which has 65 kOhm below it: preset to `vhi` in the 11 MHz run, it lay 6.4 mV (tt), 9.9 mV (slow_cold) and 6.0 mV (fast_hot) lower at release than in the 9 MHz run.

## Short bench

`benches/dev/preset_settle.sp` (configuration `benches/dev/preset.toml`) holds `vsum` on `vmid` at the operating point and moves it to `vlo` at 0.1 us, with bias, ladder and core on the schematic, the sources, strobe and other presets off, and no clock (nothing on the core's side of `gating` is clocked while the preset holds). `signoff sim benches/dev/preset.toml preset_settle --corner slow_cold,tt,fast_hot` gave `vlo` above its value at 4 us by:

| After the move | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0.5 us | 8.96 mV | 11.90 mV | 5.46 mV |
| 1.0 us | 1.69 mV | 6.24 mV | 0.68 mV |
| 1.3 us (109 clocks) | 0.62 mV | 4.42 mV | 0.19 mV |
| 2.0 us | 0.06 mV | 1.92 mV | 0.01 mV |
| 3.0 us | 0.002 mV | 0.44 mV | 0.000 mV |

The tail decays with about 0.3 us at tt and 0.85 us at slow_cold, against the 135 to 195 ns (20% longer at slow_cold) that the plan took from the tap's own resistor and capacitors. The charge that `vsum` brings spreads over the whole string with its three tap capacitors and `vsum`'s 2 pF, fed from a current source at the top, so the slowest mode of the string sets the recovery, and at slow_cold it is nearly three times the tt figure. The 4.4 mV at 109 clocks matches the 3.35 mV seen at release in the loop run, where the count ends a few clocks earlier and `vsum` starts from its own level rather than from a settled `vmid`.

Counting fewer periods cannot reach 1 mV at slow_cold inside the 192-clock wait: with the move at the start of the wait, 2.3 us later, the bench still leaves about 1 mV. The shift stays in `signoff/pending` (`preset_tap_shift`) with these figures. A cure needs the tap's recovery itself made faster or the charge shared smaller, for example by parking `vsum` on the likely tap during power-down, which is a change of the start sequence.
