* LNA with the lumped coils

.include lna_core.spice
.include coil.spice
.include gain_switch.spice
.include driver.spice
.include detector.spice
.include comparator.spice

.subckt lna_lumped RFIN RFOUT IBIAS EN CLK GAIN_LOW OVER UNDER VDD VSS
Xcore RFIN RFOUT IBIAS EN SRC TANK VDD VSS lna_core

* source degeneration
* 0.6 nH sets Re(Zin) near 50 ohm on the extracted core. A larger Ls lowers K
* near 10 GHz, where the drawn SRC-to-TANK capacitance closes a loop through it
* (0.9 nH gave K 1.01 at ss_cold).
XLs SRC VSS coil l=0.6n q=5

* tank coil
* 6 nH, Q 5: Rp near 310 ohm, the top of the planned range for gain
XLd VDD TANK coil l=6.0n q=5

* gain step
Xdriver GAIN_LOW SWITCH VDD VSS driver
Xswitch TANK SWITCH VDD VSS gain_switch

* level detection
Xdetector TANK ATTACK RELEASE REF GAIN_LOW IBIAS VDD VSS detector
Xover ATTACK REF CLK OVER IBIAS VDD VSS comparator
Xunder REF RELEASE CLK UNDER IBIAS VDD VSS comparator
.ends lna_lumped
