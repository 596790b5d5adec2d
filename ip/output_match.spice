* Output tank and match

.subckt output_match TANK RFOUT VDD VSS

* tank capacitance
* 0.23 pF tunes Ld to 1.575 GHz with the divider, M2's drain, the off gain
* switch (175 fF) and the level detectors' taps (53 fF)
XCd TANK VSS cap_cmim w=12.4u l=12.4u

* tank resistor
* 1.06 kohm in parallel with the drawn Ld (Q 6.3 to 9.0 over the corners) sets
* the tank's loss, so S21 sits near 19 dB with RFOUT matched, S12 stays under
* -31.5 dB at ss_hot and ff_hot_1v08, and K holds above 1 out to 20 GHz. It
* carries no DC, because the tank sits at VDD through Ld.
XRtank TANK VDD VSS rppd w=3u l=12u

* capacitive divider
* C1 1.54 pF and C2 0.49 pF with the 150 fF pad raise the 50 ohm load to
* about 190 ohm at the tank, near the loss of Ld, Rtank and M2's output
XC1 TANK RFOUT cap_cmim w=32u l=32u
XC2 RFOUT VSS cap_cmim w=18u l=18u

* output bleed
* 10 kohm holds RFOUT at VSS for DC and takes 0.5% of the signal power
XRbleed RFOUT VSS VSS rppd w=0.5u l=19u

.ends output_match
