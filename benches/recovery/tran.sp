* LNA recovery from the low state with the controller acting

.include @HEADER@
.include @NETLIST@
.include @LNA@
.include @PACKAGE@
.include @CONTROLLER@

* select KLU
* The deck has no .noise, which KLU breaks.
.option klu

* feed the supply and bias reference
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u

* drive EN
* EN is low until 30 ns, which resets the controller to the high state.
Ven enable 0 pwl(0 0 30n 0 31n {vdd})
Ren enable en 1k

* drive the clock
* 16.368 MHz with 1 ns edges from 50 ohm. The first rising edge is at 5 ns.
.param period={1/16.368meg}
Vclock clock 0 pulse(0 {vdd} 5n 1n 1n {period/2-1n} {period})
Rclock clock clk 50

* hold the low state, then the high state
* MODE is 10 until @MODE_CHANGE@ s, after the eighth rising edge after EN
* (494 ns), where the controller first acts and sets the low state. It is 01
* from then on.
Vmode1 mode1 0 pwl(0 {vdd} @MODE_CHANGE@ {vdd} @MODE_EDGE@ 0)
Vmode0 mode0 0 pwl(0 0 @MODE_CHANGE@ 0 @MODE_EDGE@ {vdd})
Vdwell1 dwell1 0 0
Vdwell0 dwell0 0 0
Xcontrol clk en over under mode1 mode0 dwell1 dwell0 gain_low controller

* apply the tone and load
* -40 dBm available from 50 ohm from @TONE_START@ s, after the low state is set
Vtone tone 0 sin(0 @EMF@ 1.575g @TONE_START@)
Rsource tone boardin 50
Rload rfout 0 50

Xpkg boardin rfin rfout vddb vdd package
Xdut rfin rfout ibias en clk gain_low over under vdd 0 lna

.save v(rfout) v(gain_low) v(xdut.switch)

.control
set num_threads=1
* keep the default time-step control
* With any XSPICE A device in the circuit ngspice lowers trtol from 7 to 1,
* which halves the tone's time step. xtrtol keeps the default of the decks
* without the controller.
set xtrtol=7
* limit the step to 100 ps
* Before the tone the step grows, and at ff_cold a clock edge stopped the run
* with "Timestep too small", at 433 ns with no limit and at the falling edge
* near 280 ns with 250 ps. Copies at 100 and 50 ps ran through.
tran 1n @STOP@ 0 100p
set wr_singlescale
set wr_vecnames
wrdata recovery.txt v(rfout) v(gain_low) v(xdut.switch)
.endc
.end
