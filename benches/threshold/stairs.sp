* Static levels of the detectors in the amplifier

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

* hold the clock low and set the gain state
* This copy of the amplifier has no comparators, so OVER and UNDER only
* need a DC path.
Vclock clk 0 0
Vgain gain_low 0 @GAIN_LOW@
Rover over 0 1meg
Runder under 0 1meg

* step the RF on M1's gate
* In dB of 1 V, @STEP_DB@ dB a stair
Venvelope standin_envelope 0 pwl(@ENVELOPE@)

* amplifier on its board, with the source at rest
* The comparators stand last in the ramp's copy of the amplifier, so every
* device here draws the same mismatch as there.
Xpkg boardin rfin rfout vddb vdd package
Xdut rfin rfout ibias en clk gain_low over under vdd 0 lna
Rsource boardin 0 50
Rload rfout 0 50

.control
set num_threads=1
save @VECTORS@
tran 10p @STOP@ 0 52p
* The steps at each corner of the envelope come within 1e-18 s, so write
* enough digits to keep the times apart.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata @NAME@.txt @VECTORS@
.endc

.end
