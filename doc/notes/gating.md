# Gating

Gating turns the levels of the loop logic into the edges that set charge. It holds only kit standard cells, all of the smallest drive that meets their load, because the whole macro has 3 uA of power-down leakage. The internal clock runs only while `run` is high, and every flip-flop that sets charge is cleared while `run` is low or `pd` is high.

| Port | Dir | Meaning |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V and ground |
| `clk` | in | 84 MHz bench clock |
| `fin` | in | sensor square wave, through 1 kOhm with finite edges |
| `pd` | in | power-down, high active |
| `run` | in | from the logic, enables the clock gate and releases the flip-flops |
| `carry_en`, `dn_en`, `sample_en`, `half` | in | levels from the logic |
| `up` | out | FF_in XOR FF_carry, switch input of `isrc_p` |
| `dn_a`, `dn_b` | out | 3.5-clock I_n pulse, switch inputs of the `isrc_n` halves |
| `strobe` | out | comparator clock, from Carry + 0.5 to Carry + 1 |
| `xin` | out | monitor flop toggled by every rising input edge while `pd` is low |

## Structure

The block is written as two subcircuits under one parent. `gating_drive` holds the cells that make the edges seen by the core (the `fin` receiver, the XOR that makes `up`, the ORs that make `dn_a` and `dn_b`, and the strobe gate with its buffer). `gating_sequential` holds everything else: the clock receiver, the resets, the clock gate, the flip-flops and latches, and the gates in front of them. The loop runs at 9 and 11 MHz replace `gating_sequential` by its twin (`doc/twin.md`).

- Receivers. `clk` and `fin` each enter a NOR2 with `pd`. The clock passes a second NOR2 with `pd`, so the internal clock is low in power-down, and the input passes an inverter.
- Clock gate. An `lgcp_1` enabled by `run` feeds a `buf_2` that drives the internal clock (`gclk`). `run` changes on a falling edge, while the gate latch is open.
- Resets. `rst_n` = `run` and not `pd` clears FF_in, FF_carry, the sample flop and every I_n flip-flop and latch. The `xin` monitor is cleared by `pd` alone.
- Phase detector. FF_in toggles on rising input edges. FF_carry toggles on rising `gclk` edges where `carry_en` is high. `up` is their XOR.
- I_n pulse. Each half has its own rising-edge flop (`dn_en` and not `half`, `dn_en` and `half`), which is high from Carry to Carry + 3, and a latch open while `gclk` is low, which copies it half a clock later. Their OR is high from Carry to Carry + 3.5. Since `half` is sampled with `dn_en` at Carry, the half not selected never glitches when the next Carry follows after only 4 clocks.
- Strobe. A flop samples `sample_en` at Carry, and `strobe` = sample and not `gclk` through a `buf_4` for the 45 fF of three comparators.

## Figures

The development bench `benches/dev/gating.sp` (`make gating-cost`) drives the logic levels from bench sources through kit cells, with Carry events on clocks 8 and 12 of every 12 (N alternates between 4 and 8) and a 14 MHz input. Delays run from the bench clock or input crossing half the supply to the output crossing half the supply. Clock counts run from the bench clock edge at Carry. The power-down figures are taken 0.1 to 0.2 us after `pd` rises, with clock and input still running.

| Figure | Meaning | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `ip_off_delay_ns` | Carry to `up` falling | 0.64 | 1.03 | 0.45 |
| `ip_on_delay_ns` | input edge to `up` rising | 0.51 | 0.84 | 0.35 |
| `xin_delay_ns` | input edge to `xin` | 0.47 | 0.78 | 0.32 |
| `in_on_delay_a_ns`, `_b_ns` | Carry to `dn_a`, `dn_b` rising | 0.62 | 1.00 | 0.44 |
| `in_off_clocks_a`, `_b` | Carry to `dn_a`, `dn_b` falling | 3.550 | 3.580 | 3.536 |
| `handover_gap_ns` | `dn_b` falling to `dn_a` rising after N = 4 | 5.98 | 6.00 | 5.97 |
| `in_other_max_v` | half not selected, highest level | 0.00002 | 0.00001 | 0.00005 |
| `strobe_on_clocks` | Carry to `strobe` rising | 0.542 | 0.567 | 0.530 |
| `strobe_off_clocks` | Carry to `strobe` falling | 1.041 | 1.067 | 1.029 |
| `up_pd_max_v` | `up` in power-down, highest level | 0.000001 | 0.000001 | 0.00002 |
| `ipd_gating_na` | gating supply current in power-down | 45 | 25 | 1003 |
| `timepoints_per_clock` | accepted timepoints, 0.1 to 0.6 us | 224 | 223 | 221 |
| `cpu_s_per_us` | analysis seconds per simulated microsecond | 336 | 419 | 289 |

At fast_hot gating leaks 1.0 uA in power-down, a third of the 3 uA that the macro's power-down budget leaves for leakage. It is spread over about 340 minimum-length transistors of the kit cells, so only fewer cells would lower it.

## Simulation cost

Every transistor is evaluated at every timepoint, whether its node moves or not, so the cost follows the device count times the timepoints. Gating takes about 220 timepoints per clock with `run` high and about 250 during the wait with the clock gated. At slow_cold that is 419 s of analysis per simulated microsecond for gating alone, about 22 ms per timepoint for some 360 transistors with the bench cells. A 9 MHz loop run with 45 Carry events is about 5 us after release, so gating alone would need about 35 minutes for it, against the 15 minutes that the architecture allows for the whole loop.

The cosim deck also shows that the 192-clock wait is not cheap, because the receivers, the clock gate and the input flip-flops keep the timestep short although the internal clock stops. It ran at about 300 s per microsecond at tt before release.

## Logic through d_cosim

`tests/cases/cosim_gating.sp` runs the loop logic from `build/cosim/groft_loop_cosim.so` (`make cosim`) into gating, with `q` fixed at code 1 and a 10.5 MHz input, which is exactly 8 clocks, so the open loop keeps N = 8 in step with the input. Levels leave d_cosim through `dac_bridge` and kit buffers, and `clk`, `pd`, `xin` and `q` enter it through `adc_bridge`, every delay set to 10 to 100 ps. It is a deck for `signoff sim` (it names the library through `$ROOT`). At slow_cold the release came at 2.42 us, the third and fourth Carry events after it took halves b and a, and the charge edges landed on the same clock edges as in the development bench (I_p off 1.03 ns and I_n on 1.00 ns after the Carry clock, I_n off at 3.580 clocks, strobe at 0.567 and 1.067 clocks). The first Carry fell 2.65 clocks after its input edge.
