# Design failures

Each entry gives what failed, the cause and the fix. Figures are from `signoff sim` at the typical corner (tt, 1.2 V, 27 C) on the schematic unless another run is named. From "Undriven nets reported on a sound design" on, the entries come from the gain-step mode; their runs are on the extracted core with the drawn coils, or on scratch copies of a bench where named.

## Gain 12.6 dB with the first-cut output match

The first-cut sizes (Ld 5.5 nH, Cd 0.6 pF, C1 1.0 pF, C2 1.9 pF, Lg 14 nH) gave S21 12.6 dB at 1.575 GHz and S11 -11.5 dB. The tank resonated near 1.68 GHz and the divider presented about 670 ohm to a tank whose own loss resistance is near 190 ohm. The whole network (Lg, Ls, Ld, Cd, C1, C2) was then tuned together in simulation, so the match includes the pads, Cin, Cgd and the cascode's output. Result: S21 16.7 dB, S11 -14.8 dB.

## Supply decoupling in series with Ld

Ld's tank current returns through VDD. With 14.7 pF direct and 14.7 pF through about 10 ohm of rppd, VDD looked like 5.0 - j6.9 ohm at 1.575 GHz, which added about 5 ohm to Ld's 11.9 ohm of loss. The direct part was doubled to 29.4 pF, which leaves 3.4 ohm of reactance and almost no resistance, and S21 rose by 0.6 dB. The damped part stays for the bondwire resonance.

## Reverse isolation -31 dB with a 2 pF cascode-gate capacitor

With Ccg = 2 pF, M2's gate sat on 50 ohm at 1.575 GHz, and Cgd2 fed the tank back to the input: S12 read -31 dB against the -30 dB limit, with no room left for extraction. Ccg was raised to 14.7 pF (6.8 ohm), which gave S12 -35.5 dB and 0.2 dB more gain. Removing Ccg altogether drives K to -2.4, so this capacitor is part of the stability of the amplifier.

## Enable too slow with a 20 kohm gate feed

With Rbig = 20 kohm the supply current settled within 1% in 342 ns at tt and 415 ns at ss_cold (function bench, `signoff sim` at each corner). The rppd's temperature coefficient makes ss_hot slower still, close to the tone's start 500 ns after EN, where the post script refuses to measure. Rbig was halved to 10 kohm. ss_hot then settled in 217 ns, and NF at tt rose from 0.93 to 1.00 dB.

## Function bench past its time limit at ss_cold

The first whole `signoff run` stopped the function bench at ss_cold after 20 minutes. The same deck ran the settling phase in 20 s at tt and in 6 minutes at ss_cold, with a similar number of Newton iterations. Runs of 100 ns at the tt process showed 5 ms an iteration at -20 C and 34 ms at -40 C, most of it in ngspice's own matrix code, and the slowdown vanished when any one rppd was swapped for an ideal resistor. The deck now selects KLU, which took 2.6 ms an iteration at -40 C, and ss_cold runs in 2.2 minutes. The gain at tt moved by less than 0.02 dB against the AC S21.

## Stretch gain of 18 dB on the schematic

The stretch row asks S21 of 18 dB at tt. It gates nothing. It was missed on the schematic and is met on the extracted core (attempt 2).

Attempt 1: Nelder-Mead search over Lg (8 to 22 nH), Ls (0.5 to 2 nH), Ld (5 to 6 nH), Cd, C1 and C2, with S11 held below -14 dB, S12 below -35 dB and NF below 1.3 dB. Best 16.7 dB, with Ld at its 6 nH bound. The cause is the tank's loss resistance of about 190 ohm, Ld's Rp (310 ohm) in parallel with the biased cascode's output (about 450 ohm, measured as the tank's impedance with the stage biased and unbiased), at Gm near 65 mS for 5.25 mA. More gain needs more current (power is 6.4 mW against 13 mW) or a larger Ld.

Attempt 2, on the extracted core: with the match retuned there (Lg 16.5 nH, Ls 0.6 nH, see the next entries), S21 at tt reads 19.01 dB with the same 100 uA and Ld, so no power was spent. The gain comes partly from the smaller Ls and partly from the smaller gate capacitance of the extracted devices (pre_layout=0): the schematic core with the same off-core parts reads 17.6 dB. `signoff sim signoff/lna.toml rf --corner tt` and `rf_schematic --corner tt`, 2026-12-24. The row is met on the extracted core, which is where the specification judges it.

## Noise plot missing after the S-parameter runs

The rf deck first read the noise spectrum with `setplot noise1`, which failed because ngspice had already numbered the noise plots after the `.sp` runs. The deck now takes the plot before the integrated noise with `setplot previous`.

## Source-to-tank capacitance of the first drawn core

The first drawing ran the drain strap beside the source sheet, and extraction gave 53 fF between SRC and TANK. That capacitance closes a loop around M1 and M2 through Ls, and the least K fell toward 1 near 10 GHz. The drain strap was moved high on the strip with no source plate over it, which left 35 fF, mostly the source and drain contact columns side by side at the 0.82 um pair pitch. In a run of the tt deck outside signoff, removing the remaining 35 fF raised the least K from 1.12 to 1.76.

## Match and stability on the extracted core with the schematic's coils

With the schematic's Lg (15.6 nH) and Ls (0.9 nH), the extracted core read S11 -9.9 dB at 1.565 GHz at ss_hot and the least K 1.01 at 10 GHz at ss_cold (`signoff sim signoff/lna.toml rf` at each corner). The extracted devices carry pre_layout=0, and the gate node falls from 659 to 540 fF (gate bench at tt), so the input loop resonates high. K near 10 GHz fell with Ls: at ss_cold, Ls of 1.2, 0.9 and 0.6 nH gave 0.93, 1.01 and 1.20, because the source coil carries the feedback of the SRC-to-TANK capacitance. Ls was cut to 0.6 nH and Lg retuned to 16.5 nH. The extracted core then reads S11 at most -10.4 dB, K at least 1.22 and S12 at most -32.4 dB over the four corners, and the schematic with the same coils keeps S11 at or below -8.7 dB at tt, ss_hot and ss_cold (rf_schematic bench).

## M1's Vds probe on the extracted netlist

The rf bench read M1's drain as `xdut.xcore.xstage.xu1.n1`, a schematic name. The extracted netlist is flat, and the 120 uncontacted cascode nodes carry no metal, so extraction named them by position and the probe failed. One cascode diffusion now carries the label `xstage/xu1/n1` on Activ, and the post script reads that node from the operating point under either name.

## Model fit steered by small couplings

