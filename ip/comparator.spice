* Clocked comparator

.subckt comparator INP INN CLK OUT IBIAS VDD VSS

* bias current
* A 0.3 um finger on Mref gives about 4.4 uA at tt, mirrored 1:1 into the tail
XMn BIASP IBIAS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMbias BIASP BIASP VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMtail TAIL BIASP VDD VDD sg13_lv_pmos w=2u l=1u ng=1

* preamp
* PMOS inputs take the detectors' 0.25 V. 8 um by 1 um holds the pair's
* offset near 1 mV against the 33 mV between the reference and a quiet
* detector, and adds 49 fF to each detector output. 224 kohm loads give a
* gain near 12 and 0.48 V for the latch. About 8 mV of the latch's kickback
* still reaches each input at a clock edge and decays within 30 ns.
XMp1 PA INP TAIL VDD sg13_lv_pmos w=8u l=1u ng=1
XMp2 PB INN TAIL VDD sg13_lv_pmos w=8u l=1u ng=1
XRa PA VSS VSS rppd w=0.5u l=430u
XRb PB VSS VSS rppd w=0.5u l=430u

* clock buffer
XMc1p CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc1n CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMc2p PHI CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMc2n PHI CLKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* latch
* A StrongARM turned over for the low input level: it resets O1 and O2 low
* while CLK is high and decides at CLK's falling edge. The 0.25 um gates
* keep its offset, divided by the preamp's gain, below the pair's.
XMt P PHI VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMi1 X1 PA P VDD sg13_lv_pmos w=4u l=0.25u ng=1
XMi2 X2 PB P VDD sg13_lv_pmos w=4u l=0.25u ng=1
XMx1 O1 O2 X1 VDD sg13_lv_pmos w=2u l=0.25u ng=1
XMx2 O2 O1 X2 VDD sg13_lv_pmos w=2u l=0.25u ng=1
XMy1 O1 O2 VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1
XMy2 O2 O1 VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1
XMr1 X1 PHI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMr2 X2 PHI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMr3 O1 PHI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMr4 O2 PHI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* hold
* NOR latch: O1 high sets it, O2 high clears it, and the reset phase keeps
* it. OUT changes a few ns after CLK falls and holds through the rising
* edge, half a period later, where the controller samples it.
XMq1p QN1 O2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMq2p Q QB QN1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMq1n Q O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMq2n Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMb1p QBN1 O1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMb2p QB Q QBN1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMb1n QB O1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMb2n QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* output
XMop OUT QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMon OUT QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator
