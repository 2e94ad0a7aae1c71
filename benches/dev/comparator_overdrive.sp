Comparator decision delay against overdrive, the three comparators of the core on the ladder

.param tclk=11.905n                     ; 84 MHz
* overdrive comes from signoff sim --at overdrive=...
.csparam overdrive_v={overdrive}
.param tgap={8*tclk}                    ; one strobe every 8 clocks
.param tfirst={2*tclk}                  ; clock of the first strobe
.param iladder=10u
.param l1=0.42 l2=0.451 l3=0.449 l4=0.551 l5=0.549 l6=0.651 l7=0.649   ; vsum at each strobe, set below

* SUPPLY
Vdd vdd 0 {vdd}

* LADDER FROM A PMOS MIRROR
Iref pbias 0 {iladder}
XMPD pbias pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMPM vhi pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XL vhi vmid vlo 0 ladder

* SUMMING NODE
* Each level is applied just after the previous strobe and settles through 1 kOhm and a
* transmission gate. The gate opens 2 clocks before the next strobe and closes after it,
* so vsum floats on the core's capacitance at the strobe, as in the loop, and the three
* comparators' kicks move it. No node may share a name with a vector of the control
* block, because after a run the node's waveform takes its place (a node named pass kept
* the correction loop below from ever ending).
Vset set 0 pwl(
+ 0 {l1}
+ {tfirst+1.2*tclk} {l1} {tfirst+1.3*tclk} {l2}
+ {tfirst+1*tgap+1.2*tclk} {l2} {tfirst+1*tgap+1.3*tclk} {l3}
+ {tfirst+2*tgap+1.2*tclk} {l3} {tfirst+2*tgap+1.3*tclk} {l4}
+ {tfirst+3*tgap+1.2*tclk} {l4} {tfirst+3*tgap+1.3*tclk} {l5}
+ {tfirst+4*tgap+1.2*tclk} {l5} {tfirst+4*tgap+1.3*tclk} {l6}
+ {tfirst+5*tgap+1.2*tclk} {l6} {tfirst+5*tgap+1.3*tclk} {l7} )
Rset set drive 1k
Vconnect connect 0 pulse({vdd} 0 {tfirst+tgap-2*tclk} 100p 100p {3.1*tclk-100p} {tgap})
Vconnectb connectb 0 pulse(0 {vdd} {tfirst+tgap-2*tclk} 100p 100p {3.1*tclk-100p} {tgap})
XTN drive connect vsum 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=3.4p pd=12.72u ps=17.36u ; at 4 um vsum took 14 ns to follow at ss, -40 C
XTP drive connectb vsum vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08p as=5.1p pd=19.08u ps=25.5u

* CLOCK AND STROBE
* The strobe is high in the second half of every eighth clock, as after a Carry.
Vclk clksrc 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
Rclk clksrc clk 200
Ven ensrc 0 pulse(0 {vdd} {tfirst+0.25*tclk} 100p 100p {tclk} {tgap})
Ren ensrc enin 200
XIC clkb clk vdd 0 sg13g2_inv_1
XBE en enin vdd 0 sg13g2_buf_1
XAS strobe clkb en vdd 0 sg13g2_and2_1

* CORE
* Sources and presets held off, so the core's summing capacitor and comparators
* load vsum. The bias lines sit at the supplies, as in power-down.
Vlow low_src 0 0
Rlow low_src low 1k
XDUT vdd 0 vsum vlo vmid vhi low low low strobe low low low q1 q2 q3 vdd vdd 0 0 core
XR1 r1 q1 vdd 0 sg13g2_buf_1
XR2 r2 q2 vdd 0 sg13g2_buf_1
XR3 r3 q3 vdd 0 sg13g2_buf_1

.save v(vsum) v(set) v(connect) v(vlo) v(vmid) v(vhi) v(strobe) v(q1) v(q2) v(q3) v(vdd)

.control

* Vectors made in the constants plot outlive each analysis.
setplot const
let taps = vector(7)
let wanted = vector(7)
let measured = vector(7)
let level = vector(7)
let worst = 1
let pass = 0
let index = 0