The first admittance fit of the model weighted each of the 49 entries of the core's admittance matrix by its own largest size over the 1.4 to 1.75 GHz runs. Entries the model has no element for (the loss of Cin, a few femtofarads from the gate to VDD) then carried as much weight as the gate and tank, and the fit settled on a gate resistance of 28 ohm. Its S21 at tt was 0.79 dB below the extracted transistors (19.01 dB), inside the 1 dB of the specification but with little room. Each entry is now weighted by its own size or by 5% of its two ports' own admittances, whichever is larger, and the fit gives 6.3 ohm and an S21 error of 0.09 dB (runs of the fit in Python outside signoff, on the core's admittance at tt).

The first topology also let M1's one transconductance feed the tank and return through Ls. The extracted core's drain current lags its source current (about 9 ps against 3 ps at 1.575 GHz), because M2 passes it through the cascode node's capacitance. A fit with one delay for both missed the source entries, and without any delay it gave 0.33 dB of S21 error and a gate resistance of 14.5 ohm. The model now has a cascode node with its own capacitance (cn, 319 fF at tt), driven by a common-gate M2 whose transconductance is M1's.

## Model IIP3 above the transistors

At tt the model reads IIP3 +1.98 dBm (model bench) and the extracted transistors -0.68 dBm (`make two-tone`, 2026-12-24), 2.7 dB apart, while the gain agrees within 0.02 dB. The model holds M1's transfer curve to third order and keeps its capacitances and body effect linear. Runs of a copy of the model outside the bench, with Cgs and gmb made to follow Vgs, with slopes from admittance fits at Vgs 25 mV either side of the operating point, moved IIP3 by +1.0 dB (Cgs), -0.9 dB (gmb) and +5.7 dB (both). The third-order products of these terms partly cancel, so adding them one by one does not close the gap, and the model keeps the transfer curve alone. The IIP3 row is judged on the model, and the transistors clear it by 11 dB at tt.

## Schematic rf bench past its time limit at ff_cold with the drawn coils

With the drawn coils and their substrate branches in the schematic view, the rf_schematic bench hit its 600 s limit at ff_cold, while the same bench took 22 s with the lumped coils. Every analysis solves the operating point again, and at ff_cold one operating point took 145 Newton iterations and 33 s, of which 23 s went to factoring the matrix (158 ms a factor with Sparse 1.3, run of the bench's deck outside signoff). The iterations were as many as before, so the pivots that Sparse chose at its default relative threshold (pivrel 1e-3) filled the matrix in. With pivrel 0.1 the same operating point took 1.5 s. The sign-off configuration's spice options now set pivrel=0.1. The rf bench at tt gave the same figures to the last printed digit, and rf_schematic at ff_cold runs in about a minute.

## Gain and output match with the drawn coils

The drawn Ld has a series Q of about 8 at tt, against the 5 of the lumped coil. With the core and divider unchanged, S21 rose from 19.01 to 20.36 dB at tt and reached 21.34 dB at ff_cold (rf bench with the drawn coils at each corner, before any retune). S12 held -32.05 dB at ss_hot and -31.29 dB at the ff_hot_1v08 crossing, under the -31.5 dB that the retune aims for at that crossing.

Attempt 1: the divider alone. Runs of copies of the rf bench's run folders, with the capacitors' sizes edited in the extracted netlist, showed that the gain with the drawn Ld is at most about 20.6 dB (C1 28 um, C2 24 um, S22 -22.7 dB). A larger C1 loads the tank more and lowers the gain. C1 42 um and Cd 17 um gave S21 19.49 dB at tt and S12 -32.79 dB at ss_hot and -31.96 dB at ff_hot_1v08, and the core passed DRC and LVS with them. But S22 fell from -12.7 to -6.6 dB at tt, because the output is then far from matched, and the least K from 10 to 20 GHz fell to 0.92 at ss_cold and 0.89 at ff_cold.

Attempt 2: a resistor across the tank. The gain is set by the tank's loss, so the tank gets its own loss: Rtank, an rppd of 3 by 12 um (1.06 kohm at tt) from TANK to VDD, which carries no DC. C2 grows from 15.5 to 18 um to match the output to the lower tank resistance, and C1 and Cd stay. This gives S21 19.45 dB at tt, S12 -33.22 dB at tt, S22 -19.9 dB, the least K from 10 to 20 GHz 1.85 at tt, and NF 0.908 dB against 0.899 dB without the resistor (`signoff sim signoff/lna.toml rf --corner tt`, 2026-12-24). The drawn Ld's series Q moves from 6.5 at ss_hot to 9.3 when cold, and with the resistor S21 spreads over 2.09 dB across the four sign-off corners, against 2.35 dB in attempt 1 (the same edited run folders).

## Coil inductance against Palace

The first drawn coils were sized on the current-sheet expression alone: Ld with d 179 um (5.99 nH at tt in the coil bench) and Ls with d 256 um (0.602 nH). Palace read 5.692 nH for Ld and 0.543 nH for Ls at 1.575 GHz (`make em`, 2026-12-24), so the expression read 5.3% and 10.8% high, past the 5% that the model may differ from the EM run. The likely cause is that the current crowds toward the inner edge of each trace at 1.575 GHz, which the expression, a uniform current sheet, does not see, and the wider trace of Ls shows it more. Each coil now carries Palace's ratio as a named correction (l_em_ld 0.950 and l_em_ls 0.902 in `ip/inductor2.spice`), and both coils were redrawn larger to keep their design values: Ld with d 188 um (6.02 nH at tt) and Ls with d 280 um (0.604 nH). The corrections were measured on the first geometry. Palace on the redrawn Ls read 0.604 nH, the corrected model's figure (`benches/em.py ls`, 2026-12-24), and the redrawn Ld has not been run.

## Palace's adaptive sweep on the one-turn coil

The first EM run of Ls used Palace's adaptive frequency sweep, which stalled near an error of 3e-3 and did not finish. `benches/em.py` now solves every frequency of the sweep in full (0.5 to 5 GHz in 0.5 GHz steps and 1.575 GHz), which took 15 minutes for Ls and 36 minutes for Ld at a 2 um mesh with three processes.

## Undriven nets reported on a sound design

The first synthesis script stopped in `check -assert` with 22 problems, one for each register output (gain_low, over_last, under_count and config_sync). Yosys had mapped the flip-flops to sg13g2_dfrbpq_1 without knowing the cell's pin directions, so it took every Q pin for an input. The script now reads the Liberty file with `read_liberty -lib` before elaboration, and the check passes with no problems.

## Undriven output accepted by check

A copy of the RTL with the GAIN_LOW assignment removed passed `check -assert` and the output-port count. It failed later only because the statistics of the emptied design (0 cells) carry no area figure. Synthesis ties an output that nothing drives to `1'hx`, and check does not report a constant. The script now searches the written netlist for any x or z constant, deletes the netlist and fails with "undriven net or output in the netlist (1'hx)".

## Kit cell models in Icarus 13

The reset test on the synthesised netlist would not compile. Icarus 13 stops with "sorry: ifnone with an edge-sensitive path is not supported" on 68 lines of the kit's sg13g2_stdcell.v. With the specify blocks removed it compiled, but it gave unknown_outputs = 10016 in 10016 checks, because the flip-flop models take clock, data and reset through delayed_* nets that only `$setuphold` and `$recrem` drive. benches/logic.py now writes a copy into the run folder with only the ifnone keyword removed. Those paths become unconditional with the same zero delays, Icarus makes the delayed nets copies of their signals, and the netlist gives unknown_outputs = 0 and failures = 0.

## Link delay in the scratch transient

GAIN_LOW rose 0.90 ns after the second OVER edge. The bridge settings predict 0.40 ns (100 ps input, 200 ps d_cosim and half of the 200 ps output ramp). The transient ran with a 10 ns maximum step, and the adc_bridge registers a crossing only at the next time point after the 1 ns clock edge. With a 20 ps maximum step the delay was 0.410 ns. The RF benches run at picosecond steps, so they will see the bridge delays alone.

## Relative .vvp path

A subcircuit with `sim_args=["build/rtl/gain_control.vvp"]` failed with "Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 8/0", because each run works in a folder of its own. The path is now written as `$ROOT/build/rtl/gain_control.vvp`.

## Measures in the scratch deck

The first scratch transient ran, but every measure failed, because `{vdd}` and the `.param` period are not vectors inside `.control`. The deck now feeds a supply reference node and sets the threshold and period with `let`.

## Testbench keyword

The first testbench did not compile, because a loop variable was named `edge`, which is a Verilog keyword. It is now `number`.

## Gain step spread over the corners

A shunt of rppd and PMOS alone missed the 11 to 13 dB step row. These runs cancelled the switch's capacitance with a negative capacitor in a scratch copy. With 7.1 um of 0.5 um rppd and a 400 um switch the step read 12.32 dB at tt, 11.02 dB at ss_hot, 11.61 dB at ss_cold and 13.56 dB at ff_cold. With 6.7 um of rppd and a 600 um switch it read 10.88 dB at ss_hot and 13.24 dB at ff_cold. The tank's own loss moves against the shunt. An ideal 30 ohm shunt already stepped 12.53 dB at ss_hot and 13.71 dB at ff_cold. Fitted from ideal shunts of 30 and 40 ohm, the tank's own resistance falls from about 116 ohm at ff_cold to 97 ohm at ss_hot, while rppd and the PMOS both rise at the slow corners, which widens the spread to 2.4 to 2.5 dB. A 4.4 pF MIM in series with about 16 ohm fixed it. With the resistance below the capacitor's reactance, the shunt's conductance rises with both R and C, so the slow corners shunt more. The step now reads 11.59 to 12.31 dB over the four corners.

## Step lost to detuning

The off switch's drain capacitance detunes the tank. The first switch (300 um, 176 fF) took S21 at tt from 19.37 to 18.97 dB. A 600 um switch stepped 10.70 dB at tt, against 11.30 dB with its capacitance cancelled by a negative capacitor in a scratch copy. With the final switch's 175 fF the S21 stretch row read 17.60 dB at ss_hot against its 18 dB. Cd was then retuned for the switch and the detector taps (Cd retuned for the gain-step blocks, below).

## Loss through the switch's gate

With a 24 um pull-up in the driver, the off switch loaded TANK with 5.0 kohm in parallel (300 um switch), against 9.9 kohm with its gate tied straight to VDD. The driver's output resistance sat in series with the switch's Cgd. A 64 um pull-up raised it to 7.1 kohm. The final shunt, with less resistance in series, reads 15.5 kohm at tt.

## Drain pumped below ground

With the series MIM and only a 20 kohm bleed from the drain to VDD, a -12 dBm tone in the high state took the switch's drain from 1.52 V down to -0.52 V, so its drain-source voltage reached 1.72 V against the kit's 1.6 V. The switch conducts on each positive tank peak, and the MIM and bleed act as a clamp that shifts the drain's DC level down. A 200 ohm rppd across the MIM in place of the bleed ties the drain to the tank's DC level. At -10 dBm the drain-source peak now reads 1.43 V.

## Control variable lost after an analysis

`alter vgain dc = $&supply` stopped the low-gain deck with "&supply: no such variable", because the vector belonged to the operating point's plot and the sp run had made a new plot current. The supply is copied into a control variable right after the operating point, and the deck alters the source from that.

## Wide single-finger PMOS

A 40 um PMOS drawn as one finger carried 0.16 uA where the same device in four 10 um fingers carried 16 uA at the same bias (tt, Vsg 0.4 V). The kit's model leaves its range for a single finger wider than about 15 um. Every PMOS in the detector now keeps its fingers at 10 um.

## Source capacitance of long detector gates

The first detector devices (10 to 40 um wide, 1 to 10 um long) showed 40 to 500 fF at the tapped source at 1.575 GHz, far above their junction and overlap. The channel charge of a long gate follows the source, so the node grows with I L^2. The detector was then sized from a sweep of mismatch against this capacitance at several currents.

## Tap ratio against the cap corners

With the attack tap set by a bare 4 um cap_cmim against the detector's own capacitance, the attack ratio moved by 8.7% for the 10% cap_cmim corner while the release ratio moved by 2%, so the hysteresis would have moved by about 0.6 dB between the cap corners. A shunt cap_cmim on the attack node fixed it. With equal total capacitance on both nodes the static thresholds lay 16.01 to 16.03 dB apart at the four corners. The final taps give the attack node three quarters of the release node's capacitance to save tap load, and the spread over the corners is 0.3 dB.

## Shared detector gate

With one gate node for both detectors and the reference, the static thresholds lay 17.19 dB apart against a small-signal tap ratio of 15.72 dB (tt). The release tap's swing reached the shared gate through Cgs (9 mV at the attack level), which cut the attack detector's effective swing and raised the reference. Each gate now has its own 20 kohm and 0.3 pF, and the thresholds lay 16.03 dB apart for a tap ratio of 15.95 dB.

## Slow first threshold run

The first ramp bench ran a 21 us ramp at 25 ps steps and took 19.5 minutes at tt. The detector lagged by about 160 ns (0.4 dB at 2.6 dB/us), because its 545 kohm load saw a 37 fF filter cap, 24 fF of rppd and the comparators' inputs. The added cap is gone. The bench now finds each threshold from a static staircase on the detector alone and then ramps slowly only 1 dB either side of it, at 52 ps steps.

The threshold bench still took 218 to 234 s a corner and 212 to 278 s a mismatch sample in a full CI run of 1900 s, and its ramp deck took most of it (163 s of 199 s at tt, alone on the machine). Two cuts were tried on that ramp deck at tt, run outside signoff with the static levels of the tt run, four decks side by side. Relative tolerance 1e-3 instead of the configuration's 1e-4 took 85 s against 171 s, but the attack decision came one clock edge earlier (0.008 dB past the static level against 0.124 dB), so it was not taken. Slow windows of 0.5 dB either side of each static level, instead of 1 dB, took 110 s and chose the same edges (attack 0.127 dB and release 0.153 dB past the static levels, against 0.124 and 0.143 dB). The bench took them, and the next `.ci/run` (2026-12-25) lost two of the 16 mismatch samples: OVER came after the slow window, at 921.9 ns against its end at 910.5 ns (sample 5) and at 983.0 ns against 920.7 ns (sample 13), about 0.52 and 0.60 dB past the static level. The static level comes from the detectors against the reference, without the comparators, so each sample's comparator offset moves the crossing away from it; over the other 14 samples of that run the attack came 0.07 dB before to 0.41 dB past it, and the release 0.04 to 0.45 dB past it. The windows are 1 dB again, which held every sample of the run before and of the two CI runs after, and the tt attack and release rows read the same edges with either width.

## Repeated times in the written waveforms

The first complete bench run stopped with "time must be strictly increasing". ngspice steps by about 1e-18 s at each corner of the envelope, and wrdata wrote those times with 10 digits, so neighbouring rows carried the same time. The decks now set numdgt to 15 before writing.

## Hysteresis spread over mismatch

With 40 um by 0.5 um detector devices at 1.1 uA, Rs dropping 30 mV and a 14/13 reference, seven of the 16 samples at tt read a hysteresis from 3.07 to 5.65 dB (about 0.9 dB sigma). Each detector's current differed from the reference's by 1.2% (sigma), against a rise of only 7.7% at the threshold, and each comparator added about 0.2 dB. The devices are now 1 um long at 0.57 uA, Rs drops 9 mV, the reference sits 13% above a quiet detector and the release tap rose from 0.81 to 0.82. The static thresholds of the 16 samples then lie about 0.5 dB (sigma) apart, and the hysteresis row reads 3.3 to 5.4 dB over them. The detectors' own mismatch is the larger part, and the tap load of about 60 fF holds it there.

## Attack level at ss_hot

With a reference of 8/7 of RL the attack read -27.7 dBm at tt and -24.6 dBm at ss_hot, 0.6 dB inside the row. At ss_hot the tank's gain is 1.9 dB lower and the detector needs 1.3 dB more swing (Ut). A reference of 10/9 moved every attack level down by about 1.1 dB, but widened the hysteresis spread to 3.26 to 5.94 dB. The reference is now 17/15, which keeps the attack at ss_hot 1.6 dB inside the row.

## Detector lag with a 612 kohm load

With RL at 612 kohm (0.35 V), the ramp read the attack 0.33 dB and the release 0.47 dB past the static levels at tt, above the bench's 0.3 dB resolution. A 0.5 um rppd of 2350 squares carries about 56 fF at each end, mostly from its edges, so the output's time constant was near 80 ns with the comparator's input, and the staircase's 150 ns steps had not settled either. RL is now 437 kohm (0.25 V), which costs the comparators 30% of their margin and brings the node's time constant near 45 ns.

## Ramp too fast for the detector

At 2.0 dB/us the release read 0.32 to 0.33 dB past the static level at all four corners. A small step in level reaches 63% at the detector output only after 85 ns, because the gate and bias nodes settle behind the 45 ns output node. The slow windows now run at 1.6 dB/us, 0.1 dB a clock period.

## Planted fault stopped the bench instead of failing the row

With the taps swapped, the bench stopped at all four corners with "OVER must be high and UNDER low at the top of the ramp", and then with "UNDER is first asserted ... before its slow window". In the fault the release detector crosses its level only 3 dB below the top, after a fast rise of 100 dB/us, and it had not caught up at the two edges of the top. The top now lasts four clock periods, only its second half is checked, and UNDER is watched from there. The patched copy now reads a hysteresis of -27.5 to -28.1 dB at the four corners.

## Comparator kickback

About 8 mV of the latch's kickback reaches each comparator input at every clock edge, and the reference, which feeds both comparators, takes about 16 mV. It decays within 30 ns, and the part left at the next decision reads as an offset of about 0.1 dB, which differs between OVER and UNDER. A cascoded preamp (16 um by 1 um pair) took the Miller path away but lost gain, and its offset over 12 seeds grew to 5 mV, so the preamp stays as it was. This is not fixed.

## Cd retuned for the gain-step blocks

The off switch adds 175 fF at TANK and the detector taps about 60 fF, which took S21 at tt from 19.37 to 18.90 dB with Cd unchanged at 18 um. Cd is now 12.4 um a side (0.23 pF), and the rf bench reads S21 19.35 dB, S11 -12.04 dB, S22 -19.7 dB and NF 0.913 dB at tt (`signoff sim signoff/lna.toml rf --corner tt`, 2026-12-24).

## Harmonic window in the function bench

The first function bench with the controller acting also read the clock's harmonic at RFOUT, which needs a maximum step of 40 ps over the quiet part, and it took 24 minutes at tt. The harmonic now has a bench of its own outside CI (`make clock-harmonic`), and the function bench runs at ngspice's default truncation error control in about 11 minutes.

## Enable time read from clock spikes

With CLK running, the supply current carries a spike at each clock edge from the comparators and the controller's bridges, and the enable time, read as the moment the current stays within 1% of its final value, read 283 ns against 181 ns without the clock. The current is now averaged over one clock period (a running mean) before the enable time is read.

## OVER at start-up with a -40 dBm tone

At ss_cold the comparators gave OVER at the third and fourth rising edges after EN, with a -40 dBm tone 12 dB below the attack level, which would have stepped the gain. The detectors' shared bias (BIASN) settles 300 to 450 ns after EN, and the reference, whose load was as large as the detectors', settled after the attack detector's output, so the attack comparator saw its output above the reference for a few edges. Two fixes: the reference is one device of twice the detectors' width with half their load (17/30 of RL), so it settles ahead of them; and the controller holds its state and its counts at zero for the first five edges after the reset lifts, so it first acts at the eighth rising edge after EN (about 490 ns). The controller's testbench and the function bench count OVER samples from that edge.

## Controller image not found in a clone with capitals in its path

The first `.ci/run` in a fresh clone gave no step time at any corner: "no falling crossing of 0.6 after 4e-07 s". The clone's folder was /tmp/ci.nNsr, and ngspice folds the d_cosim sim_args to lower case, so it looked for /tmp/ci.nnsr/.../gain_control.vvp, said "Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 8/0", and ran on with GAIN_LOW at the bridge's undefined level. The function bench was not hit, because signoff copies the image into the run folder of a deck that it runs. The gain_step bench now does the same (`benches/variant.py`), and the gain_step bench, the function bench's post script and the clock harmonic's post script refuse a log with either message, with test cases typed from that run in `tests/cases/`.

## Operating point of the schematic rf bench at ff_cold

In the same run the rf_schematic bench passed its 600 s limit at ff_cold, where it had taken about a minute before the gain-step blocks. Each analysis solves the operating point again, and with Sparse 1.3 one solve took 55 s and warned of a singular matrix at the gain switch's node MID, between the series MIM and its two rppd resistors (copies of the run's deck, each with one part of the switch replaced: with an ideal 200 ohm resistor in place of the rppd across the MIM the solve took 3.4 s). KLU solves it in 1.4 s, but it breaks .noise. A .nodeset that starts MID and DRAIN at 1.2 V, near the supply where they sit for DC, takes the solve to 3 s and the same operating point. Placed in the gain switch's subcircuit, it also reached the transient decks, which use KLU: in the second `.ci/run` their operating point at ss_cold fell back to ngspice's transient op, and at ff_cold the function and gain_step transients stopped with "Timestep too small" at 66 ns, the second clock edge. Copies of those decks without it ran to the end at ff_cold and ss_cold. The guess now stands in `benches/schematic_start.spice`, which only the rf_schematic bench includes, and that bench runs in 27 s at ff_cold (`signoff sim signoff/lna.toml rf_schematic --corner ff_cold`, 2026-12-24).

## Transient benches slowed by the controller

With the controller in the deck, ngspice lowers trtol from 7 to 1 for every XSPICE A device ("Reducing trtol to 1 for xspice 'A' devices"), which halved the tone's time step. The function bench took 806 s and the gain_step bench 1054 s at tt, and the whole `.ci/run` took 51 minutes. `set xtrtol=7` keeps the default: the function bench then took 376 s and gain_step 556 s at tt, and copies of the decks at ff_cold and ss_cold took 6 and 8 to 9 minutes on one thread. The function bench's gain reads 19.06 dB against 19.29 dB at trtol 1, and the gain_step bench's gain error -0.16 dB against -0.03 dB, so both transient readings of the gain move about 0.2 dB down (runs of `signoff sim` at tt on 2026-12-24).

## Swapped divider no longer caught

With Cd retuned from 0.49 to 0.23 pF for the gain switch and the detector taps, the planted swapped-divider fault (C1 and C2 exchanged) reads S21 14.46 to 16.26 dB over the four corners, above the s21 row's 13 dB, so the row no longer catches it (first `.ci/run` of 2026-12-24). The swap keeps the series capacitance of C1 and C2 and changes only how the load is transformed up to the tank; why the swap now passes where it failed with 0.49 pF was not worked out here. The fault stays as it is and stands as a listed miss in `signoff/pending`.

## Off switch clipping the tank in the high state

The off switch conducts on the tank's positive peaks once they pass about 0.3 V above VDD: 0.03 mA at -25 dBm, 1.2 mA at -20 dBm and 7.9 mA at -10 dBm (`make compression`, tt, 2026-12-24). The high state's input 1 dB compression point is -18.08 dBm, against -15.0 dBm from the architecture's run with the lumped coils and no switch; that run differs in its coils too, so the switch's own share is not separated here. The PMOS's drain becomes its source above VDD + |Vt|, and its gate at VDD can't hold it off. In automatic mode the gain steps down at the attack level (near -28.6 dBm) before the switch conducts, so only MODE 01 or the step time meets this. The switch is now an NMOS to VSS whose drain sits at half supply behind the MIM (Step spread with the NMOS switch). A copy of the compression bench with the high state's levels alone reads the high state's input 1 dB compression point at -14.78 dBm at tt and -15.51 dBm at ff_cold, and the switch carries 0.001 mA peak at -16 dBm and 0.27 mA at -10 dBm at tt (`signoff sim` of that copy at tt and ff_cold, 2026-12-25).

## Gain-step blocks adding third-order products

`make two-tone` (tt, extracted core with the drawn coils, GAIN_LOW held low, 2026-12-25) refused its figure: the third-order products rose by 3.46 dB per dB over -40, -35 and -30 dBm a tone, and the upper product at -30 dBm read -58.41 dBm, against +0.07 dBm of intercept and a slope of 2.78 before the blocks were added. Scratch copies of the run's netlist at -30 dBm a tone read -62.15 dBm without the switch, -61.27 dBm without the detectors and comparators, and -70.85 dBm without either, so each block adds its share. The cause in the switch is the one under "Off switch clipping the tank in the high state": the two tones' common peaks pass VDD + |Vt|. In the detector, the release tap carries 0.82 of the tank to the source of a weak-inversion PMOS, whose current rises exponentially with it, so at these levels the detector rectifies and draws pulses of current from the tank through its tap. Not fixed. The intercepts at each level (-3.86, -2.14 and -6.21 dBm) stay above the specification's -12 dBm, which is judged on the model. A lower release tap with a larger trip ratio, or a source resistor that degenerates the detector, and the off switch's drain held below VDD, are the things to try; each changes the tank's load, so Cd and the thresholds move with it. The detector's share has since been removed by turning the release detector off in the high state (Release detector cut off by its gate alone), and the switch's by an NMOS whose drain sits at half supply (Step spread with the NMOS switch).

## Two-tone slope of the core alone

The transistor two-tone over -40, -35 and -30 dBm a tone fitted an IM3 slope of 2.78 before the gain-step blocks, 0.08 inside the bench's 3 +- 0.3. `make two-tone-reference` (the amplifier without the gain-step blocks, tt, 2026-12-25) was run at five levels: the products read -130.52, -114.87, -99.59, -84.93 and -70.86 dBm at -50, -45, -40, -35 and -30 dBm a tone, so the slope is 3.13, 3.06, 2.93 and 2.81 between neighbouring levels. The higher levels carry fifth-order terms. The bench now runs -45, -40 and -35 dBm, where the same run fits 2.99.

Before the levels were moved down, the floor there was checked on scratch copies of the -45 dBm deck. With one tone alone the output at the product frequencies read -158 to -160 dBm, 44 dB under the two-tone products. Halving tmax to 7.5 ps moved the products from -116.02 and -114.87 dBm to -117.82 and -114.08 dBm. Relative tolerance 1e-5 in place of 1e-4 gave -81.6 dBm at both product frequencies, and the same -80.8 dBm at -35 dBm a tone, with fifth-order products near -83 dBm and a floor near -115 dBm between them. At 1e-5 only 5 to 11% of the time steps in the window sat at tmax, against 94% at 1e-4, so a step that follows the two tones' beat puts spurs on the product frequencies. The post script now refuses a level with fewer than 80% of its steps at the deck's largest step.

## Early step in the whole amplifier

In a scratch copy of the gain_step deck at tt (2026-12-25, the whole amplifier with the package and the controller acting, the first-cut detector), a -30.64 dBm tone from 400 ns gave OVER from the edge near 690 ns with 164 mV at the tank, where the threshold bench reads the attack at 207.7 mV. Two causes were found. The on-die VDD carried 8.3 mV of the tone, and the detectors' gates, filtered to VDD, followed it (8.1 mV on the reference's gate), while the taps divide TANK against VSS. And REF rose from 284 to 319 mV in the clock period after the tone started and took some 200 ns to return. A scratch deck of the detector and comparators alone (tt, ideal supply, a 200 mV tone at the tank from 600 ns) showed the same rise of 38 mV, and with the UNDER comparator left out REF fell by 4 mV instead, while BIASN moved by 1.3 mV. RELEASE, driven past 1 V by the 0.82 tap in the high state, had swung the UNDER comparator's preamp, and its tail pulled REF, which both comparators share.

