* MODEL FILTER RESISTOR
* one comparator input filter resistor as drawn, with 0.1 V across it
Vr top 0 0.1
XRF top 0 0 rppd w=1u l=38.5u b=0

.op

.control
run
let resistance = -0.1 / i(Vr)
echo "filter_resistance_ohm = $&resistance"
.endc
