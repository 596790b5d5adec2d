* Gain switch driver

.subckt driver IN OUT VDD VSS

* input stage
* Three inversions, so GAIN_LOW high pulls the gate low and turns the switch on.
* Near minimum size, because it loads only the logic's output.
XMp1 N1 IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMn1 N1 IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* middle stage
* About five times the input stage, on the way to the output stage's load
XMp2 N2 N1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMn2 N2 N1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* output stage
* The pull-up is the wide one. It holds the off switch's gate at VDD against the
* tank's swing through Cgd, and its 30 ohm keeps that path's loss at TANK small.
* The pull-down only has to hold the on switch's gate at VSS, where the drain
* barely moves. The gate crossed half supply 0.15 to 0.32 ns after GAIN_LOW at
* tt, ss_hot and ff_cold.
XMp3 OUT N2 VDD VDD sg13_lv_pmos w=64u l=0.13u ng=16
XMn3 OUT N2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4

.ends driver
