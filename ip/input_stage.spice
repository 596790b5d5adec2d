* Input stage

* ten finger pairs
* Each M1 finger shares an uncontacted diffusion with one M2 finger, so every
* pair has a cascode node of its own (LVS of the stacked layout needs this).
* Finger 2.5 um keeps rfmode gate resistance near 86 ohm a finger, 0.7 ohm over 120.
* Areas are given by hand: source and drain contacts are shared by two fingers
* (0.38 um), the cascode diffusion is 0.18 um (Gat.b) and belongs to one pair.
.subckt input_unit TANK GATE SRC CASC VSS
XM1a n1 GATE SRC VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.475p ps=2.88u ad=0.225p pd=2.68u
XM2a TANK CASC n1 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.225p ps=2.68u ad=0.475p pd=2.88u
XM1b n2 GATE SRC VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.475p ps=2.88u ad=0.225p pd=2.68u
XM2b TANK CASC n2 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.225p ps=2.68u ad=0.475p pd=2.88u
XM1c n3 GATE SRC VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.475p ps=2.88u ad=0.225p pd=2.68u
XM2c TANK CASC n3 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.225p ps=2.68u ad=0.475p pd=2.88u
XM1d n4 GATE SRC VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.475p ps=2.88u ad=0.225p pd=2.68u
XM2d TANK CASC n4 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.225p ps=2.68u ad=0.475p pd=2.88u
XM1e n5 GATE SRC VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.475p ps=2.88u ad=0.225p pd=2.68u
XM2e TANK CASC n5 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.225p ps=2.68u ad=0.475p pd=2.88u
XM1f n6 GATE SRC VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.475p ps=2.88u ad=0.225p pd=2.68u
XM2f TANK CASC n6 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.225p ps=2.68u ad=0.475p pd=2.88u
XM1g n7 GATE SRC VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.475p ps=2.88u ad=0.225p pd=2.68u
XM2g TANK CASC n7 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.225p ps=2.68u ad=0.475p pd=2.88u
XM1h n8 GATE SRC VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.475p ps=2.88u ad=0.225p pd=2.68u
XM2h TANK CASC n8 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.225p ps=2.68u ad=0.475p pd=2.88u
XM1i n9 GATE SRC VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.475p ps=2.88u ad=0.225p pd=2.68u
XM2i TANK CASC n9 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.225p ps=2.68u ad=0.475p pd=2.88u
XM1j n10 GATE SRC VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.475p ps=2.88u ad=0.225p pd=2.68u
XM2j TANK CASC n10 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1 as=0.225p ps=2.68u ad=0.475p pd=2.88u
.ends input_unit

* twelve units, 120 fingers, W = 300 um
* Cgg 0.65 pF and gm 58 mS at 5.25 mA (44 uA a finger, moderate inversion) give
* fT near 14 GHz. The extracted devices lose part of Cgg (the gate node reads
* 540 fF against 659 fF), so Re(Zin) = 50 ohm takes Ls = 0.6 nH there.
.subckt input_stage TANK GATE SRC CASC VSS
Xu1 TANK GATE SRC CASC VSS input_unit
Xu2 TANK GATE SRC CASC VSS input_unit
Xu3 TANK GATE SRC CASC VSS input_unit
Xu4 TANK GATE SRC CASC VSS input_unit
Xu5 TANK GATE SRC CASC VSS input_unit
Xu6 TANK GATE SRC CASC VSS input_unit
Xu7 TANK GATE SRC CASC VSS input_unit
Xu8 TANK GATE SRC CASC VSS input_unit
Xu9 TANK GATE SRC CASC VSS input_unit
Xu10 TANK GATE SRC CASC VSS input_unit
Xu11 TANK GATE SRC CASC VSS input_unit
Xu12 TANK GATE SRC CASC VSS input_unit
.ends input_stage
