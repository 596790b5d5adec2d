* Static levels of the detectors

.include @HEADER@
.include @BIAS@
.include @DETECTOR@

* supply, bias and enable
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u
Ven en 0 {vdd}
Xbias gate ibias en vdd 0 bias

* drive the tank
* A 1.575 GHz tone on VDD from 100 ohm, the tank's own impedance in the high
* state at tt (99 - j9 ohm), in steps of @STEP_DB@ dB
Venvelope envelope 0 pwl(@ENVELOPE@)
Bdrive drive 0 v = {vdd} + pow(10, v(envelope) / 20) * sin(2 * pi * 1.575e9 * time)
Rtank drive tank 100

* hold the low state
* The release detector is off in the high state, so both levels are read
* in the low state. The attack detector sees the state only through its
* supply, and its static level lies about 0.2 dB above the high state's,
* well inside the ramp's slow window.
Vgain gain_low 0 {vdd}

* The detector comes first, so that it draws the same mismatch as in the ramp.
Xdetector tank attack release ref gain_low ibias vdd 0 detector

.control
set num_threads=1
save v(tank) v(attack) v(release) v(ref)
tran 10p @STOP@ 0 52p
* The steps at each corner of the envelope come within 1e-18 s, so write
* enough digits to keep the times apart.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata stairs.txt v(tank) v(attack) v(release) v(ref)
.endc

.end
