# Start and restart on transistors

The Icarus logic test sweeps the input phase at release and restarts the loop after a stopped input, on a behavioural core. These two cases of the second plan reading (S1 and S2 in `doc/design_review.rst`) are also run as whole loops on transistors. They take 10 to 20 CPU minutes each, too long for CI, so they are make targets whose results are recorded here. Both run at tt, with the core, bias and ladder as transistors and `gating` with its sequential cells as the twin, as in `loop_9mhz` and `loop_11mhz`. The configuration is `benches/dev/start.toml`, where each variant is a corner of typical process, supply and temperature with its own parameters.

## Input phase at release

`make -j8 start-sweep` runs the 9 MHz loop (`benches/dev/loop_start.sp`) with the input delayed by 3.3 ns plus k/8 of an input period, k = 0 to 7, so that the first input edge after release falls at eight phases against the clock and against `ready`. Every run must start with I_p turned on by the first input edge and off by the first Carry, and lock.

Run of 2026-12-21 at 8bb7918, on the schematic core (before the core was drawn):

| k | First packet polarity | First packet, clocks | Carry events | `code_error` | `vsum` after release, V |
|---|---|---|---|---|---|
| 0 | 1 | 3.36 | 44 | 0.010 | 0.417 to 0.480 |
| 1 | 1 | 3.19 | 43 | 0.010 | 0.410 to 0.478 |
| 2 | 1 | 3.02 | 43 | 0.010 | 0.416 to 0.477 |
| 3 | 1 | 2.86 | 43 | 0.010 | 0.417 to 0.476 |
| 4 | 1 | 2.69 | 43 | 0.021 | 0.411 to 0.474 |
| 5 | 1 | 2.86 | 44 | 0.010 | 0.417 to 0.476 |
| 6 | 1 | 2.69 | 44 | 0.021 | 0.411 to 0.475 |
| 7 | 1 | 3.53 | 44 | 0.021 | 0.415 to 0.481 |

Every phase started with the right polarity and locked, with the mean code over Carry events 9 to 40 within 0.021 code of 84 MHz / 9 MHz - 7 (the row allows 0.15). At release `vlo` lay between 452.58 and 452.75 mV in all eight runs. The sweep passed, so `start_bench` is no longer listed in `signoff/pending`.

## Loss of lock during an I_n pulse

`make -j3 restart` runs the 10 MHz loop (`benches/dev/loop_restart.sp`) and clamps the input low through 10 Ohm from `stop_at` to `resume_at`, both inside a low phase of the input, so that no edge is cut. Lock is lost 12 clocks after the last input toggle, and the three variants put that moment at three Carry phases, one input period apart. Each run must lose lock while an I_n half is on, turn I_n off within a clock of `run` falling, hold `vsum` on its preset tap, and lock again after the input returns, without a new wait for `ready`. The figures after the second release come from `benches/lib/loop_figures.tcl` with the release count 2.

Run of 2026-12-21 at 8bb7918, on the schematic core. The deck then printed the level of `dn_a` plus `dn_b` at the loss as `in_on_at_loss`; it now prints it as `in_at_loss_v`.

| Variant | Stop, resume (us) | Loss (us) | `dn_a` + `dn_b` at the loss | Highest after the loss | `vsum` minus `vmid` before the second release | Carry events after it | `code_error` | First packet |
|---|---|---|---|---|---|---|---|---|
| stop0 | 4.47, 5.07 | 4.578 | 1.2 V | 0.17 uV | -0.039 mV | 46 | 0.025 | 1, 3.32 clocks |
| stop1 | 4.57, 5.17 | 4.673 | 1.2 V | 0.16 uV | -0.031 mV | 45 | 0.006 | 1, 2.92 clocks |
| stop2 | 4.67, 5.27 | 4.780 | 1.2 V | 0.17 uV | -0.038 mV | 44 | 0.006 | 1, 3.51 clocks |

In all three the loss came while an I_n half was on, and I_n was off from one clock after `run` fell until the second release. `vsum` sat within 0.04 mV of `vmid` before the second release, and the loop locked again with the right first packet and a mean code within 0.025 code of 1.4. The case passed, so `restart_bench` is no longer listed in `signoff/pending`.
