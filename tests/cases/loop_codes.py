import argparse
import sys

import numpy as np

CLOCK_HZ = 84e6
GAIN = 0.119               # I_p T_clk / (C Delta)
DOWN_CLOCKS = 4.0          # I_n packet as clocks of I_p
SETTLE = 1024              # Carry events dropped after the start


# Behavioural loop with ideal sources, for test streams only. vsum is in units
# of Delta with taps at -1, 0 and +1, and the code counts the taps above it.
def input_edges(count, carrier_hz, deviation_hz, message_hz, phase):
    target = np.arange(1, count + 1, dtype=float)
    time = (target - phase) / carrier_hz
    index = deviation_hz / (2 * np.pi * message_hz)
    for _ in range(50):
        cycles = carrier_hz * time + index * np.sin(2 * np.pi * message_hz * time) + phase
        frequency = carrier_hz + deviation_hz * np.cos(2 * np.pi * message_hz * time)
        time -= (cycles - target) / frequency
    return time * CLOCK_HZ


def codes(count, phase=0.0, carrier_hz=10e6, deviation_hz=500e3, message_hz=12e3,
          gain=GAIN, noise=0.0, seed=1):
    edges = input_edges(count + SETTLE + 2, carrier_hz, deviation_hz, message_hz, phase)
    random = np.random.default_rng(seed)
    vsum = 0.0
    previous = 1
    carry = float(np.ceil(edges[0] + 4.0))     # Carry falls on a clock edge
    out = []
    for n in range(count + SETTLE):
        vsum += gain * (carry - edges[n] - DOWN_CLOCKS)
        seen = vsum + noise * random.standard_normal() if noise else vsum
        code = int(seen < -1.0) + int(seen < 0.0) + int(seen < 1.0)
        out.append(code)
        period = 7 + 2 * code - previous
        previous = code
        if not carry < edges[n + 1] < carry + period:
            raise RuntimeError(f"cycle slip at Carry {n}")
        carry += period
    return np.array(out[SETTLE:], dtype=np.int64)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("count", type=int)
    parser.add_argument("--phase", type=float, default=0.0)
    parser.add_argument("--carrier", type=float, default=10e6)
    parser.add_argument("--noise-mv", type=float, default=0.0)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args()
    stream = codes(options.count, options.phase, options.carrier,
                   noise=options.noise_mv / 100.0, seed=options.seed)
    sys.stdout.write("".join(f"{code}\n" for code in stream))


if __name__ == "__main__":
    main()
