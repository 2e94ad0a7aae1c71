# The logic in d_cosim powers up at zero

Verilator starts every register of the loop logic at zero, and the asynchronous reset acts only on a rising `pd`. A d_cosim deck (logic only, bench clock) that held `pd` low from time zero read `preset` = 000 and `run` = 0 after 50 ns, so `vsum` would have been held on no tap at all until the period count ended. With a `pd` pulse from 5 ns to 20 ns the same deck read `preset` = 010 (`vmid`).

Every deck that runs the logic through d_cosim must therefore raise `pd` briefly before it falls, even when it starts with the macro awake. The cosim gating deck holds `pd` high from 5 ns to 60 ns. In Icarus the registers start unknown, and the logic bench raises `pd` at time zero.