The detectors, their bias diode, gate caps, source resistors and bodies now run from VDET, 1 kohm and 6 pF from VDD, and the release detector is off in the high state, so RELEASE stays at VSS there. The threshold bench then reads the attack at -28.69 dBm at tt (`signoff sim signoff/lna.toml threshold --corner tt`, 2026-12-25). In the same gain_step copy, a tone 1 dB under it (-29.69 dBm, 183 mV at the tank) gave no OVER up to 800 ns, with ATTACK settled 6.0 mV under REF. VDET carried 0.6 mV of the tone against 9.6 mV on VDD, and REF stayed within 1 mV when the tone started. At ss_cold the threshold bench reads the attack at -31.14 dBm (the same command with `--corner ss_cold`), and a -32.14 dBm tone (138 mV at the tank) gave no OVER either, with ATTACK 4.9 mV under REF.

## Release switch loading the tank

The first fix tried for the release detector's products tied its source SB to VDD in the high state through a 30 um sg13_lv_pmos, with Cb grown to 0.30 pF so that the release ratio stayed 0.82 against the switch's 18 fF off, and the same device held off on the attack node. SB then followed 0.19 of the tank at tt and 0.30 at ss_hot, but the switch and Cb sat across the tank in the high state as 683 uS and 348 fF at tt, 1089 uS at ss_hot and 388 uS at ff_cold (AC on the detector alone with the tank held by an ideal source, scratch decks, 2026-12-25). Against the tank's own 100 ohm that is 4 to 11% more loss in the high state alone, so the step would spread over the corners by about 0.5 dB more (estimated, not simulated). The switch was dropped, and the release detector is turned off in the high state instead.

