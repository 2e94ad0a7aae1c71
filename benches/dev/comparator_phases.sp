Comparator decision phases at one common mode, the three comparators of the core on ideal levels

.param tclk=11.905n                     ; 84 MHz
* common mode and overdrive come from signoff sim --at common=... overdrive=...
.csparam common_v={common}
.csparam overdrive_v={overdrive}

* SUPPLY
Vdd vdd 0 {vdd}

* LEVELS
* Every tap sits at the common mode, so the three comparators see the same inputs.
* Each decision at the overdrive follows one 30 mV the other way, so memory shows.
Vtap vlo 0 {common}
Rmid vlo vmid 1m
Rhi vlo vhi 1m
Vsum vsum 0 pwl(0 {common-30m}
+ {2.1*tclk} {common-30m} {2.1*tclk+100p} {common+overdrive}
+ {4.1*tclk} {common+overdrive} {4.1*tclk+100p} {common+30m}
+ {6.1*tclk} {common+30m} {6.1*tclk+100p} {common-overdrive} )

* CLOCK AND STROBE
Vclk clksrc 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
Rclk clksrc clk 200
Ven ensrc 0 pulse(0 {vdd} {1.25*tclk} 100p 100p {tclk} {2*tclk})
Ren ensrc enin 200
XIC clkb clk vdd 0 sg13g2_inv_1
XBE en enin vdd 0 sg13g2_buf_1
XAS strobe clkb en vdd 0 sg13g2_and2_1

* CORE
Vlow low 0 0
XDUT vdd 0 vsum vlo vmid vhi low low low strobe low low low q0 q1 q2 vdd vdd 0 0 core
XR1 r1 q0 vdd 0 sg13g2_buf_1
XR2 r2 q1 vdd 0 sg13g2_buf_1
XR3 r3 q2 vdd 0 sg13g2_buf_1

.control
tran 10p 107n
let half = v(vdd)[0]/2
let tclk = 11.905n

* PHASES PER DECISION
* fall: the first drain node through half the supply, split: outp and outn 100 mV apart,
* latch: the first output node through half the supply, q: the flip-flop output.
foreach n 0 1 2
  foreach k 2 4
    let ts = 0
    meas tran ts when v(strobe)=$&half rise=$k
    let tend = ts+tclk/2
    let tf = 0
    let tl = 0
    let tq = 0
    let tp = 0
    let fallmin = min(v(xdut.xcmp{$n}_fallp), v(xdut.xcmp{$n}_falln))
    let outmin = min(v(xdut.xcmp{$n}_outp), v(xdut.xcmp{$n}_outn))
    let split = abs(v(xdut.xcmp{$n}_outp)-v(xdut.xcmp{$n}_outn))
    meas tran tf when fallmin=$&half fall=1 from=$&ts to=$&tend
    meas tran tp when split=0.1 rise=1 from=$&ts to=$&tend
    meas tran tl when outmin=$&half fall=1 from=$&ts to=$&tend
    meas tran tq when v(q{$n})=$&half cross=1 from=$&ts to=$&tend
    let fall_ns = 1e9*(tf-ts)
    let split_ns = 1e9*(tp-ts)
    let latch_ns = 1e9*(tl-ts)
    let q_ns = 1e9*(tq-ts)
    echo comparator $n strobe $k fall $&fall_ns split $&split_ns latch $&latch_ns q $&q_ns
  end
end
.endc
.end
