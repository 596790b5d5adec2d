* Gain-step shunt

.subckt gain_switch TANK GATE VDD VSS

* series capacitor
* 4.4 pF, 23 ohm at 1.575 GHz, about equal to the 20 ohm of rppd and channel
* behind it. At that ratio the MIM's corner and the rppd's corner move the
* shunt's admittance in opposite directions, so the step holds over the
* passive corners. The size centres the step near 11.8 dB at tt, where the
* taps' 16.5 dB leave about 4.7 dB of hysteresis for the mismatch samples.
* It also blocks the tank's DC, so the switch node can sit between the rails.
XCs TANK MID cap_cmim w=54.2u l=54.2u

* series resistor
* 16.7 ohm, most of the series resistance, so that the channel's rise with
* temperature (3.6 ohm at tt) moves the step little. 0.5 um is the shortest
* rppd, and its contact ends carry a third of it.
XRshunt MID DRAIN VSS rppd w=12u l=0.5u

* switch node bias
* Two 60 kohm rppd hold DRAIN at half supply, so the off switch sees the tank's
* swing centred between the rails and neither its channel nor its junction
* conducts until the swing nears 1 V. They load the tank with 30 kohm
* and take 20 uA from VDD while the switch is on.
XRbiasp VDD DRAIN VSS rppd w=0.5u l=115u
XRbiasn DRAIN VSS VSS rppd w=0.5u l=115u

* switch
* 176 um gives 3.6 ohm on and 108 fF at TANK off (tt). The channel's
* resistance rises by half from -40 to 125 C and would take the step down at
* the hot corners, so it is kept to a small share of the series resistance.
* Fingers of 4 um keep the kit's model inside its range (Design failures,
* "Wide single-finger PMOS").
XMsw DRAIN GATE VSS VSS sg13_lv_nmos w=176u l=0.13u ng=44

.ends gain_switch
