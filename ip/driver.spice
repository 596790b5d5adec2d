* Gain switch driver

.subckt driver IN OUT VDD VSS

* input stage
* Two inversions, so GAIN_LOW high drives the gate high and turns the NMOS switch
* on. Small, because it loads only the logic's output.
XMp1 N1 IN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMn1 N1 IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* output stage
* The pull-down is the strong one. It holds the off switch's gate at VSS against
* the tank's swing through Cgd, and its low resistance keeps that path's loss
* at TANK small. The pull-up only has to hold the on switch's gate at VDD,
* where the drain barely moves.
XMp2 OUT N1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMn2 OUT N1 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6

.ends driver
