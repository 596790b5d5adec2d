* 50 ohm thru between port sources
* The wire is a 1 mohm resistor. Its own noise adds 2e-5 to F at 290 K, far below
* what the tests resolve.
.subckt thru a b
Rwire a b 1m
.ends thru

* ports as in the rf bench
* The port sources serve both runs: their z0 is a noiseless source and load in
* .noise, so no separate noise copy is needed.
Xsp in out thru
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
