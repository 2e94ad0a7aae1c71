* MODEL NOISE
* The comparator's input pair and filters while it integrates: the tail on,
* both drains held at 0.8 V, the decision's differential drain current
* read through a 1 ohm transimpedance. Devices as in the comparator cell.
* The input-referred density is read below the filters' 53 MHz pole, where
* it is white.
Vdd vdd 0 {vdd}
Vdrain drain 0 0.8
Vin inp 0 dc 0.55 ac 1
Vref inn 0 0.55

XRF1 inp gatep 0 rppd w=1u l=38.5u b=0
XRF2 inn gaten 0 rppd w=1u l=38.5u b=0
XCF1 gatep 0 cap_cmim w=14.1u l=14.1u
XCF2 gaten 0 cap_cmim w=14.1u l=14.1u
XM0 tail vdd 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM1 fallp gatep tail 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XM2 falln gaten tail 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Vp drain fallp 0
Vn drain falln 0
Hout out 0 Vp 1
Hsub sub 0 Vn 1

.option sparse
.noise v(out, sub) Vin dec 20 1e3 1e11

.control
run
setplot noise1
* point 80 of 20 a decade from 1 kHz is 10 MHz, where the density is white
let frequency_hz = frequency[80]
let density = inoise_spectrum[80]
echo "noise_frequency_hz = $&frequency_hz"
echo "inoise_density_v = $&density"
.endc
