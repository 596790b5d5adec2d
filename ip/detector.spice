* Level detectors

.subckt detector TANK ATTACK RELEASE REF IBIAS VDD VSS

* bias current
* A 0.3 um finger against Mref's two 2.5 um fingers gives about 5 uA at tt
* (3.7 to 6.3 uA over the corners). Only ratios below depend on it.
XMn BIASN IBIAS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* bias diode
* Nine detector devices in parallel over a ninth of Rs, so each detector
* carries a ninth of the mirror's current, about 0.57 uA at tt, and the
* reference's double device two ninths
XRsbias VDD SBIAS VSS rppd w=4.5u l=30u
XMbias BIASN BIASN SBIAS VDD sg13_lv_pmos w=360u l=1u ng=36
XCbias BIASN VDD cap_cmim w=20u l=20u

* taps
* Release 0.82 and attack 0.128 of the tank at tt, 16.2 dB apart: the 12 dB
* step, 4 dB of hysteresis and 0.2 dB that centres the spread of 16
* mismatch samples in the hysteresis row. The attack node has a shunt cap,
* so its total capacitance (196 fF with the detector's 47 fF) is three
* quarters of the release node's. The cap_cmim corners and the detector's
* own capacitance then move both ratios almost alike, and the static
* thresholds lie 16.2 to 16.5 dB apart over the corners. The taps load the
* tank with 60 to 64 fF at 1.575 GHz.
XCa TANK SA cap_cmim w=4.03u l=4.03u
XCsa SA VSS cap_cmim w=9u l=9u
XCb TANK SB cap_cmim w=11.9u l=11.9u

* attack detector
* The tap drives the source, so the current follows it with 1/Ut rather than
* 1/(n Ut), and the node carries the inner drain diffusions and the overlap
* but not the gate area. 40 um by 1 um in 10 um fingers stays in weak
* inversion at 0.57 uA with 0.35 mV of Vt mismatch and 47 fF on the node. A
* longer gate or more current puts more channel charge on the node, and a
* smaller device matches worse against the 13% step of the reference.
* Rs (15.6 kohm, 9 mV) only returns the source to VDD and takes a quarter of
* the rise. RL turns 0.57 uA into 0.25 V. With its own edges, the drain and
* the comparator's input the output holds about 107 fF, and a small step in
* level reaches 63% in 85 ns, while a -20 dBm tone in the high state takes
* the output past the reference in 29 ns (tt). Each gate has its own 20 kohm
* and 0.3 pF, because a gate node shared with the release detector carried
* its swing to the others and moved the attack by 0.9 dB.
XRsa VDD SA VSS rppd w=0.5u l=30u
XRga BIASN GA VSS rppd w=0.5u l=38u
XCga GA VDD cap_cmim w=14u l=14u
XMa SA GA ATTACK VDD sg13_lv_pmos w=40u l=1u ng=4
XRla ATTACK VSS VSS rppd w=0.5u l=840u

* release detector
XRsb VDD SB VSS rppd w=0.5u l=30u
XRgb BIASN GB VSS rppd w=0.5u l=38u
XCgb GB VDD cap_cmim w=14u l=14u
XMb SB GB RELEASE VDD sg13_lv_pmos w=40u l=1u ng=4
XRlb RELEASE VSS VSS rppd w=0.5u l=840u

* reference
* Two detectors without a tap, as one device of twice the width with half of
* Rs and of the gate resistor, over 17/30 of RL (17 segments of 28 um), so
* both comparators trip where a detector's current has risen by 13% over the
* quiescent one. REF drives both comparators, and at half the resistance it
* still settles faster than ATTACK and RELEASE. A slower REF let ATTACK pass
* it while the bias rose after EN, which the comparator read as OVER.
XRsr VDD SR VSS rppd w=1u l=30u
XRgr BIASN GR VSS rppd w=0.5u l=19u
XCgr GR VDD cap_cmim w=14u l=14u
XMr SR GR REF VDD sg13_lv_pmos w=80u l=1u ng=8
XRlr REF VSS VSS rppd w=0.5u l=476u
.ends detector