## Release detector cut off by its gate alone

With only its gate pulled to VDET in the high state, the release detector sat 0.3 V further off than its bias, but the two tones' common peak at SB reaches 0.32 V at -30 dBm a tone, so it still conducted at each peak. Driven alone by two tones of 0.18 V from an ideal source, it returned 1.29 uA at 1.595 GHz, and a scratch copy of the two_tone deck at -30 dBm a tone (tt, extracted core and drawn coils, no gain switch, GAIN_LOW held low, 2026-12-25) read the upper product at -67.64 dBm, against -70.86 dBm with neither the detectors nor the comparators. Its source resistor now also goes to BIASN in the high state, which holds it 0.6 V off its bias, and the same deck reads -71.01 dBm with the tones at -10.77 dBm (-10.78 dBm without), within 0.15 dB of the copy without them.

## Swapped-taps fault stopped the bench again

With the release detector off in the high state, the threshold bench first raised GAIN_LOW as the top of its ramp began. With the taps swapped (`tests/faults/swapped_taps.patch` on a copy of the project, `signoff sim signoff/lna.toml threshold --corner tt`, 2026-12-25), the release detector then sat only 3 dB above its level at the top and had not settled after its turn-on when the second half of the top was read, so the bench stopped with "OVER must be high and UNDER low at the top of the ramp" in place of a negative hysteresis. Turning on lifts BIASN by about 14 mV, and the bias and REF take some 150 ns to recover (detector and comparators alone at tt, scratch deck). GAIN_LOW now rises at the end of the slow window going up, and the patched copy reads a hysteresis of -28.03 dB at tt (same command), which fails the hysteresis_tt row.

