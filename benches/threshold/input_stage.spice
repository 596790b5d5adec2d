* Input stage stand-in of the threshold bench

* gate bias and envelope of the RF on M1's gate, driven by each deck
.global standin_gate standin_envelope

.subckt input_stage TANK GATE SRC CASC VSS

* input pair
* M1 and M2, 120 fingers of 2.5 um each, as one device each. That keeps
* their capacitance on the tank and M1's clipping at a fraction of the
* cost of 240 RF fingers.
XM2 TANK CASC N VSS sg13_lv_nmos w=300u l=0.13u ng=120 rfmode=1
XM1 N G SRC VSS sg13_lv_nmos w=300u l=0.13u ng=120 rfmode=1

* gate drive
* The deck sets the gate's DC so that M1 carries the cascode current of the
* amplifier's own operating point, and adds a 1.575 GHz tone at the
* envelope in dB of 1 V. GATE stays on Cin and the bias feed.
Brf G standin_gate v = pow(10, v(standin_envelope) / 20) * sin(2 * pi * 1.575e9 * time)

.ends input_stage
