Comparator input offsets of the three comparators on the ladder

.param tclk=11.905n                     ; 84 MHz
.param vs_hi=0.65 vs_mid=0.55 vs_lo=0.45  ; vsum at each strobe, set by the search

* SUPPLY
Vdd vdd 0 {vdd}

* LADDER FROM A PMOS MIRROR
Iref pbias 0 10u
XMPD pbias pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMPM vhi pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XL vhi vmid vlo 0 ladder

* SUMMING NODE
* vsum steps from the vhi level to the vmid and vlo levels after each strobe and settles
* through 1 kOhm and a transmission gate onto the main summing capacitor. The gate opens
* one clock before each strobe and closes after it, so vsum floats at the strobe and the
* three comparators' kicks move it, as in the loop.
Vset set 0 pwl(0 {vs_hi} {2.1*tclk} {vs_hi} {2.1*tclk+100p} {vs_mid} {6.1*tclk} {vs_mid} {6.1*tclk+100p} {vs_lo})
Rset set drive 1k
Vconnect connect 0 pulse({vdd} 0 {0.5*tclk} 100p 100p {1.55*tclk-100p} {4*tclk})
Vconnectb connectb 0 pulse(0 {vdd} {0.5*tclk} 100p 100p {1.55*tclk-100p} {4*tclk})
XTN drive connect vsum 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=3.4p pd=12.72u ps=17.36u ; at 4 um vsum took 14 ns to follow at ss, -40 C
XTP drive connectb vsum vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08p as=5.1p pd=19.08u ps=25.5u
XCS vsum 0 cap_cmim w=19.3u l=19.3u     ; 0.56 pF, the core's main summing capacitor

* CLOCK AND STROBE
* One strobe every four clocks, from the second clock on, for vhi, vmid and
* vlo in turn. Every trial starts from the operating point with vsum at the
* vhi level, so the vhi decision is the first after settled taps, and the
* others follow the kickback of the ones before them, as in the loop.
Vclk clksrc 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
Rclk clksrc clk 200
Ven ensrc 0 pulse(0 {vdd} {1.25*tclk} 100p 100p {tclk} {4*tclk})
Ren ensrc enin 200
XIC clkb clk vdd 0 sg13g2_inv_1
XBE en enin vdd 0 sg13g2_buf_1
XAS strobe clkb en vdd 0 sg13g2_and2_1

* COMPARATORS
Xlo vdd 0 vsum vlo strobe q_vlo comparator
Xmid vdd 0 vsum vmid strobe q_vmid comparator
Xhi vdd 0 vsum vhi strobe q_vhi comparator
XR1 r1 q_vlo vdd 0 sg13g2_buf_1
XR2 r2 q_vmid vdd 0 sg13g2_buf_1
XR3 r3 q_vhi vdd 0 sg13g2_buf_1

.save v(vsum) v(vlo) v(vmid) v(vhi) v(strobe) v(q_vlo) v(q_vmid) v(q_vhi) v(vdd)

.control

* Vectors made in the constants plot outlive each analysis.
* Index 0 is vhi, 1 vmid and 2 vlo, in the order of the strobes. vector(3)
* holds 0, 1 and 2, so every count and gap starts from 0*vector(3).
setplot const
let low = 0*vector(3)-25m
let high = 0*vector(3)+25m
let gaplow = 0*vector(3)
let gaphigh = 0*vector(3)
let ones = 0*vector(3)
let zeros = 0*vector(3)
let taps = 0*vector(3)
let trials = 0*vector(3)
let step = 0
let index = 0
let broken = 0

op
let taps[0] = v(vhi)
let taps[1] = v(vmid)
let taps[2] = v(vlo)
set taplist = ( vhi vmid vlo )

* BINARY SEARCH ON VSUM
* Each bracket starts at 25 mV, about four sigma of the limit, and ends 24 uV wide.
* Each bound keeps the gap that its tap saw at the strobe, so the result needs no settled tap.
while step < 11
  let step = step+1
  let trials = taps+(low+high)/2
  let value = trials[0]
  alterparam vs_hi = $&value
  let value = trials[1]
  alterparam vs_mid = $&value
  let value = trials[2]
  alterparam vs_lo = $&value
  reset
  tran 50p 124n
  let tenth = v(vdd)[0]/10
  let half = v(vdd)[0]/2
  let index = 0
  foreach tap $taplist
    let index = index+1
    set k = $&index
    let difference = v(vsum)-v($tap)
    let seen = 1
    let strobetime = -1
    let qread = -10
    meas tran seen find difference when v(strobe)=$&tenth rise=$k
    meas tran strobetime when v(strobe)=$&half rise=$k
    let readtime = strobetime+5n
    meas tran qread find v(q_$tap) at=$&readtime
    if strobetime < 0 | abs(qread-half) < half/2 | abs(seen) > 0.1
      let broken = 1
    end
    let middle = (low[index-1]+high[index-1])/2
    if qread > half
      let high[index-1] = middle
      let gaphigh[index-1] = seen
      let ones[index-1] = ones[index-1]+1
    else
      let low[index-1] = middle
      let gaplow[index-1] = seen
      let zeros[index-1] = zeros[index-1]+1
    end
  end
end

* Both kinds of decision must have been seen by each comparator, else its
* offset lies outside the bracket.
if broken > 0
  echo "a trial lost its strobe or its decision, no offset reported"
else
  if vecmin(ones) > 0 & vecmin(zeros) > 0
    let offsets = 1e3*(gaplow+gaphigh)/2
    let offset_mv = offsets[0]
    let offset_mid_mv = offsets[1]
    let offset_lo_mv = offsets[2]
    print offset_mv offset_mid_mv offset_lo_mv
  else
    echo "a comparator decided alike in every trial, offset outside 25 mV"
  end
end
.endc
.end
