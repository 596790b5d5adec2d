* Supply current and tank transfer of the detection's environment

.include @HEADER@
.include @AMPLIFIER@
.include @PACKAGE@

* M1's gate bias, with a 1 V AC drive
Vgate standin_gate 0 dc @GATE@ ac 1

* supply, bias and enable
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u
Ven en 0 {vdd}

* hold the clock low and set the gain state
Vclock clk 0 0
Vgain gain_low 0 @GAIN_LOW@

* no RF
Venvelope standin_envelope 0 -300

* amplifier on its board, with the source at rest
Xpkg boardin rfin rfout vddb vdd package
Xdut rfin rfout ibias en clk gain_low over under vdd 0 lna
Rsource boardin 0 50
Rload rfout 0 50

.control
set num_threads=1
op
let supply_ma = -1e3 * i(vdd)
echo "supply_ma = $&supply_ma"
let m1_ma = 1e3 * @n.xdut.xcore.xstage.xm1.nsg13_lv_nmos[ids]
echo "m1_ma = $&m1_ma"
ac lin 1 1.575G 1.575G
let tank_per_gate = abs(v(xdut.tank))
let ripple = v(vdd) / v(xdut.tank)
let ripple_real = real(ripple)
let ripple_imag = imag(ripple)
echo "tank_per_gate = $&tank_per_gate"
echo "ripple_real = $&ripple_real"
echo "ripple_imag = $&ripple_imag"
.endc

.end