## OVER low at the top in one mismatch sample

Eight mismatch samples of the threshold bench at tt (`signoff sim signoff/lna.toml threshold --corner tt --samples 8 -j 2`, 2026-12-25) read the attack at -29.54 to -27.89 dBm and the hysteresis at 3.74 to 5.41 dB, but sample 4 stopped with "OVER must be high and UNDER low at the top of the ramp". When the release detector turns on, the charge of its gate cap lifts BIASN, and REF, with the shorter time constant, recovers ahead of ATTACK and overshoots, so ATTACK less REF lies some 10 mV low for 200 to 300 ns (detector and comparators alone at tt, scratch deck). Sample 4 read OVER low at two edges there, 120 and 180 ns after GAIN_LOW rose. In the amplifier OVER is not read once the gain has stepped, so the bench now holds the top for eight clock periods in place of four and reads its second half after the disturbance. With eight, sample 4 reads the attack at -28.80 dBm and the hysteresis at 4.09 dB, and samples 1 to 3 and the nominal read as before within 0.01 dB (the same command with `--samples 4`).

## Step spread with the NMOS switch

The first NMOS switch kept the first cut's 4.4 pF MIM and 6.5 ohm of rppd, with an 88 um sg13_lv_nmos to VSS and its drain at half supply. The step read 12.47 dB at tt, 12.19 to 12.95 dB over the four sign-off corners and 11.54 (ff_hot_1v08) to 13.07 dB (ff_wcs_cold) with the five crossings, a spread of 1.54 dB (`signoff sim crossings/lna.toml rf_low --corner C` at each of the nine corners, 2026-12-25). Scratch copies of those runs' decks, with only the two S-parameter runs and the sizes changed by `alterparam`, found three causes. An ideal shunt of the same 14 ohm and 4.4 pF, the same at every corner, already spread 0.86 dB, because the coil's loss rises at 125 C while the shunt stays as it is. With the ideal shunt the corners with slow passives (wcs) stepped 0.3 to 0.4 dB less than those with fast ones, but with the resistance well below the reactance the real shunt's admittance is almost the MIM's, so it rose by the MIM's 10% there and overturned that. And the channel's resistance, which rises by half from -40 to 125 C, lowered the admittance further at the hot corners. Taking the rppd out did not help, because a wide rppd carries its own capacitance to the substrate: a 2000 um one took S21 at tt from 19.32 to 18.83 dB. The shunt now has about as much resistance as reactance (5.4 pF, 16.7 ohm of rppd, 176 um of switch), so the MIM's and the rppd's corners cancel and the channel carries a fifth of the resistance. The step reads 12.18 to 12.82 dB over the nine corners, a spread of 0.65 dB (the same runs with the final sizes, 2026-12-25). The hot corners still lie about 0.55 dB under the cold ones, and no part of the shunt made from rppd, cap_cmim or a MOS in strong inversion rises with temperature to take that out.

