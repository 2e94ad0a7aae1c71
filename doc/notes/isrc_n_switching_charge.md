# vsum-dependent turn-on charge of isrc_n

The charge that a packet loses at turn-on depends on vsum by more than the 0.2 fC budget. Between vsum = 0.30 and 0.78 V the turn-on charge of isrc_n differs by 0.47 fC at tt, 0.39 fC at slow_cold and 0.85 fC at fast_hot, while its turn-off charge differs by 0.09 to 0.20 fC. isrc_p stays at 0.11 to 0.13 fC for turn-on and 0.03 to 0.06 fC for turn-off.

The cause is the same finite cascode gain that limits the headroom. At vsum = 0.30 V the on level of the source node is about 15 mV lower than at 0.78 V, so at each turn-on the main source must pull that much more charge out of the source node and the cascode channel before the current reaches vsum. The figures come from the informative lines that pulse.tcl prints (charge error at turn-on and turn-off). This is open. A smaller source node or a regulated cascode would reduce it.
