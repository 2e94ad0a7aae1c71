# Run time of the whole-loop benches

The first 10 MHz loop run at tt, with the configuration's reltol of 1e-4, had not finished its 7 us after 24 minutes. Three things made it slow:

- ngspice lowers trtol to 1 for the whole circuit as soon as an XSPICE device is present.
- A `.tran` step of 0.25 ns also capped the largest step at 0.25 ns, about 48 points a clock.
- Every one of the about 550 PSP devices is evaluated at every Newton iteration, 5 ms an iteration, and the runs took about 5 iterations a point.

Gating the internal clock does not make the 192-clock wait cheap, because the cost is per timepoint, and the clock receiver still sets the step.

We measured 0.6 us of the wait on the same netlist with each change (tt, one thread):

| Settings | Points | CPU s |
|---|---|---|
| reltol 1e-4, trtol 7 | 5778 | 189 |
| reltol 1e-3, trtol 1 | 5230 | 155 |
| reltol 1e-3, trtol 7 | 3817 | 104 |
| reltol 1e-3, trtol 7, largest step 5 ns | 2139 | 66 |

KLU in place of the default solver saved nothing worth its risk, since the device evaluation takes 90% of the time.

With reltol at 1e-3 and gear, the full runs stopped with "timestep too small": at 1.45 us (10 MHz, tt), 1.69 us (11 MHz, fast_hot, trouble at node `iref`) and 2.50 us (9 MHz, slow_cold, just after release). `rshunt=1e12` carried the tt run through, but not the other two. We reran the 11 MHz fast_hot run to 1.8 us with each change:

| Settings (all with largest step 5 ns) | Result | CPU s |
|---|---|---|
| reltol 1e-3, trtol 7, gear, rshunt | stops at 1.69 us | |
| the same with 300 ps bridge edges | stops at 1.69 us | |
| reltol 1e-3, trtol 1, gear, rshunt | runs through | 324 |
| reltol 1e-4, trtol 7, gear | runs through | 374 |
| reltol 1e-3, trtol 7, trap, rshunt | runs through | 148 |

The trapezoidal setting also ran the 9 MHz slow_cold run through (mean code 2.375), but it stopped the 10 MHz tt run at 1.15 us, and in the 11 MHz fast_hot run the logic never released although the input kept toggling. The same 11 MHz fast_hot netlist with gear and reltol 1e-4 released at 2.45 us. We therefore dropped the trapezoidal method and the relaxed reltol. The loop benches keep the configuration's gear and reltol of 1e-4, and set only `rshunt=1e12`, `set xtrtol=7` and a largest step of 5 ns. The bench's logic drivers became resistors in place of kit buffers, which saved 32 devices.

## With the gating twin

The 9 MHz run at slow_cold with the twin took 13.5 minutes on one core while six other runs shared the machine: 2.5 minutes for the delay run of `gating` (then 0.35 us long) and 11 minutes for the loop, against the 10 minutes aimed at. We split the loop run at release by running the same deck to 2.4 us and to 3.4 us:

| Part | Timepoints per clock | Rejected | CPU s per simulated us |
|---|---|---|---|
| the wait, 0 to 2.4 us | 52 | 16% | 50 |
| after release, 2.4 to 3.4 us | 99 | 21% | 125 |

The wait costs what a probe of the analog blocks alone with the bench clock on one inverter cost, so the clock edges set it. After release each Carry adds its switching, the three comparators, and the logic's and the twin's bridge ramps. Two changes did not help enough to keep:

- A larger d_cosim output delay for the twin (50 ps in place of 10 ps), so that its outputs never truncate a step, gave the same timepoints.
- Feeding the strobe gate `gclk` only while `sample` is high, so that the twin's `gclk` ramps stop between Carry events, saved 9% of the run to 3.4 us but would have moved the strobe gate's input away from the real waveform.

The delay run is now 0.21 us long. In the 2-core CI run (commit d64aa21, one core for each bench) the 9 MHz twin bench at slow_cold took 10.8 minutes: 73 s for the delay run with its twin pass and 9.6 minutes for the loop.
