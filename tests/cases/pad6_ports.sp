* 6.02 dB pi attenuator between port sources
.subckt pad a b
* voltage ratio 2 in 50 ohm
Rshunt1 a 0 150
Rseries a b 37.5
Rshunt2 b 0 150
.ends pad

* ports as in the rf bench
* The port sources serve both runs: their z0 is a noiseless source and load in
* .noise, so no separate noise copy is needed.
Xsp in out pad
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50

.temp 27
.control
set num_threads=1
sp lin 3 1.565G 1.585G
set wr_singlescale
set wr_vecnames
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
noise v(out) V1 lin 3 1.565G 1.585G
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
