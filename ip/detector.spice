* Level detectors

.subckt detector TANK ATTACK RELEASE REF GAIN_LOW IBIAS VDD VSS

* local supply
* The tone reaches the on-die VDD through the bondwire (about 10 mV at the
* attack level at tt), while the taps divide TANK against VSS. Every
* detector gate, source resistor and body therefore returns to VDET, which
* 1 kohm and 6 pF (17 ohm at 1.575 GHz) hold to under 1 mV of it, so the
* detectors measure the tank against VSS as RFOUT does. The drop is 7 mV.
XRsup VDD VDET VSS rppd w=1u l=3.8u
XCsup VDET VSS cap_cmim w=63u l=63u

* bias current
* A 0.3 um finger against Mref's two 2.5 um fingers gives about 5 uA at tt
* (3.7 to 6.3 uA over the corners). Only ratios below depend on it.
XMn BIASN IBIAS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* bias diode
* Nine detector devices in parallel over a ninth of Rs, so each detector
* carries a ninth of the mirror's current, about 0.57 uA at tt, and the
* reference's double device two ninths. Each Rs, this one included, meets
* VDET through a PMOS that is on, sized to the current it carries, so the
* release detector's state switch has its equal in every leg.
XMrbias RBIAS VSS VDET VDET sg13_lv_pmos w=90u l=0.13u ng=9
XRsbias RBIAS SBIAS VSS rppd w=4.5u l=30u
XMbias BIASN BIASN SBIAS VDET sg13_lv_pmos w=360u l=1u ng=36
XCbias BIASN VDET cap_cmim w=20u l=20u

* taps
* Release 0.83 and attack 0.13 of the tank at tt. Each detector's gate also
* follows part of its source, so the swings that count are 0.73 and 0.115,
* 16.1 dB apart: the 12 dB step, 4 dB of hysteresis and 0.1 dB that centres
* the spread of 16 mismatch samples in the hysteresis row. The attack node
* has a shunt cap, so its total capacitance (about 205 fF with the
* detector's) is three quarters of the release node's. The cap_cmim corners
* and the detector's own capacitance then move both ratios almost alike.
XCa TANK SA cap_cmim w=4.23u l=4.23u
XCsa SA VSS cap_cmim w=9.38u l=9.38u
XCb TANK SB cap_cmim w=12.15u l=12.15u

* state inverter
* Near minimum size, because it drives only the gates of a 10 um and a 1 um
* PMOS, which change state with the gain.
XMhighp HIGH GAIN_LOW VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMhighn HIGH GAIN_LOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* attack detector
* The tap drives the source, so the current follows it with 1/Ut rather than
* 1/(n Ut), and the node carries the inner drain diffusions and the overlap
* but not the gate area. 40 um by 1 um in 10 um fingers stays in weak
* inversion at 0.57 uA with 0.35 mV of Vt mismatch and 47 fF on the node. A
* longer gate or more current puts more channel charge on the node, and a
* smaller device matches worse against the 13% step of the reference.
* Rs (15.6 kohm, 9 mV) only returns the source to VDET and takes a quarter
* of the rise. RL turns 0.57 uA into 0.25 V. With its own edges, the drain
* and the comparator's input the output holds about 107 fF, and a small step
* in level reaches 63% in 85 ns. Each gate has its own 20 kohm and 0.3 pF,
* because a gate node shared with the release detector carried its swing to
* the others and moved the attack by 0.9 dB.
XMra RA VSS VDET VDET sg13_lv_pmos w=10u l=0.13u ng=1
XRsa RA SA VSS rppd w=0.5u l=30u
XRga BIASN GA VSS rppd w=0.5u l=38u
XCga GA VDET cap_cmim w=14u l=14u
XMa SA GA ATTACK VDET sg13_lv_pmos w=40u l=1u ng=4
XRla ATTACK VSS VSS rppd w=0.5u l=840u

* release detector
XMrb RB HIGH VDET VDET sg13_lv_pmos w=10u l=0.13u ng=1
XRsb RB SB VSS rppd w=0.5u l=30u
XRgb BIASB GB VSS rppd w=0.5u l=38u
XCgb GB VDET cap_cmim w=14u l=14u
XMb SB GB RELEASE VDET sg13_lv_pmos w=40u l=1u ng=4
XRlb RELEASE VSS VSS rppd w=0.5u l=840u

* release detector off in the high state
* Biased, it rectified the 0.83 of the tank on its source and returned the
* tones' third-order products into the tank. In the high state it is never
* read, so its gate goes to VDET and its source resistor to BIASN, which
* holds it 0.6 V further off than its bias, past the two tones' common peak
* of 0.32 V at -30 dBm a tone. With the gate alone at VDET it still returned
* 1.3 uA at the products' frequencies. Rsb carries no DC there, so BIASN
* gives no current. RELEASE then stays at VSS, which also keeps the UNDER
* comparator's preamp still when a tone starts: its tail pulled REF up by
* 35 mV once RELEASE rose. The pass device parts GB from BIASN, so the
* pull-up takes nothing from the shared bias. When the gain steps down, Cgb's
* charge lifts BIASN by about 14 mV, and ATTACK less REF takes some 300 ns
* to recover, while only UNDER counts.
XMpass BIASB HIGH BIASN VDET sg13_lv_pmos w=1u l=0.13u ng=1
XMoff GB GAIN_LOW VDET VDET sg13_lv_pmos w=1u l=0.13u ng=1
XMlow RB GAIN_LOW BIASN VDET sg13_lv_pmos w=1u l=0.13u ng=1

* reference
* Two detectors without a tap, as one device of twice the width with half of
* Rs and of the gate resistor, over 17/30 of RL (17 segments of 28 um), so
* both comparators trip where a detector's current has risen by 13% over the
* quiescent one. REF drives both comparators, and at half the resistance it
* still settles faster than ATTACK and RELEASE. A slower REF let ATTACK pass
* it while the bias rose after EN, which the comparator read as OVER.
XMrr RR VSS VDET VDET sg13_lv_pmos w=20u l=0.13u ng=2
XRsr RR SR VSS rppd w=1u l=30u
XRgr BIASN GR VSS rppd w=0.5u l=19u
XCgr GR VDET cap_cmim w=14u l=14u
XMr SR GR REF VDET sg13_lv_pmos w=80u l=1u ng=8
XRlr REF VSS VSS rppd w=0.5u l=476u
.ends detector
