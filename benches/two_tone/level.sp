* LNA two tones at one level

.include @HEADER@
.include @NETLIST@
.include @LNA@
.include @PACKAGE@

* select KLU
* KLU ran a 30 ns stretch of this deck in half the time of Sparse 1.3 on the
* schematic at tt. The deck has no .noise, which KLU breaks.
.option klu

* feed the supply, bias reference and enable
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u
Ven en 0 {vdd}

* apply the tones and load
* Two equal tones of peak EMF @EMF@ V in series behind 50 ohm. The bench reads
* each tone's level back from v(emf).
Vtone1 tone 0 sin(0 @EMF@ 1.575g)
Vtone2 emf tone sin(0 @EMF@ 1.585g)
Rsource emf boardin 50
Rload rfout 0 50

* hold the clock and the high gain state
Vclk clk 0 0
Vgain gain_low 0 0

Xpkg boardin rfin rfout vddb vdd package
Xdut rfin rfout ibias en clk gain_low over under vdd 0 lna

.save v(rfout) v(emf)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the level
* The operating point has EN high and both sines at zero, so only the tones'
* own start has to settle before the 100 to 300 ns window. On the schematic at
* -30 dBm, a 300 to 500 ns window read the same IIP3 within 0.01 dB. tmax 15 ps
* is period/40 at 1.6 GHz, and halving it moved the -40 dBm level's IIP3 by
* 0.06 dB. Samples before 95 ns are not written.
tran 15p 300n 95n 15p
wrdata @NAME@.txt v(rfout) v(emf)
.endc
.end
