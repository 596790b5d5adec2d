* LNA small-signal bench in both gain states

.include ../ip/lna.spice
.include package.spice

* supply, bias and enable
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u
Ven en 0 {vdd}

* hold the clock and set the gain state
* GAIN_LOW starts low and the control block alters it to the supply. A
* dac_bridge reads 0 V at the operating point, so the state comes from a source.
Vclk clk 0 0
Vgain gain_low 0 0

* amplifier on its board
Xpkg boardin rfin rfout vddb vdd package
Xdut rfin rfout ibias en clk gain_low over under vdd 0 lna

* ports
* The port sources' z0 is noiseless in .noise, so the same ports serve the
* noise run as a noiseless 50 ohm source and load.
V1 boardin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high state
op
let supply = v(vddb)
set supply = $&supply
let switch_gate_high = v(xdut.switch)
let switch_drain_high = v(xdut.xswitch.drain)
echo "switch_gate_high_v = $&switch_gate_high"
echo "switch_drain_high_v = $&switch_drain_high"
sp lin 1 1.575G 1.575G
wrdata high_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
ac lin 1 1.575G 1.575G
wrdata high_ac.txt v(xdut.tank) v(rfout)

* low state
alter vgain dc = $supply
op
let switch_gate_low = v(xdut.switch)
echo "switch_gate_low_v = $&switch_gate_low"
sp lin 1 1.575G 1.575G
wrdata low_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
ac lin 1 1.575G 1.575G
wrdata low_ac.txt v(xdut.tank) v(rfout)

* band and stability range
sp lin 21 1.565G 1.585G
wrdata low_band.txt S_1_1 S_2_1 S_1_2 S_2_2
sp dec 100 0.1G 10G
wrdata low_wide.txt S_1_1 S_2_1 S_1_2 S_2_2

* noise
noise v(rfout) V1 lin 3 1.574G 1.576G 1
setplot previous
wrdata low_noise.txt inoise_spectrum
.endc

.end
