Comparator input offset, vhi comparator among three on the ladder

.param tclk=11.905n                     ; 84 MHz
.param vs=0.65                          ; vsum, set by the search

* SUPPLY
Vdd vdd 0 {vdd}

* LADDER FROM A PMOS MIRROR
Iref pbias 0 10u
XMPD pbias pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMPM vhi pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XL vhi vmid vlo 0 ladder

* SUMMING NODE
Vset set 0 {vs}
Rset set vsum 5k
XCS vsum 0 cap_cmim w=36.5u l=36.5u     ; 2 pF summing capacitor

* CLOCK AND STROBE
* A single strobe in the second clock. Every trial starts from the operating point,
* so vsum and the taps are settled and the decision alone sets q.
Vclk clksrc 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
Rclk clksrc clk 200
Ven ensrc 0 pulse(0 {vdd} {1.25*tclk} 100p 100p {tclk} {4*tclk})
Ren ensrc enin 200
XIC clkb clk vdd 0 sg13g2_inv_1
XBE en enin vdd 0 sg13g2_buf_1
XAS strobe clkb en vdd 0 sg13g2_and2_1

* COMPARATORS
Xlo vdd 0 vsum vlo strobe q1 comparator
Xmid vdd 0 vsum vmid strobe q2 comparator
Xhi vdd 0 vsum vhi strobe q3 comparator
XR1 r1 q1 vdd 0 sg13g2_buf_1
XR2 r2 q2 vdd 0 sg13g2_buf_1
XR3 r3 q3 vdd 0 sg13g2_buf_1

.save v(vsum) v(vhi) v(strobe) v(q3) v(vdd)

.control

* Vectors made in the constants plot outlive each analysis.
setplot const
let low = -25m
let high = 25m
let step = 0
let trial = 0
let decision = 0
let gap = 0
let gaplow = 0
let gaphigh = 0
let ones = 0
let zeros = 0
let tap = 0
let broken = 0

op
let tap = v(vhi)

* BINARY SEARCH ON VSUM
* The bracket starts at 25 mV, about four sigma of the limit, and ends 6 uV wide.
* Each bound keeps the gap that vhi saw at the strobe, so the result needs no settled tap.
while step < 13
  let step = step+1
  let trial = tap+(low+high)/2
  alterparam vs = $&trial
  reset
  tran 20p 26n
  let tenth = v(vdd)[0]/10
  let half = v(vdd)[0]/2
  let difference = v(vsum)-v(vhi)
  let seen = 1
  let strobetime = -1
  let qread = -10
  meas tran seen find difference when v(strobe)=$&tenth rise=1
  meas tran strobetime when v(strobe)=$&half rise=1
  let readtime = strobetime+5n
  meas tran qread find v(q3) at=$&readtime
  if strobetime < 0 | abs(qread-half) < half/2 | abs(seen) > 0.1
    let broken = 1
  end
  let gap = seen
  let decision = qread
  if decision > half
    let high = (low+high)/2
    let gaphigh = gap
    let ones = ones+1
  else
    let low = (low+high)/2
    let gaplow = gap
    let zeros = zeros+1
  end
end

* Both kinds of decision must have been seen, else the offset lies outside the bracket.
if broken > 0
  echo "a trial lost its strobe or its decision, no offset reported"
else
  if ones > 0 & zeros > 0
    let offset_mv = 1e3*(gaplow+gaphigh)/2
    print offset_mv
  else
    echo "every trial decided alike, offset outside 25 mV"
  end
end
.endc
.end
