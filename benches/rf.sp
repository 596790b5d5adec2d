* LNA small-signal bench

.include ../ip/lna.spice
.include package.spice

* supply, bias and enable
Vdd vddb 0 {vdd}
Ibias vddb ibias 100u
Ven en 0 {vdd}

* hold the clock and the gain state
* A dac_bridge reads 0 V at the operating point, so an AC bench sets both from sources.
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

* operating point
* The supply current less IBIAS holds M1 and the level detection, so the post
* script reads M1's own current from the source coil.
op
let supply_ma = (-i(vdd) - 100u) * 1000
echo "supply_ma = $&supply_ma"
* M1's drain has no metal, so the post script finds it among all nodes
print all > op.txt

* band
sp lin 21 1.565G 1.585G
wrdata sp_band.txt S_1_1 S_2_1 S_1_2 S_2_2

* stability range
sp dec 100 0.1G 10G
wrdata sp_wide.txt S_1_1 S_2_1 S_1_2 S_2_2

* stability past the range, reported only
sp lin 101 10G 20G
wrdata sp_high.txt S_1_1 S_2_1 S_1_2 S_2_2

* noise, with each device's share
noise v(rfout) V1 lin 3 1.574G 1.576G 1

* noise spectrum, the plot before the totals
setplot previous
wrdata noise.txt inoise_spectrum
wrdata noise_parts.txt all

* S-parameters for the plots
* Both plot sweeps hold 1.575 GHz, so their curves pass through the row figures.
sp lin 241 1.0G 2.2G
wrdata sp_plot.txt S_1_1 S_2_1 S_1_2 S_2_2

* noise for the plots
noise v(rfout) V1 lin 33 1.2G 2.0G
setplot previous
wrdata noise_wide.txt inoise_spectrum
.endc

.end