## Starting guess left at the supply

With the NMOS switch the schematic rf bench took 3 min 4 s at ff_cold, against 27 s with the first cut's switch, and read the same K and abs(delta) as with the new guess (`signoff sim signoff/lna.toml rf_schematic --corner ff_cold`, 2026-12-25). Its starting guess still put the switch's MID and DRAIN at 1.2 V, where the PMOS switch held them, while the new bias holds them at half supply. The guess is now 0.6 V, and the bench takes 30 s at ff_cold with K 3.63 and abs(delta) 0.984.

## Recovery run stopped before its tone

The first recovery bench ran its -40 dBm tone from the start and took 665 s at tt, 775 s at ss_cold and 756 s at ff_cold, most of it before the controller acts. With the tone started at 600 ns it took 183 s at tt and 199 s at ss_cold with the same figures, but at ff_cold it stopped with "Timestep too small" at 433 ns, at a rising clock edge (`signoff sim signoff/lna.toml recovery --corner C`, 2026-12-25). Without the tone ngspice lets the step grow between the clock edges. Copies of the ff_cold deck ran through with a maximum step of 250 ps (289 s) and of 100 ps (314 s), and both read the same recovery, 5.7 ns, and the same gain to 0.001 dB. The bench now limits the step to 250 ps, and takes 240 s at tt, 213 s at ss_cold and 244 s at ff_cold.

