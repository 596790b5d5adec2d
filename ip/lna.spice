* LNA with the drawn coils

.include lna_core.spice
.include ld_coil.spice
.include ls_coil.spice
.include gain_switch.spice
.include driver.spice
.include detector.spice
.include comparator.spice

.subckt lna RFIN RFOUT IBIAS EN CLK GAIN_LOW OVER UNDER VDD VSS
Xcore RFIN RFOUT IBIAS EN SRC TANK VDD VSS lna_core

* source degeneration
XLs SRC VSS ls_coil

* tank coil
XLd VDD TANK VSS ld_coil

* gain step
Xdriver GAIN_LOW SWITCH VDD VSS driver
Xswitch TANK SWITCH VDD VSS gain_switch

* level detection
Xdetector TANK ATTACK RELEASE REF GAIN_LOW IBIAS VDD VSS detector
Xover ATTACK REF CLK OVER IBIAS VDD VSS comparator
Xunder REF RELEASE CLK UNDER IBIAS VDD VSS comparator
.ends lna
