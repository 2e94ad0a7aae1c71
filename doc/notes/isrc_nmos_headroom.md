# NMOS cascode headroom at vsum = 0.30 V

The sg13_lv NMOS has a low output resistance in weak inversion: at L = 2 um the current rises about 6 % per 100 mV of drain voltage, and longer channels help little. With the whole NMOS stack inside 0.30 V, the isrc_n current changes by more than the 0.5 % that the design review (R5) allows between vsum = 0.30 and 0.78 V. In DC sweeps of the final cells the change is 0.62 % at tt, 0.57 % at slow_cold and 0.95 % at fast_hot. isrc_p changes by 0.13 to 0.23 %.

We lengthened the mirror device to L = 8 um and kept the cascode wide in weak inversion, which brought the change down from about 7 % in the first cut. The rest is limited by the output resistance of the mirror device and by the 4 U_T that both devices need at 125 C. This is still open. A regulated cascode would fix it, but it adds a feedback amplifier to each half.

A longer cascode (L = 2 um instead of 1 um) lowered the slope above 0.55 V from 0.23 % to 0.18 %, but its larger gate came back too slowly: the error 8 ns after turn-on rose to 0.8 % at tt and 2.0 % at fast_hot. We kept L = 1 um.
