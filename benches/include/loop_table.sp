* LOOP TABLE
.control
* CODES
* loop_figures.tcl reads the table for the mean code and the first packet
let up = v(x1.up)
let strobe = v(x1.strobe)
let vsum = v(x1.vsum)
linearize valid code1 code0 up fin run strobe vsum
set wr_singlescale
set wr_vecnames
wrdata loop.dat valid code1 code0 up fin run strobe vsum
.endc
