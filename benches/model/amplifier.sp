* LNA operating point and S21 on transistors

.include @HEADER@
.include @NETLIST@
.include @LNA@
.include @PACKAGE@

* supply, bias and enable
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u
Ven en 0 {vdd}

* hold the clock and the gain state
* A dac_bridge reads 0 V at the operating point, so an AC bench sets both from sources.
Vclk clk 0 0
Vgain gain_low 0 0

* amplifier on its board
Xpkg boardin rfin rfout vddb vdd package
Xdut rfin rfout ibias en clk gain_low over under vdd 0 lna

* ports
V1 boardin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* operating point
op
let vdd_v = v(vdd)
let gate_v = v(xdut.xcore.gate)
let src_v = v(xdut.src)
let tank_v = v(xdut.tank)
let ibias_v = v(ibias)
echo "vdd_v = $&vdd_v"
echo "gate_v = $&gate_v"
echo "src_v = $&src_v"
echo "tank_v = $&tank_v"
echo "ibias_v = $&ibias_v"

* gain at the band centre
sp lin 1 1.575G 1.575G
let s21_transistors_db = db(S_2_1)
echo "s21_transistors_db = $&s21_transistors_db"
.endc

.end
