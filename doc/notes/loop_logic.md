# Loop logic

`groft_loop` runs every register on the falling edge of `clk`, so each level it drives is settled half a clock before the gating flip-flops take it on the rising edge. `pd` high resets every register at once. Its release passes through two flip-flops, and those two edges count towards the 192-clock wait.

| Port | Dir | Meaning |
|---|---|---|
| `clk` | in | 84 MHz bench clock |
| `pd` | in | power-down, asynchronous reset |
| `xin` | in | monitor flop from gating, toggled by every rising input edge |
| `q[2:0]` | in | comparator decisions, q[i] = 1 when `vsum` is above tap i |
| `carry_en`, `sample_en` | out | one clock, from Carry - 0.5 to Carry + 0.5 |
| `dn_en` | out | three clocks, from Carry - 0.5 to Carry + 2.5 |
| `half` | out | I_n half for the next Carry, changes at Carry - 0.5 |
| `preset[2:0]` | out | one-hot tap while `run` is low (bit 0 `vlo`, 1 `vmid`, 2 `vhi`) |
| `run` | out | releases FF_in, FF_carry and the I_n flip-flops in gating |
| `code[1:0]`, `valid` | out | code of each Carry, `valid` high for one clock |
| `ready` | out | high from the 192nd falling edge after `pd` falls |

`groft_loop_cosim` wraps it for d_cosim with one input and one output vector. Its first lines give the bit order.

## Normal operation

`xin` passes through two flip-flops and a third that holds its last value, so a toggle is acted on at the second falling edge after the edge that first samples it. An input edge at time t is therefore seen at the falling edge D with t + d in (D - 3, D - 2] clocks, where d is the path from `fin` through gating to the logic (about 0.5 ns).

During the wait the logic counts clocks over 16 toggles of `xin`, which is 16 input periods. A count of 140 or more presets `vlo` and seeds c[n-1] = 2, a count of 126 or less presets `vhi`, anything between presets `vmid`, and both of these seed c[n-1] = 1.

Once `ready` is high and the count is done, the next toggle seen at edge D releases at D + 1 (`run` rises, `preset` falls). The release therefore lands 3 to 4 clocks plus d after an input edge. Toggles seen at the release edge and the two after it are ignored, since their input edges reached FF_in while it was still in reset.

The first toggle seen after that raises `carry_en` at its own edge, so the first Carry falls 2.5 to 3.5 clocks plus d after its input edge (the third or fourth rising clock edge). From then on each Carry raises the levels, `q` is read at Carry + 1.5 and the next Carry follows after N = 7 + 2 c[n] - c[n-1] clocks.

| Edge, k0 = Carry | Logic |
|---|---|
| k0 - 0.5 | raises `carry_en`, `sample_en`, `dn_en`, toggles `half` |
| k0 + 0.5 | drops `carry_en`, `sample_en` |
| k0 + 1.5 | reads `q`, sets `code`, pulses `valid`, loads N |
| k0 + 2.5 | drops `dn_en` |
| k0 + N - 0.5 | next Carry, N from 4 to 13 |

## Lock supervision

From release the logic keeps the number of counted `xin` toggles minus Carry events, which stays within -1 to +1 in lock. Leaving that range, or 12 clocks without any toggle, is lost lock. On that edge `run` falls, `preset` returns to the last chosen tap, the enables drop, and the start repeats from the period count without a new wait. A gap of 12 clocks during the count restarts the count.

## Tests

`make test-rtl` runs `tests/rtl/groft_loop_tb.sv` in Icarus around a stand-in of the gating flip-flops and a real-valued `vsum` (2 uA and 2.286 uA on 2 pF, comparators 2 ns after the strobe). It checks:

- reset values, `ready` at the 192nd falling edge, and `pd` during lock;
- lock at 9, 10 and 11 MHz from two start phases each, with the preset tap, the mean code over Carry events 9 to 40 within 0.2 code, every Carry interval against 7 + 2 c[n] - c[n-1], one `valid` per Carry, I_n pulses of 3.5 clocks on alternate halves, and I_p off at every strobe;
- the first packet after release (I_p on at the first input edge after release, off at the first Carry) for 8 input phases at 9, 10 and 11 MHz, and with an extra input edge 0.25 to 2.75 clocks before release (0.25 steps) at 9 and 11 MHz;
- a stopped input (run falls with the preset within 20 clocks of the last edge, no `valid` while stopped, a new release and lock once the input returns);
- 8 MHz and 14 MHz inputs, which must be flagged as lost lock;
- no unknown output on any clock edge after the first `pd`.

The bench ends with `rtl: N passed, N failed`, and the runner exits non-zero on a failure, a missing summary or a bench that does not compile.
