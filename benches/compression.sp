* LNA tone at one level in one gain state

.include @HEADER@
.include @NETLIST@
.include @LNA@
.include @PACKAGE@

* select KLU
* The deck has no .noise, which KLU breaks.
.option klu

* feed the supply, bias reference and enable
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u
Ven en 0 {vdd}

* hold the clock and set the gain state
Vclk clk 0 0
Vgain gain_low 0 @GAIN_LOW@

* apply the tone and load
* The tone starts at zero from the operating point with EN high.
Vtone tone 0 sin(0 @EMF@ 1.575g)
Rsource tone boardin 50
Rload rfout 0 50

Xpkg boardin rfin rfout vddb vdd package
Xdut rfin rfout ibias en clk gain_low over under vdd 0 lna

.save @SAVE@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the tone
* tmax 20 ps is period/32, so the strongest levels' harmonics stay resolved.
tran 1n @STOP@ 0 20p
wrdata @NAME@.txt @SAVE@
.endc
.end
