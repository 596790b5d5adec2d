Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan and reported only faults they could show. A second set of cases (S1, S2) came later from reading the plan, and a second round on the layout, gain and model plan gave L1 to L4. A third round on the drawn spirals and the gain-step mode gave G1 to G5, and a reading of the landed design with the drawn spirals gave D1 and D2, and a reading of its documents D3. A reading of the gain-step mode's first cut with scratch runs gave E1 to E8, and the review of the changed plan gave H1 to H5. The table gives each case, its severity, the fix in the design and the test or run that covers it. Where the covering run belongs to later work (layout, model, the gain-step mode), the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The function bench reads gain and current before the bias has settled. With 20 kohm into 5 pF the enable time constant is over 100 ns, and a 300 ns run read 4 mW and 13.6 dB where the settled circuit gives much more.
     - serious
     - Cin is 2 pF and Rbig 10 kohm, so Rbig (Cin + Cgs) is near 27 ns. The supply current needs about 6.5 time constants to settle within 1%, because 1% of current is about 0.1% of Vgs. The tone starts 500 ns after EN, and the post script fails unless two 63-cycle windows agree within 0.1 dB and 1% in supply current. The enable time is printed.
     - function bench at every corner (``enable_ns``, two-window check)
   * - R2
     - Lg is sized as if Cin added capacitance, so the input loop resonates near 1.70 GHz and S11 reaches -8.1 dB at the band edge.
     - serious
     - Lg, Ls and the output network were tuned together on the whole input loop, and Lg and Ls were retuned on the extracted core (Lg 16.5 nH, Ls 0.6 nH).
     - rf bench, rows s11 at every corner and over mismatch
   * - R3
     - The 150 fF pad and M1's Cgd with its Miller factor are left out of the match, so Re(Zin) at RFIN falls to 13 to 18 ohm and S11 reaches -3 dB.
     - serious
     - Every bench places the pad and ESD load on the die side of RFIN and at RFOUT (``benches/package.spice``), and the match was tuned with them in place.
     - rf bench, rows s11 and s21
   * - R4
     - NF reads 0.093 dB high because a resistor's ``temp=`` adds TNOM in ngspice 45, and the port sources' z0 is silent in .noise.
     - serious
     - Source and load are noiseless, and F = 1 + v_n,in^2 / (4 k T0 Rs) at T0 = 290 K.
     - ``tests/test_noise.py``: a thru reads 0.00 dB at -40, 27 and 125 C, a 6 dB pad reads 6.02 dB at 16.85 C and 6.13 dB at 27 C
   * - R5
     - Mref sits at Vds = Vgs while M1 sees VDD - Vgs2, so the mirror ratio falls at the slow corners and the noise and gain budgets assumed too much current.
     - serious
     - The ratio is 1:60 (two reference fingers against 120). The Ls coil's DC drop also degenerates M1, so M1 carries 5.25 mA at tt. M1's current and Vds are printed at every corner, and gain and noise rows are judged with the real current.
     - rf bench (``m1_id_ma``, ``m1_vds``) at every corner
   * - R6
     - The noise budget has the Rp item ten times too large and misses gate resistance and Ls loss, so the plan's remedy (more current) acts on a small item.
     - serious
     - The budget was redone with Lg and M1 as the largest items. The NF rows are held from .noise at every corner, with large margin (0.91 dB at tt, 1.22 dB at ss_hot with the drawn coils).
     - rf bench, rows nf and nf_mismatch. The rf bench writes each device's share of the noise, and ``make noise-table`` groups it (datasheet, Noise).
   * - R7
     - rfmode=1 adds about 40 ohm of gate resistance to each instance, so one 120-finger instance reads NF 2.75 dB. Capacitance-only extraction never sees the gate and source straps.
     - serious
     - The input stage is 120 single-finger M1 and M2 pairs, which the model gives 86 ohm each (0.72 ohm over 120). Strap resistance comes with the layout script.
     - rf bench, nf row. The straps bench in ``signoff/lna_core.toml`` holds the source strap to 0.2 ohm and the spread of source and gate strap resistance over the fingers. The rf_schematic bench prints the schematic's S21 and S11 beside the rf bench's extracted figures at every corner.
   * - R8
     - A model whose gm feeds only the tank reads IIP3 about 2.6 dB low, because the third-order current in the circuit returns through Ls.
     - serious
     - The model's channel current returns through its own Ls, which it takes with its loss and shunts from the drawn coil's netlist.
     - model bench, row iip3 at every corner, and the transistor two-tone run at tt (``make two-tone``)
   * - R9
     - The function bench on 240 rfmode fingers costs about 2 s per ns, so a long settle at fine steps takes 45 minutes a corner.
     - serious
     - The settling phase runs at 1 ns steps and the tone starts only after it. The deck selects KLU, because the default solver ran seven times slower at -40 C. The bench has a 20-minute limit per run, and took about 2 minutes a corner on the schematic.
     - function bench run time in ``signoff run``
   * - S1
     - No bench shows that EN low turns the amplifier off. A Moff wired to VSS, or too weak for IBIAS, leaves M1 at full current with EN low while every row passes.
     - serious
     - The function bench starts with EN low and prints the idle supply current. A row of the project's own configuration (``idle``) holds it below 0.2 mA at every corner, where IBIAS alone is 0.1 mA.
     - function bench, row idle at every corner
   * - S2
     - The uncontacted cascode diffusion gives each finger pair a middle net of its own, so 12 units of ng = 10 can't match the drawn core in LVS.
     - serious
     - The input stage is written as 120 single-finger pairs, each with its own cascode node and hand-given junction areas. The drawn pairs share source and drain contacts exactly as the hand-given junction areas assume, and Magic extracts the same areas.
     - LVS of the drawn core in ``signoff/lna_core.toml``, and the gate_head fault, which LVS must catch
   * - L1
     - The extracted devices carry pre_layout=0, so M1's gate capacitance falls by about a quarter and the match tuned on the schematic reads S11 near -8 dB at the band edge.
     - serious
     - Lg and Ls, both off the core, were retuned on the extracted netlist: Lg 16.5 nH and Ls 0.6 nH. The gate bench prints the gate node's capacitance (540 fF extracted at tt, 659 fF on the schematic), and S11 stays below -8 dB across the band with either. The stretch S21 on the extracted core is reported beside the schematic's.
     - rf bench, row s11 at both band edges at every corner on the extracted core; gate bench; rf_schematic bench's S21 and S11
   * - L2
     - Once the core is drawn, a fault that patches only ``ip/`` no longer reaches the extracted netlist, so the swapped divider would go uncaught.
     - serious
     - The swapped-divider patch changes the layout script as well as the schematic and carries ``build = "make layout"``. The layout fault (gate_head) does the same.
     - faults check of ``signoff run`` on both configurations, with the layout key set
   * - L3
     - LVS refuses cparasitic, so the schematic stability rows would lose their wire loads when the loads leave the core.
     - minor
     - The estimated loads live in ``ip/lna_core_wires.spice``, which only the rf_schematic bench includes.
     - rf_schematic bench, rows k_schematic and delta_schematic
   * - L4
     - A model fitted from gm and g3 alone misses the g2 term that the current through Ls mixes back, so its IIP3 can be 1 to 2 dB off.
     - minor
     - The model is fitted with g2 from the same DC sweep and keeps the low-frequency gate path (Rbig, Cbias, Cin). The transistor two-tone run on the extracted core with the drawn coils at tt reads IIP3 +0.07 dBm against the model's +1.88 dBm. The model keeps Cgs and the body effect linear, and runs of a copy of the model with either term following Vgs moved its IIP3 by about 1 dB either way, so the model's figure is uncertain by a few dB. The transistors still clear the row by 12 dB.
     - model bench, rows iip3 and model_s21 at every corner; ``make two-tone``, recorded in the datasheet
   * - G1
     - A gain switch on RFOUT does not step the tank. Shorting RFOUT turns C1 into tank capacitance and takes the load's share of the tank loss away, so the tank's level rose by 0.9 dB at tt while S21 fell, and detectors on the tank would see no step.
     - serious
     - The gain step is a shunt of about 30 ohm from TANK to VDD, so the tank and RFOUT fall together. A row holds the tank's step to the RFOUT step within 1 dB.
     - rf_low bench (``benches/rf_low.sp``), which runs both states with the switch gate set through the driver: row gain_step (11 to 13 dB) and row step_match (the tank's step less the RFOUT step, within 1 dB) at every corner
   * - G2
     - A coil cell whose extracted netlist holds only the inductor2 instance stops signoff's extraction, because it holds 0 fF against the 106 fF that Magic finds on Ld, and signoff takes only kit devices, R and C in that netlist.
     - serious
     - ``ip/inductor2.spice`` holds the series L and R and the capacitance across the coil. ``layout/coil_netlist.py`` reads the drawn GDS and writes each coil's netlist with the oxide and substrate branches as plain R and C. ``build/coils/substrate.spice`` gives the schematic bench the same branches. The benches carry no coupling between the coils, because the EM run gives a coupling factor below 0.005 (datasheet, Coils).
     - pex, DRC and LVS of ``signoff/ld_coil.toml`` and ``signoff/ls_coil.toml``, and of the coil cells in ``signoff/lna.toml``; rf_schematic bench
   * - G3
     - The drawn coils' higher Q raises the tank's impedance, so S12 rose to -30.8 dB at ss_hot and -29.94 dB at the ff_hot_1v08 crossing with the old divider.
     - serious
     - Rtank, an rppd of 1.06 kohm from TANK to VDD, sets the tank's loss, and C2 grew from 0.36 to 0.49 pF to match RFOUT to it. Re-sizing C1 alone reached S21 19.5 dB and S12 -32.0 dB at that crossing, but left S22 at -6.6 dB and K below 1 from 10 to 20 GHz (Design failures, "Gain and output match with the drawn coils"). S21 reads 19.37 dB at tt, and S12 at most -32.78 dB over the sign-off corners (ss_hot) and -32.31 dB at ff_hot_1v08.
     - rf bench, rows s21 and s12 at every corner; ``make crossings``, recorded in Crossings of the supply and temperature ranges
   * - G4
     - The function bench's tone runs 90 ns, shorter than a detector's settling and two clock periods, so the row that a -40 dBm tone must not step the gain could not fail.
     - minor
     - The tone runs for the detector's settling and three clock periods before the windows, and the bench prints GAIN_LOW and the count of OVER samples.
     - function bench with the controller acting through d_cosim: the tone starts at 320 ns, 290 ns after EN, and runs to 690 ns, past the controller's first acting edge (the eighth after EN, about 490 ns) and three more periods; rows no_step (GAIN_LOW) and no_over (OVER samples from the acting edge) at every corner
   * - G5
     - The hysteresis is the tap ratio (16 dB) less the gain step, so a 13.5 dB step inside a 10 to 14 dB row would leave 2.5 dB, under a 3 dB floor.
     - minor
     - The step row is 11 to 13 dB and the hysteresis row 3 to 6 dB.
     - rf_low bench, row gain_step; threshold bench, rows hysteresis and hysteresis_mismatch (16 samples), and the swapped_taps fault, which must turn the hysteresis negative in row hysteresis_tt
   * - D1
     - The locked Q row of Ls could not run, because signoff asks a row whose bench never uses the corners' supply to say why in its reason, and the locked row had none. It stood open under a 'tool:' row with a row of the project's own in its place.
     - minor
     - The locked row carries the reason (Ls runs from M1's source to VSS). The lock was copied and the tool row and the stand-in row were removed.
     - coil bench in ``signoff/ls_coil.toml``, row q at every corner
   * - D2
     - The model's lower coil Q is not the cautious case for S12 and K. Palace reads Q 11.1 on the final Ld and 11.7 on the final Ls, against the model's 7.5, and a higher Q raises the tank's impedance, S21 and S12.
     - minor
     - The review's run with both coils' series resistance scaled to Palace's Q kept every row at ss_hot and ff_hot_1v08 (its figures are in the review, not rerun here). The fix is a recorded variant with the coils at Palace's Q at those two corners, and the datasheet calls the lower Q cautious only for NF and the Q rows.
     - Not covered yet: the variant is not built. It is a recorded run beside the rows, not a row, so no pending row stands for it.
   * - D3
     - The documents gave VSS as ground with no condition, though common ground inductance puts K below 1 under 10 GHz; idle current and step time were also understated.
     - serious
     - Documents state the conditions.
     - Not covered: no bench puts inductance on VSS
   * - E1
     - The off gain switch clips the tank in the high state. A 200 ohm rppd across the MIM held the PMOS's drain at VDD, so its channel conducted once the tank swung about 0.3 V above VDD, and the high state's input P1dB fell to -18.1 dBm.
     - serious
     - The switch node sits behind the MIM at half supply through two 60 kohm rppd, with no DC path to the tank or a rail, and the switch is a 176 um sg13_lv_nmos to VSS behind 16.7 ohm of rppd and a 4.4 pF MIM. The driver has two inversions. The switch's pairs stay under M2's drain-bulk at every level of the compression bench.
     - rf_low bench, row gain_step at every corner; recovery bench, row recovery at tt, ss_cold and ff_cold; two_tone bench, row iip3_transistor_tt; ``make compression`` at tt and ff_cold against ``compression_bare``, recorded in the datasheet
   * - E2
     - The release detector, driven at its source by 0.82 of the tank, rectifies in the high state and returns third-order products into the tank (about -63.6 dBm at RFOUT against -70.85 dBm without the blocks, two -30 dBm tones).
     - serious
     - In the high state the release detector is turned off: its gate goes to the detectors' supply and its source resistor to the bias line, 0.6 V past its bias. Every source-resistor leg carries an equal PMOS that is on, so the legs still match.
     - two_tone bench, row iip3_transistor_tt, which refuses a slope outside 3 +- 0.3; ``make two-tone-reference`` for the products without the blocks, recorded in the datasheet
   * - E3
     - A MODE change between 00 and 11 whose bits straddle a clock edge shows 01 or 10 for one clock, and the controller acts on it for a whole dwell.
     - serious
     - Not fixed yet: a forced code is to act only once the synchronised code has held for two edges.
     - Not covered yet; the skewed-bit cases of the controller bench come with the fix
   * - E4
     - The gain-step rows never met crossed passives. The step read 11.45 dB at ss_bcs_hot and 12.76 dB at ff_wcs_cold.
     - minor
     - The step's spread over the sign-off corners and the crossings was measured with the new switch and a 4.8 pF MIM, and over the sign-off corners with the final 4.4 pF (Design failures, "Step spread against the hysteresis's centre"). The gain-step benches are not yet part of ``make crossings``.
     - rf_low at the nine corners (recorded in Design failures); not covered yet for gain_step and threshold at the crossings
   * - E5
     - The step_match row reads 0.000 dB by construction, and the swapped divider has no row that it fails.
     - minor
     - Not fixed yet: the row is to be replaced by the tank's swing before and after the step, and a row for S22 in the high state is to catch the swapped divider.
     - Not covered yet; the swapped-divider fault stays a listed miss in ``signoff/pending``
   * - E6
     - The low state's S22 collapses to about -1.5 dB, because the shunt lowers the tank's source impedance that the fixed divider transforms.
     - minor
     - No fix in this architecture; the low state's S22 is to be reported with what it means for a filter after the amplifier.
     - Not covered yet
   * - E7
     - The settle window may end before the detectors' bias has settled when EN rises just before a clock edge.
     - minor
     - Not fixed yet: the function bench is to place EN at the worst phase.
     - Not covered yet
   * - E8
     - The threshold bench read the attack at 207.7 mV of tank swing, but the whole amplifier stepped at 164 mV. The tank's RF on the on-die VDD reached every detector's gate and source, and REF rose about 34 mV when a tone started.
     - serious
     - The detectors, their bias diode, gate caps, source resistors and bodies run from VDET, 1 kohm of rppd and 6 pF from VDD, so they measure the tank against VSS as RFOUT does. REF's jump came from the UNDER comparator's preamp, which RELEASE drove hard in the high state; with the release detector off there, RELEASE stays at VSS. The threshold bench now runs in the amplifier's own environment, with only the input stage stood in.
     - threshold bench, rows attack, hysteresis and hysteresis_tt at every corner and over 16 mismatch samples; closed_loop bench, rows closed_loop_over and closed_loop_gain_low at tt and ss_cold
   * - H1
     - Holding the release detector's source with a switch of a few ohm puts 176 fF on SB and pulls the release ratio from 0.82 to 0.49.
     - serious
     - The switch of the plan (about 30 um from SB to VDD) was tried and loaded the tank with 683 uS and 348 fF at tt. The release detector is turned off instead (E2), which leaves its tap as it was and lowers the taps' load in the high state to 45 fF.
     - threshold bench, rows hysteresis and hysteresis_mismatch; two_tone bench
   * - H2
     - The hysteresis window is narrower than its spread: about 1 dB of step spread over corners and crossings plus 2.4 dB of mismatch fills the 3 to 6 dB row.
     - serious
     - The shunt's resistance is about its reactance, so the MIM's and the rppd's corners cancel. A 4.8 pF MIM spread the step over 0.79 dB at the nine corners, but one of 16 mismatch samples then read 2.97 dB of hysteresis. The MIM is 4.4 pF, which centres the step near 11.8 dB at tt and spreads it over 0.54 dB at the sign-off corners; the crossings were not run with it (Design failures, "Step spread against the hysteresis's centre").
     - rf_low bench, row gain_step; threshold bench, row hysteresis_mismatch (16 samples at tt); the mismatch run at the crossing with the least hysteresis comes with the crossings
   * - H3
     - The transistor two-tone row would sit 0.08 from its own slope check, because the core alone fitted 2.78 over -40 to -30 dBm.
     - serious
     - The levels moved to -45, -40 and -35 dBm, where the core alone fits 2.99, after the floor there was checked (Design failures, "Two-tone slope of the core alone"). The post script refuses a level whose time steps leave the deck's largest step.
     - two_tone bench, row iip3_transistor_tt; ``make two-tone-reference``
   * - H4
     - CI would pass 30 minutes with a new configuration, the flow and the transistor two-tone.
     - minor
     - The two-tone runs one deck a level side by side, the threshold bench's staircase and ramps run at trtol 50, and the closed loop is a bench of its own at two corners, so the swapped-taps fault and the mismatch samples don't carry it.
     - the clean-clone ``.ci/run``, whose time is recorded in the README
   * - H5
     - DWELL has the straddle that E3 found in MODE.
     - minor
     - Not fixed yet: a new DWELL code is to act only once it has held for two edges.
     - Not covered yet; the skewed-bit cases of the controller bench come with the fix
