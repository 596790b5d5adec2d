* Attack or release of the detection in the amplifier

.include @HEADER@
.include @AMPLIFIER@
.include @PACKAGE@

* select KLU and widen the truncation error
* The tank rings, so at the default trtol of 7 the step fell to about 22 ps
* against tmax 52 ps. With trtol 50 the bench at tt took half the CPU time,
* its static levels moved by 0.06 dB at most, and its first OVER and first
* UNDER came at 211.25 and 31.53 mV of tank swing against 208.97 and
* 31.73 mV, one clock edge of the ramp each. Gear's damping lowers the
* tank's swing for a given drive, so the crossings come later in time, but
* the bench reads the swing that the detectors see.
.option klu trtol=50

* M1's gate bias
Vgate standin_gate 0 @GATE@

* supply, bias and enable
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u
Ven en 0 {vdd}

* drive the clock
* 16.368 MHz with 1 ns edges from 50 ohm. The first rising edge is at 5 ns.
.param period={1/16.368meg}
Vclock clock 0 pulse(0 {vdd} 5n 1n 1n {period/2-1n} {period})
Rclock clock clk 50

* set the gain state
Vgain gain_low 0 @GAIN_LOW@

* ramp the RF on M1's gate in dB of 1 V
Venvelope standin_envelope 0 pwl(@ENVELOPE@)

* amplifier on its board, with the source at rest
* The comparators stand last in this copy of the amplifier, so every other
* device draws the same mismatch as in the staircase.
Xpkg boardin rfin rfout vddb vdd package
Xdut rfin rfout ibias en clk gain_low over under vdd 0 lna
Rsource boardin 0 50
Rload rfout 0 50

.control
set num_threads=1
save v(xdut.tank) v(clk) v(over) v(under)
tran 10p @STOP@ 0 52p
* The steps at each corner of the envelope come within 1e-18 s, so write
* enough digits to keep the times apart.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata @NAME@.txt v(xdut.tank) v(clk) v(over) v(under)
.endc

.end
