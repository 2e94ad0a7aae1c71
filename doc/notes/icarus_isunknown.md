# Icarus reports a known concatenation as unknown

The first version of the logic bench counted unknown outputs with `$isunknown` on a concatenation of every output, and it failed on every clock edge although each output was 0 or 1. Icarus Verilog 13 returns 1 from `$isunknown({a, b})` for known bits, while `$isunknown` on a single vector is correct.

The bench now tests the reduction XOR of the concatenation with `=== 1'bx`, which is unknown exactly when a bit is X or Z. We checked the new test by removing the reset of `code` from a copy of the logic, and it then reported unknown outputs.
