* LNA high-state S21

.include @HEADER@
.include @NETLIST@
.include @LNA@
.include @PACKAGE@

* supply, bias and enable
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u
Ven en 0 {vdd}

* hold the clock and set the high state
* A dac_bridge reads 0 V at the operating point, so the state comes from a source.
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
set wr_singlescale
set wr_vecnames
op
sp lin 1 1.575G 1.575G
wrdata high_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
