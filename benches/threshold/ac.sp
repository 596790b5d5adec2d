* Tank transfer of the amplifier

.include @HEADER@
.include @NETLIST@
.include @LNA@
.include @PACKAGE@

* supply, bias and enable
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u
Ven en 0 {vdd}

* hold the clock low and set the gain state
Vclock clk 0 0
Vgain gain_low 0 @GAIN_LOW@

* amplifier on its board
Xpkg boardin rfin rfout vddb vdd package
Xdut rfin rfout ibias en clk gain_low over under vdd 0 lna

* source and load
* 1 V EMF behind 50 ohm, so the available amplitude is 0.5 V
Vsource source 0 dc 0 ac 1
Rsource source boardin 50
Rload rfout 0 50

.control
set num_threads=1
op
let supply_ma = -1e3 * i(vdd)
echo "supply_ma = $&supply_ma"
ac lin 1 1.575G 1.575G
let tank_per_volt = abs(v(xdut.tank)) / 0.5
let ripple = v(vdd) / v(xdut.tank)
let ripple_real = real(ripple)
let ripple_imag = imag(ripple)
echo "tank_per_volt = $&tank_per_volt"
echo "ripple_real = $&ripple_real"
echo "ripple_imag = $&ripple_imag"
.endc

.end
