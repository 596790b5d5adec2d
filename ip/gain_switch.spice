* Gain-step shunt

.subckt gain_switch TANK GATE VDD VSS

* series capacitor
* 4.4 pF (23 ohm at 1.575 GHz) against about 16 ohm of rppd and channel. With the
* resistance below the reactance, the conductance R/(R^2 + X^2) rises with both
* R and C, so the slow corners, where rppd and MIM run high, shunt more and
* follow the tank's own lower Q there. A plain 36 ohm rppd shunt spread the step
* over 2.4 to 2.5 dB across the corners, this one over 0.7 dB.
XCs TANK MID cap_cmim w=54u l=54u

* DC path across the capacitor
* 200 ohm ties DRAIN to the tank's DC level and, being far above the capacitor's
* 23 ohm, adds under 3 ohm to the shunt. The off switch conducts on strong
* tank peaks and pumps DRAIN down like a clamp. With only a 20 kohm bleed to VDD
* in its place, a -12 dBm tone took DRAIN to -0.5 V, 1.7 V below VDD.
XRdc TANK MID VSS rppd w=4u l=2.8u

* series resistor
* 0.5 um is the shortest rppd. Its contact ends, which have no corner spread in
* the kit's model and a negative temperature coefficient, carry a third of its
* 6.5 ohm.
XRshunt MID DRAIN VSS rppd w=31u l=0.5u

* switch
* 300 um gives 6.8 ohm at tt (4.5 to 9.8 ohm over the corners) and about 170 fF
* at TANK when off. Source and body are at VDD, where TANK sits for DC.
XMsw DRAIN GATE VDD VDD sg13_lv_pmos w=300u l=0.13u ng=30

.ends gain_switch
