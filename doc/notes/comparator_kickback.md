# Comparator kickback with three comparators on vsum

Each comparator draws about 17 fC into each input while it decides. The design review sized each tap at a third of the 2 pF summing capacitor so that `vsum` and the tap move alike. In the `comparator` bench this did not hold. The two comparators far from their taps kick `vsum` with a different amount and timing than the balanced one kicks its tap, and the vhi comparator, which sees the other two with `vsum` well above their taps, needed `vsum` 1.6 to 2.1 mV above its tap to decide 1 (vmid 0.5 mV, vlo 0.1 to 0.25 mV, over tt, slow_cold and fast_hot). A 1 mV overdrive was therefore decided wrongly.

We tried the following before the fix:

- Switches in series with the input-pair drains, so that the tail rests at ground. The kickback fell to about 6 fC and became nearly equal for the three comparators, but its timing still differed and the vhi trip point stayed at 1.8 mV.
- A smaller tap capacitor on vhi. 0.4 pF moved the trip point to -3.9 mV, about 21 mV per pF, which is too steep to hold over corners and layout.
- Transmission-gate sampling switches onto local capacitors. The trip point fell to 0.09 mV at tt, but at slow_cold (1.08 V, -40 C) the decisions at 0.45 and 0.55 V common mode were wrong, which we put down to both switch devices being near threshold there.

Each input now reaches its gate through a 10 kOhm rppd resistor onto a local 0.3 pF MIM capacitor (3.5 ns). During the decision the comparator's own kickback stays on its two local capacitors, equally on both sides, and the other comparators' kickback reaches its gates only after it has decided. The trip points are now 0.08 to 0.19 mV for all three comparators at all three corners. With ideal inputs at slow_cold the delay at 1 mV rose by about 10 % (1.31 to 1.43 ns at 0.45 V common mode).

Note that the filter delays what the comparator sees. With `vsum` rising at 1 mV/ns until Carry and falling at 1.14 mV/ns from Carry to the strobe, as in the loop, the vhi comparator at tt tripped with `vsum` 2.4 mV below its tap instead of 0.17 mV above it. The three filters are equal, so all thresholds move together, which the loop sees as a small shift of `vsum`.

The kickback also leaves each tap about 1 mV high for longer than the 8 clocks between strobes, since the ladder recovers slowly. The `comparator` bench therefore corrects `vsum` in a second pass, and drives it through 1 kOhm rather than 5 kOhm, because through 5 kOhm `vsum` and the input filters were still creeping and the gates saw 0.89 mV where the pins saw 1 mV.
