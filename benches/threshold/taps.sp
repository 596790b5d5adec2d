* Tap load on the tank

.include @HEADER@
.include @BIAS@
.include @DETECTOR@

* supply, bias and enable
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u
Ven en 0 {vdd}
Xbias gate ibias en vdd 0 bias

* tank held at VDD, high state first
Vtank tank 0 dc {vdd} ac 1
Vgain gain_low 0 0

Xdetector tank attack release ref gain_low ibias vdd 0 detector

.control
set num_threads=1

* high state
op
let supply = v(vdd)
set supply = $&supply
ac lin 1 1.575G 1.575G
let tap_load_ff = 1e15 * imag(-i(vtank)) / (2 * pi * 1.575e9)
let tap_conductance_us = 1e6 * real(-i(vtank))
echo "tap_load_ff = $&tap_load_ff"
echo "tap_conductance_us = $&tap_conductance_us"

* low state
alter vgain dc = $supply
op
ac lin 1 1.575G 1.575G
let tap_load_low_ff = 1e15 * imag(-i(vtank)) / (2 * pi * 1.575e9)
let tap_conductance_low_us = 1e6 * real(-i(vtank))
echo "tap_load_low_ff = $&tap_load_low_ff"
echo "tap_conductance_low_us = $&tap_conductance_low_us"
.endc

.end
