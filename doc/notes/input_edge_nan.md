# Loop runs stopped on a falling input edge

Two whole-loop runs at slow_cold, with every cell as transistors, stopped with "Timestep too small" and no cause, both partway down a falling edge of `fin`: at 10.8 MHz 94 ns after release, and at 10.5 MHz 0.58 us after release. Runs at 9, 9.5, 9.8, 10.2 and 11 MHz ran through.

We reran the 10.8 MHz case to the stop with the PSP evaluations traced at every Newton iteration.

- The input source was a plain pulse with 1 ns edges. A straight ramp shows no truncation error, so the steps grew along the edge (66, 133 and 204 ps) and the next attempt spanned 0.39 ns, over which `fin` fell from 0.65 to 0.22 V, across the switching point of the NOR2 receiver (0.22 to 0.33 V at slow_cold).
- Newton did not converge on that step. After 57 iterations over the receiver, the internal nodes of FF_in ran away to thousands of volts, and at iteration 89 its PSP devices returned NaN.
- ngspice retries a failed step from the last iterate, so every shorter retry started from NaN, down to the smallest step. A NaN fails the convergence test without naming a node, hence "cause unrecorded".
- FF_in is held in reset until release, which is why only edges after release were hit. Both stops came on falling edges, where the receiver's output falls and opens FF_in's master latch; we did not look further into why rising edges were spared.

No bridge or d_cosim event took part: the last digital event before the stop was a clock edge 5 ns earlier.

The input is now the same trapezoid written as a PWL source with a breakpoint every 0.25 ns along each edge, so the steps across the receiver's switching point stay short. The accuracy settings are unchanged. The new source differs from the pulse by under 1e-13 V, and the 9 MHz slow_cold run printed the same figures with either source (43 Carry events, mean code 2.3438), with 1.6% more timepoints.
