* M1 gate capacitance bench

* bias the core as in the amplifier
* SRC and TANK sit on AC grounds, so the gate node sees M1's Cgg, its own
* wiring and the small series path through Cin to the floating RFIN.
Vdd vdd 0 {vdd}
Vtank tank 0 {vdd}
Vsrc src 0 0
Ibias vdd ibias 100u
Ven en 0 {vdd}
Rfloat rfin 0 1g
Xdut rfin rfout ibias en src tank vdd 0 lna_core

* probe the gate
Igate 0 xdut.gate dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 1.575G 1.575G
let gate_cap_ff = imag(1 / v(xdut.gate)) / (2 * pi * 1.575e9) * 1e15
let gate_conductance_us = real(1 / v(xdut.gate)) * 1e6
echo "gate_cap_ff = $&gate_cap_ff"
echo "gate_conductance_us = $&gate_conductance_us"
.endc
.end