* LADDER CURRENT FOR THE CORNER
* The reference is scaled so that vlo sits at the end of its range that the resistor
* corner leans to: 0.495 V with high rppd, 0.405 V with low rppd, 0.45 V otherwise.
op
let lo0 = v(vlo)
let target = 0.45
if lo0 > 0.4725
  let target = 0.495
end
if lo0 < 0.4275
  let target = 0.405
end
let iset = 10u*target/lo0
alterparam iladder = $&iset
reset
op
let taps[0] = v(vlo)
let taps[1] = v(vlo)
let taps[2] = v(vlo)
let taps[3] = v(vmid)
let taps[4] = v(vmid)
let taps[5] = v(vhi)
let taps[6] = v(vhi)

* OVERDRIVE PER STROBE
* The first strobe sets every comparator to 0 from 30 mV below vlo. Each comparator then
* decides 1 and 0 at the overdrive, and vsum has stayed below the taps above it until its turn.
let wanted[0] = -30m
let wanted[1] = overdrive_v
let wanted[2] = -overdrive_v
let wanted[3] = overdrive_v
let wanted[4] = -overdrive_v
let wanted[5] = overdrive_v
let wanted[6] = -overdrive_v
let level = taps+wanted
set strobetap = ( vlo vlo vlo vmid vmid vhi vhi )

* SETTLING CORRECTION
* Kickback leaves the taps about 1 mV high for longer than the 8 clocks between strobes,
* so each pass moves vsum by the error that the previous pass saw at each strobe,
* until every measured strobe is within 20 uV of its overdrive.
while pass < 3
  let pass = pass+1
  let index = 0
  repeat 7
    let index = index+1
    set k = $&index
    let value = level[index-1]
    alterparam l$k = $&value
  end
  reset
  tran 20p 620n
  let tenth = v(vdd)[0]/10
  let index = 0
  foreach tap $strobetap
    let index = index+1
    set k = $&index
    let gap = v(vsum)-v($tap)
    let seen = 1
    meas tran seen find gap when v(strobe)=$&tenth rise=$k
    let measured[index-1] = seen
  end
  let error = measured-wanted
  let worst = vecmax(abs(error[1,6]))
  echo pass $&pass worst overdrive error $&worst V
  if worst < 20u
    break
  end
  let level = level-error
end

* SETTLING BEFORE EACH FLOAT
* How far vsum still lies from its level when the gate opens, printed only. The
* overdrive that counts is the one measured at each strobe on the floating node,
* which the passes above correct whatever the level did before.
let settle = vector(6)
let lag = v(set)-v(vsum)
let index = 0
repeat 6
  let index = index+1
  set k = $&index
  let released = 0
  let behind = 1
  meas tran released when v(connect)=$&tenth fall=$k
  let before = released-0.2n
  meas tran behind find lag at=$&before
  let settle[index-1] = abs(behind)
end
let settle_error_uv = 1e6*vecmax(settle)

* DECISIONS
* Each crossing must come before the strobe falls. A crossing that is not found leaves
* its delay at -1, and then no delay is reported.
let tclk = 11.905n
let tgap = 8*tclk
let half = v(vdd)[0]/2
let delays = vector(6)
let delays = 0*delays-1
let index = 0
let count = 1
foreach output q1 q2 q3
  foreach edge rise fall
    let count = count+1
    set k = $&count
    let ts = -1
    let tq = -1
    meas tran ts when v(strobe)=$&half rise=$k
    let tend = ts+tclk/2
    meas tran tq when v($output)=$&half $edge=1 from=$&ts to=$&tend
    if tq > ts
      let delays[index] = tq-ts
    end
    let index = index+1
  end
end

let vlo_v = taps[0]
let overdrive_error_uv = 1e6*worst
print vlo_v overdrive_error_uv settle_error_uv

* The delays stand only if every comparator decided in time and saw its overdrive within 50 uV.
if vecmin(delays) > 0 & worst < 50u
  let delay_vlo_ns = 1e9*vecmax(delays[0,1])
  let delay_vmid_ns = 1e9*vecmax(delays[2,3])
  let delay_vhi_ns = 1e9*vecmax(delays[4,5])
  let delay_ns = 1e9*vecmax(delays)
  print delay_vlo_ns delay_vmid_ns delay_vhi_ns delay_ns
else
  echo "a comparator missed its decision or its overdrive, no delay reported"
end
.endc
.end
