* Attack and release of the detection

.include @HEADER@
.include @BIAS@
.include @DETECTION@

* select KLU
.option klu

* supply, bias and enable
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u
Ven en 0 {vdd}
Xbias gate ibias en vdd 0 bias

* drive the clock
* 16.368 MHz with 1 ns edges from 50 ohm. The first rising edge is at 5 ns.
.param period={1/16.368meg}
Vclock clock 0 pulse(0 {vdd} 5n 1n 1n {period/2-1n} {period})
Rclock clock clk 50

* drive the tank
* The same source as the static run, ramped in dB
Venvelope envelope 0 pwl(@ENVELOPE@)
Bdrive drive 0 v = {vdd} + pow(10, v(envelope) / 20) * sin(2 * pi * 1.575e9 * time)
Rtank drive tank 100

* step the gain down after the attack
* GAIN_LOW rises at the end of the slow window going up, about where the
* controller would after two OVER samples, so the attack is read in the high
* state and the release in the low. The release detector is off until then
* and needs some 200 ns to settle, so a later step left too little of the top.
Vgain gain_low 0 pwl(@GAIN_LOW@)

Xdetection tank clk over under gain_low ibias vdd 0 detection

.control
set num_threads=1
save v(tank) v(clk) v(over) v(under)
tran 10p @STOP@ 0 52p
* The steps at each corner of the envelope come within 1e-18 s, so write
* enough digits to keep the times apart.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(tank) v(clk) v(over) v(under)
.endc

.end
