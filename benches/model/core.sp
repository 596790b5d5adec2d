* LNA core characterisation

.include @HEADER@
.include @NETLIST@

* core at the amplifier's operating point
Ven en 0 {vdd}
Ibias vdd ibias 100u
Xdut rfin rfout ibias en src tank vdd 0 lna_core

* ports
* Each port is held at its operating voltage, so the bias is that of the
* amplifier, and is an AC short until it is driven.
Vrfin rfin 0 0 ac 0
Vgate xdut.gate 0 @GATE@ ac 0
Vsrc src 0 @SRC@ ac 0
Vtank tank 0 @TANK@ ac 0
Vrfout rfout 0 0 ac 0
Vibias ibias 0 @IBIAS@ ac 0
Vvdd vdd 0 @VDD@ ac 0

* drain current sense for the noise run
Hsense sense 0 Vtank 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transfer curve
dc vgate @LOW@ @HIGH@ 1m
wrdata dc.txt i(vtank)

* admittance, one port driven at a time
alter vrfin acmag = 1
ac lin 15 1.4G 1.75G
wrdata ac_rfin.txt i(vrfin) i(vgate) i(vsrc) i(vtank) i(vrfout) i(vibias) i(vvdd)
alter vrfin acmag = 0
alter vgate acmag = 1
ac lin 15 1.4G 1.75G
wrdata ac_gate.txt i(vrfin) i(vgate) i(vsrc) i(vtank) i(vrfout) i(vibias) i(vvdd)
alter vgate acmag = 0
alter vsrc acmag = 1
ac lin 15 1.4G 1.75G
wrdata ac_src.txt i(vrfin) i(vgate) i(vsrc) i(vtank) i(vrfout) i(vibias) i(vvdd)
alter vsrc acmag = 0
alter vtank acmag = 1
ac lin 15 1.4G 1.75G
wrdata ac_tank.txt i(vrfin) i(vgate) i(vsrc) i(vtank) i(vrfout) i(vibias) i(vvdd)
alter vtank acmag = 0
alter vrfout acmag = 1
ac lin 15 1.4G 1.75G
wrdata ac_rfout.txt i(vrfin) i(vgate) i(vsrc) i(vtank) i(vrfout) i(vibias) i(vvdd)
alter vrfout acmag = 0
alter vibias acmag = 1
ac lin 15 1.4G 1.75G
wrdata ac_ibias.txt i(vrfin) i(vgate) i(vsrc) i(vtank) i(vrfout) i(vibias) i(vvdd)
alter vibias acmag = 0
alter vvdd acmag = 1
ac lin 15 1.4G 1.75G
wrdata ac_vdd.txt i(vrfin) i(vgate) i(vsrc) i(vtank) i(vrfout) i(vibias) i(vvdd)
alter vvdd acmag = 0

* drain current noise with every port shorted
alter vgate acmag = 1
noise v(sense) vgate lin 3 1.574G 1.576G
setplot previous
wrdata drain_noise.txt onoise_spectrum
.endc

.end
