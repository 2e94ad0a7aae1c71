# Two d_cosim libraries in one run

The loop runs with the twin hold two d_cosim instances, one for the loop logic and one for the gating twin, each a Verilator library of its own. Two things went wrong.

- The first run stopped with a segmentation fault at the first time step, after the warning "Duplicate value 1 in cm_irreversible() for instance atwin". d_cosim passes its `irreversible` model parameter, 1 by default, to `cm_irreversible()`, and two instances with the same value crash ngspice. A small deck with two instances of one library crashed the same way. The twin's model now sets `irreversible=2`, and the loop logic keeps the default.
- The next run went through, but the logic never set `preset` or `run`, so `vsum` sat at 0.33 V for the whole 7.3 us. d_cosim opens every library with RTLD_GLOBAL, and both libraries define the same Verilator classes and runtime, so the calls inside the second library reached the first library's model. With the twin removed, the same deck set `preset_mid` within 0.2 us. Each library is now linked again after `ngspice vlnggen`, with a version script (`tools/cosim_exports.map`) that exports `Cosim_setup` alone, and the logic then set `preset_mid` within 0.2 us with the twin in place.

A deck that adds a third d_cosim instance must give it a third `irreversible` value, and its library must be linked the same way.
