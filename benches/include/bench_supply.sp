* BENCH SUPPLY AND REFERENCE
* The bench drivers and the reference mirror run from their own supply, so
* that the macro's supply source measures the macro alone.
Vbench vbench 0 {vdd}
Iref nref 0 10u
XMR1 nref nref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR2 iref nref vbench vbench sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* CLOCK AND INPUT
* 84 MHz clock with 100 ps edges through 50 ohm; the input through 1 kOhm with 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5/84e6-100p} {1/84e6})
Rclk clk_src clk 50
* The input is the pulse's trapezoid with a breakpoint every 0.25 ns along
* each edge. On a plain pulse the step grew to 0.4 ns across the receiver's
* switching point, where Newton diverged until the PSP models returned NaN,
* and the run stopped with "timestep too small".
Vfin fin_src 0 pwl(0 0 0.25n {vdd/4} 0.5n {vdd/2} 0.75n {3*vdd/4} 1n {vdd}
+ {0.5/fin_hz} {vdd} {0.5/fin_hz+0.25n} {3*vdd/4} {0.5/fin_hz+0.5n} {vdd/2}
+ {0.5/fin_hz+0.75n} {vdd/4} {0.5/fin_hz+1n} 0 {1/fin_hz} 0) r=0 td={fin_delay}
Rfin fin_src fin 1k
