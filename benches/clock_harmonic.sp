* LNA clock harmonic bench
.include ../ip/lna.spice
.include package.spice
.include controller.spice

* select KLU
* The deck has no .noise, which KLU breaks.
.option klu

* feed the supply and bias reference
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u

* drive EN as the function bench does
Ven enable 0 pwl(0 0 30n 0 31n {vdd})
Ren enable en 1k

* drive the clock
* 16.368 MHz with 1 ns edges from 50 ohm. The first rising edge is at 5 ns.
.param period={1/16.368meg}
Vclock clock 0 pulse(0 {vdd} 5n 1n 1n {period/2-1n} {period})
Rclock clock clk 50

* run the controller in automatic mode with the shortest dwell
Vmode1 mode1 0 0
Vmode0 mode0 0 0
Vdwell1 dwell1 0 0
Vdwell0 dwell0 0 0
Xcontrol clk en over under mode1 mode0 dwell1 dwell0 gain_low controller

* terminate both ports without a tone
Rsource boardin 0 50
Rload rfout 0 50

Xpkg boardin rfin rfout vddb vdd package
Xdut rfin rfout ibias en clk gain_low over under vdd 0 lna

.save v(rfout) v(clk)

.control
set num_threads=1

* run to the end of the seventh clock period
* A 40 ps tmax keeps twelve points in each cycle of the 96th harmonic.
tran 40p 440n 0 40p

* write the waveforms
set wr_singlescale
set wr_vecnames
wrdata clock_harmonic.txt v(rfout) v(clk)
.endc
.end
