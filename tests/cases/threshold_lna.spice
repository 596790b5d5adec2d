* Amplifier with its level detection

.include lna_core.spice

.subckt lna RFIN RFOUT IBIAS EN CLK GAIN_LOW OVER UNDER VDD VSS
Xcore RFIN RFOUT IBIAS EN SRC TANK VDD VSS lna_core
XLs SRC VSS coil l=0.6n q=5
XLd VDD TANK coil l=6.0n q=5
Xdriver GAIN_LOW SWITCH VDD VSS driver
Xswitch TANK SWITCH VDD VSS gain_switch

* level detection
Xdetector TANK ATTACK RELEASE REF GAIN_LOW IBIAS VDD VSS detector
Xover ATTACK REF CLK OVER IBIAS VDD VSS
+ comparator
Xunder REF RELEASE CLK UNDER IBIAS VDD VSS comparator
.ends lna
