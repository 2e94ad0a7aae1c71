# Comparator memory through the SR latch

In the first cut `outn` and `outp` drove the NAND SR latch directly. The input capacitance of a NAND gate depends on its output state, so the side that lost the last decision carried a few femtofarads more and fell more slowly. With ideal inputs at 0.55 V the comparator then favoured its previous decision, and a 1 mV step the other way was decided wrongly at tt (the trip point lay between 1 and 5 mV).

A kit `buf_1` now sits between each StrongARM output and the latch. Both buffers are in the same state at every strobe, so the load is equal on both sides, and the trip point with ideal inputs moved to within 10 uV of zero for either previous decision, at 0.45 and 0.65 V common mode.
