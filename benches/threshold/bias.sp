* Supply current against the stand-in's gate bias

.include @HEADER@
.include @AMPLIFIER@
.include @PACKAGE@

* M1's gate bias, swept
Vgate standin_gate 0 0

* supply, bias and enable
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u
Ven en 0 {vdd}

* hold the clock low, high gain
Vclock clk 0 0
Vgain gain_low 0 0

* no RF
Venvelope standin_envelope 0 -300

* amplifier on its board, with the source at rest
Xpkg boardin rfin rfout vddb vdd package
Xdut rfin rfout ibias en clk gain_low over under vdd 0 lna
Rsource boardin 0 50
Rload rfout 0 50

.control
set num_threads=1
dc vgate 0 @TOP@ @STEP@
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata bias.txt supply
.endc

.end