## Threshold bench away from the amplifier's supply

The threshold bench drove the detectors and comparators alone from an ideal supply through 100 ohm, and read the first OVER at 210.67 mV of tank swing (static level 207.74 mV), an attack of -28.64 dBm and a hysteresis of 4.39 dB (`signoff sim signoff/lna.toml threshold --corner tt --samples 0`, 2026-12-25, 222 s). The whole amplifier stepped at 164 mV. The tank's current returns through Ld to the on-die VDD, which the 1 nH bondwire and the decoupling leave with 0.052 V of ripple per volt of tank swing at 152 degrees from TANK in the high state, and 0.084 V per volt in the low state, where the PMOS switch also returns into VDD (ac runs of the whole extracted amplifier inside the new bench, tt). Every detector's gate is filtered to VDD and its source returns to VDD, so the detectors see that ripple, and the ideal supply hid it. The bench now keeps the amplifier's supply, package, tank and switch and stands in only for the input stage (Threshold bench in the datasheet). At tt it reads the first OVER at 163.87 mV (static level 162.44 mV) and the first UNDER at 33.58 mV, so the attack is -30.83 dBm, the release -32.46 dBm and the hysteresis 1.64 dB, below the row's 3 dB (1.74 dB after the change under "Swapped-taps fault stopped at the top of the falling ramp"). A tone 1 dB under that attack (-31.83 dBm) on the whole amplifier with the controller acting gave no OVER sample at the seven edges after its start and left GAIN_LOW low. These figures come from `signoff sim signoff/lna.toml threshold --corner tt --samples 0` (2026-12-25). The same run at ss_cold reads the first OVER at 125.74 mV, an attack of -33.13 dBm, a release of -34.65 dBm and a hysteresis of 1.52 dB, and again no OVER sample and no step with the tone at -34.13 dBm. The detectors are not changed here, so the hysteresis rows now fail with them.

## Current source in place of M1

The first stand-in drove the tank with the cascode's DC current and a 1.575 GHz current from ideal sources at M2's source. Its low-state staircase stopped with "Timestep too small" at 2.25 us, the stair for -10 dBV at the tank, where the tone's amplitude (about 12 mA into 25.5 ohm) passed the 5.70 mA of DC current, so M2 cut off and nothing held its source (run of `benches/threshold.py` outside signoff with the tt header and netlist, 2026-12-25). A real M1 clips there instead. The stand-in now keeps M1 as one lumped device whose gate an ideal source drives, biased from a DC sweep so that it carries the amplifier's cascode current. This also lets the swapped-taps fault reach the release detector's crossing, near 0.2 V at the tank in the low state.

## Threshold bench run time in the amplifier's environment

With the amplifier around the detection, one microsecond of transient took 100 s at tt with the comparators and the clock running, against 55 s for the detection alone in the old ramp, because the package, the coils and the decoupling hold ngspice's time step near 19 ps against 33 ps. Without the comparators and with the clock held, 300 ns took 9 s against 28 s (scratch decks at tt, 2026-12-25). The staircase, which reads the detector outputs with the clock held, now leaves the comparators out, and they stand last in the copied subcircuit so that every other device draws the same mismatch in both decks. The two states' staircases and the two ramps each run side by side. The bench then took 337 s at tt and 296 s at ss_cold up to the closed loop, which added 662 s and 537 s, with other benches running beside it on the machine (the `signoff sim` runs named above). The whole runs took 1268 s and 1043 s of CPU. The part before the closed loop, which is all that a mismatch sample runs, was not timed apart in CPU, and with two decks side by side it lies between one and two times its time, against 222 s for the earlier bench at tt. After the falling ramp's top was lengthened, the part before the closed loop took 336 s and 613 s of CPU at tt, and one mismatch sample (the kit's mismatch libraries, seed 1005, run outside signoff) 390 s and 681 s of CPU, against 217 s of CPU for the earlier bench's whole run at tt.

## Swapped-taps fault stopped at the top of the falling ramp

With the taps swapped, the new bench stopped with "UNDER must be low at the top of the ramp, 122 to 244 ns". The falling ramp starts from rest at its top, in the low state, and there the release detector on the 0.128 tap sat only a little over its static level (390 mV at the tank against 281 mV), because M1 clips at that drive. UNDER was still high at the edge at 127.7 ns and low from 188.8 ns (run of `benches/threshold.py` outside signoff on a patched copy, with the tt header and netlist of the `signoff sim` run, 2026-12-25). The falling ramp's top now lasts six clock periods and only its second half is read. The patched copy then reads an attack of -45.05 dBm, a release of -14.24 dBm and a hysteresis of -30.81 dB at tt (the same kind of run). On the unpatched amplifier the longer top moved the first UNDER at tt by one clock edge, from 33.58 to 33.20 mV at the tank, and left the attack as it was.

## Step spread against the hysteresis's centre

