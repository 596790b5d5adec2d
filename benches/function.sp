* LNA function bench
.include ../ip/lna.spice
.include package.spice
.include controller.spice

* select KLU
* At -40 C the default Sparse 1.3 solver took 34 ms an iteration on this circuit
* against 5 ms at -20 C, and ss_cold ran past 20 minutes. KLU took 2.6 ms.
* KLU breaks .noise, and this deck has none.
.option klu

* feed the supply and bias reference
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u

* drive EN
* EN is low until 30 ns, so 10 to 30 ns gives the idle current with the clock
* running. function_post.py holds the same timing.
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

* apply the tone and load
* -40 dBm available from 50 ohm. The tone starts at 320 ns, 290 ns after EN,
* where the supply current has settled within 1% at every corner. It runs for
* the detectors' settling and three clock periods before the gain windows, 610
* to 650 and 650 to 690 ns. The controller acts from the eighth clock edge
* after EN (494 ns), so a detector that trips at -40 dBm steps the gain at
* 555 ns, before the windows. The default trtol holds the tone near 20 ps steps,
* and the gain at tt then reads 19.06 dB, 0.24 dB under a run at trtol 1 (about
* 10 ps steps, 19.29 dB) and 0.29 dB under the rf bench's S21.
Vtone tone 0 sin(0 {sqrt(8*50*1e-7)} 1.575g 320n)
Rsource tone boardin 50
Rload rfout 0 50

Xpkg boardin rfin rfout vddb vdd package
Xdut rfin rfout ibias en clk gain_low over under vdd 0 lna

.save v(rfout) v(en) i(vdd) v(clk) v(over) v(gain_low)

.control
set num_threads=1
* keep the default time-step control
* With any XSPICE A device in the circuit ngspice lowers trtol from 7 to 1,
* which halved the tone's time step and doubled the run time. xtrtol keeps
* the default of the decks without the controller.
set xtrtol=7

* run from EN low to the end of the second window
* limit the step to 250 ps
* Before the tone the step grows between the clock edges, where the whole
* amplifier with the controller stopped with "Timestep too small" (threshold
* closed loop at tt, recovery at ff_cold).
tran 1n 690n 0 250p

* write the waveforms
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata function.txt v(rfout) isupply v(en) v(clk) v(over) v(gain_low)
.endc
.end