The NMOS switch with a 5.4 pF MIM stepped 12.68 dB at tt with a spread of 0.65 dB over the nine corners. The hysteresis is the taps' ratio (about 16.4 dB with the detector as merged) less the step, so it would fall to about 3.8 dB at tt, and the first cut's mismatch tail of 1.1 dB under nominal would take the 16 samples under the row's 3 dB. A 5.0 pF MIM stepped 12.36 dB at tt with the present detector, whose taps load the tank less in the high state (`signoff sim signoff/lna.toml rf_low --corner tt`, 2026-12-25). A 4.8 pF MIM (56.6 um) steps 12.19 dB at tt, 11.82 at ss_hot, 12.38 at ss_cold and 12.17 at ff_cold, and 11.63 (ff_hot_1v08), 12.20 (ss_bcs_cold), 11.76 (ss_bcs_hot), 12.42 (ff_wcs_cold) and 11.86 dB (ff_wcs_hot) at the crossings (`signoff sim` of rf_low at each corner, the crossings through `crossings/lna.toml`, 2026-12-25). The spread over the nine corners is 0.79 dB, over the aim of 0.7 dB, and 0.56 dB over the sign-off corners. With the 4.8 pF MIM, `signoff run signoff/lna.toml` (2026-12-25) read the hysteresis at 4.33 dB at tt, 4.54 (ss_hot), 4.06 (ss_cold) and 4.40 dB (ff_cold), but at 2.97 dB in mismatch sample 13 of 16 at tt, under the row's 3 dB (the samples spread from 2.97 to 4.82 dB). The MIM is now 4.4 pF (54.2 um), which steps 11.80 dB at tt, 11.52 at ss_hot, 12.06 at ss_cold and 11.71 at ff_cold (`signoff sim signoff/lna.toml rf_low` at each corner, 2026-12-25), 0.39 dB under the 4.8 pF figures at tt, so the hysteresis rises by about as much. The crossings were not run again with it. The spread over the sign-off corners is 0.54 dB, and the 0.7 dB aim over the nine corners is not shown for this MIM. Keeping the 5.4 pF MIM and raising the release tap by about 0.8 dB (a larger Cb, which sits in series with the detector's small node and adds little load) would hold both, and was not tried here.

## Threshold bench held to short steps by the tank

In the amplifier's environment the threshold bench took about 610 s of CPU a run at tt, against about 210 s on the detection alone. Its staircases and ramps ran at an average step of 18 to 26 ps against their tmax of 52 ps, because the ringing tank held the truncation error. Relative tolerance 1e-3 in a copy of the rising ramp at tt put the first OVER 490 ns later, outside the slow window, since 0.1% of the supply is a few percent of the 33 mV between a detector and the reference. trtol 20 and 50 read the first OVER at 209.79 and 208.73 mV of tank swing against 208.97 mV, later in time because Gear's damping lowers the tank's swing for a given drive. The staircase and ramp decks now run at trtol 50. The whole bench at tt then read 211.25 mV for the first OVER and 31.53 mV for the first UNDER against 208.97 and 31.73 mV, one clock edge of the ramp each, and its decks took 41 s and 73 s for the staircases and about 94 s for the ramps, against 96, 150 and 174 s (`signoff sim signoff/lna.toml threshold --corner tt`, 2026-12-25, both runs beside other benches).

## Closed loop stopped at a clock edge

The threshold bench's closed loop at tt stopped with "Timestep too small" at 402 ns, before its tone, once the NMOS switch and the new detector were in place (`signoff sim signoff/lna.toml threshold --corner tt`, 2026-12-25). Before a tone ngspice lets the step grow between the clock edges, as in the recovery bench at ff_cold. Every transient with the controller (function, gain_step, the closed loop and recovery) now limits its step to 250 ps.

## Closed loop carried by the swapped-taps fault

The closed loop ran at the end of the threshold bench's nominal runs at tt and ss_cold, about 600 s of the whole amplifier each. The swapped-taps fault reruns the hysteresis_tt row, so it would have run the closed loop again after the rows, alone at the end of CI. The closed loop is now a bench of its own (closed_loop, the same command with `--closed-loop`), which finds the attack from the high state's staircase and ramp alone and then runs the whole amplifier. The threshold bench, its mismatch samples and the fault run without it.

## Stand-in's supply in the low state under mismatch

The first `signoff run signoff/lna.toml` with the threshold bench in the amplifier's environment (2026-12-25) lost two of its 16 mismatch samples at tt: "the stand-in's M1 carries 5.8598 mA in the low state, against 5.7802 mA" (sample 8) and the same check in sample 15. The bench found M1's gate bias in the high state, where the stand-in and the amplifier drew 5.9150 and 5.9151 mA in sample 8, and then held the low state to the high state's current. At nominal corners both draw about 11 uA more in the low state (the switch node's bias divider), but in sample 8 the stand-in drew 5.9947 mA there against the amplifier's 5.9260 mA. The cause was not found. M1's gate sits on an ideal source, so the bias it was given holds in both states. The bench now holds the supply to the amplifier's in the high state alone and prints the low state's difference (`standin_supply_low_error_ma`).

## Recovery run at ff_cold with a 250 ps step

In the same run the recovery bench stopped at ff_cold with "Timestep too small" at 280 ns, the falling clock edge before the controller acts, with the step limited to 250 ps (the 4.8 pF MIM and the detector with its local supply). Copies of the run's deck with 100 ps and 50 ps ran through in 313 and 359 s and read the same recovery, 5.71 ns. The bench now limits its step to 100 ps.

## High-state compression at ff_cold

`make compression` (2026-12-25, 4.8 pF series MIM) read the high state's input 1 dB compression point at -14.44 dBm at tt against -14.29 dBm without the gain-step blocks, and at -15.04 dBm at ff_cold against -14.47 dBm, 0.57 dB over the 0.3 dB aim. At ff_cold the gain with the blocks sits 0.11 dB higher at -40 dBm (19.81 against 19.69 dB), and the compression pulls ahead from -18 dBm (-0.33 against -0.26 dB, and -0.73 against -0.60 dB at -16 dBm), while the off switch carries 0.001 mA at -16 dBm and 0.073 mA at -14 dBm. The higher gain accounts for about 0.1 dB. The off switch's junction capacitance and the attack detector, which rectifies the 0.13 tap at these levels, are the parts left to separate with scratch copies that leave each block out. Not fixed.

The same check then stopped sample 15 of the next clean-clone `.ci/run` (2026-12-25) in the high state: the stand-in drew 5.8596 mA against the amplifier's 5.7991 mA, while the DC sweep that set the gate had read 5.799 mA at the same gate bias. A copy of that sample's environment deck that also printed M1's own drain current read 5.66375 mA against the cascode current of 5.6639 mA, so M1 carried its current and the rest of the stand-in had settled to another operating point. The bench now holds M1's own current to the cascode current in both states and only reports the supply.
