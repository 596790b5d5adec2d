# Datasheet of the kabel GPS L1 low-noise amplifier

kabel is a low-noise amplifier for the GPS L1 band at 1.575 GHz, for the receiver of an automotive navigation chip in IHP SG13G2. It runs from 1.08 to 1.32 V over -40 to 125 C, between a 50 ohm antenna path and a 50 ohm load. At typical conditions it gives 19.4 dB of gain with a noise figure of 0.91 dB and draws 7.00 mW, bias included. For strong signals it steps its gain down by about 12 dB on its own (Gain-step mode). Every figure in this datasheet comes from simulation in ngspice 45 with the kit's models, and each one says whether it comes from the fitted model, the schematic or the netlist extracted from the drawn core.

The amplifier is an inductively degenerated cascode. The input device M1 is split into 120 narrow fingers to hold its gate resistance down, and each finger is stacked on one diffusion with one finger of the equal-size cascode M2. An off-chip Lg and an on-chip cap_cmim (Cin) bring the antenna to M1's gate, and the source coil Ls sets the real part of the input impedance. M2 drives a tank of Ld and Cd, and a capacitive divider (C1, C2) matches the 50 ohm load to it. A 1:60 current mirror copies the 100 uA that you supply at IBIAS into M1 through a 10 kohm rppd resistor, and EN gates the mirror.

```
 board          | die (pad + ESD 150 fF)   lna_core                                    | drawn coils
 50 ohm --Lg--- RFIN --+-- Cin --+-- Rbig --+-- Mref (2 fingers) <-- IBIAS           |
        (Q 30)         |         |          +-- Cbias     EN --> inverter --> Moff   |
                      pad        |                                                    |
                                M1 gate   M1 (120 fingers) == M2 (120 fingers)        |
                                           | SRC              | TANK ---------------|-- ld_coil -- VDD
                                           +------------------|---------------------|-- ls_coil -- VSS
                                               Cd, Rtank to VDD, C1 TANK-RFOUT,       |
                                               C2, Rbleed                             |
 50 ohm ---------------- RFOUT -- pad        Cdec 44 pF on VDD, Rcg and Ccg on M2's gate
```

## Design

### Input match

The input is matched by the series loop of Lg, Cin, M1's gate capacitance and Ls. Inductive degeneration gives the loop a real part without a resistor:

    Re(Zin) = gm Ls / Cgs

and the loop's voltage gain from the source to the gate is its quality factor:

    Q = 1 / (Zin omega Cgs)

With the figures that the model bench fits on the extracted core at tt (gm 56.9 mS, Cgs 373 fF, from the model run of `make plots` on 2026-12-24), Ls = 0.60 nH gives gm Ls / Cgs = 92 ohm. The gate node also holds 145 fF to ground (wiring and the gate's overlap to the bulk), which takes its share of the gate current, so the real part that the source sees is closer to gm Ls Cgs / (Cgs + Cgx)^2 = 48 ohm. The fitted gate resistance (6.1 ohm) and the loss of the drawn Ls (0.79 ohm at 1.575 GHz) bring it near 50 ohm. With Zin = 50 ohm and Cgs = 373 fF, Q is 5.4. Lg (16.5 nH, Q 30) resonates the loop with Cin (2 pF in series), M1's gate and the 150 fF pad, and was tuned on the extracted core, because extraction leaves M1's gate node at 540 fF against 659 fF on the schematic.

### Finger choice for noise

The kit's RF model (rfmode=1) gives each finger of W = 2.5 um and L = 0.13 um a gate resistance of about 86 ohm. With 120 fingers in parallel that is 0.72 ohm, small beside the 50 ohm source, whereas one 120-finger device would add about 40 ohm and read an NF of 2.75 dB. The total width of 300 um sets Cgs for the match at a current density of 44 uA a finger, in moderate inversion, where fT is near 14 GHz on the schematic. The drawn straps add at most 0.157 ohm in series with the source and spread the gate resistance by 0.48 ohm over the fingers (Drawn core, below).

### Tank and divider

Ld (6.0 nH, drawn) has a series Q of 6.3 to 9.0 over the corners, so its parallel loss resistance moves from about 370 to 540 ohm. Rtank (1.06 kohm of rppd from TANK to VDD) sets the tank's loss in parallel with it, so the gain depends less on the coil's Q, S12 keeps its margin where the Q is highest, and K stays above 1 out to 20 GHz. The tank sits at VDD through Ld, so Rtank carries no DC. Cd (0.23 pF), the divider, M2's drain capacitance, the off gain switch (175 fF) and the detector taps (45 fF in the high state at tt) tune the tank to the band. C1 (1.54 pF) from TANK to RFOUT and C2 (0.49 pF) with the 150 fF pad from RFOUT to VSS transform the 50 ohm load up to about 190 ohm at the tank, near the tank's own loss with Ld, Rtank and the cascode's output, so RFOUT is matched as well. Rbleed (10 kohm) holds RFOUT at VSS for DC. The cascode's gate sits on 14.7 pF (Ccg) fed from VDD through 2 kohm, so M2 is a clean common-gate stage, and S12 stays below -32 dB.

### Bias and enable

Mref has two fingers of M1's geometry against M1's 120, and sits on M1's centroid in the layout. With 100 uA at IBIAS, M1 carries 5.70 mA at tt. At ss_hot the ratio falls because Mref sees Vds = Vgs while M1 sees VDD less M2's Vgs. Rbig (10 kohm) feeds Mref's gate voltage to M1. It stands far above the gate node's own impedance at 1.575 GHz, but its noise current flows into the gate node, where the input loop's gain lifts it like the source's own, so it is the third largest source of noise at the band after Lg and M1 (Noise, below). A larger Rbig would slow the enable, because Rbig (Cin + Cgs) sets the enable time constant. A switch that shorts a larger Rbig while EN rises could buy back part of its share, and it was not tried. Cbias (2 pF) shunts Mref's noise at the band. EN drives an inverter whose output turns on Moff, which shunts IBIAS to VSS when EN is low.

### Supply decoupling

Ld's signal current returns through VDD, so VDD must look almost like ground at 1.575 GHz. 29.4 pF of cap_cmim sits directly on VDD (3.4 ohm of reactance), and 14.7 pF more sits behind two rppd resistors of about 10 ohm, which damp the resonance of the decoupling with the 1 nH bondwire near 0.76 GHz.

## Sizes

| device | value | role |
|---|---|---|
| M1 | 120 fingers, W 2.5 um, L 0.13 um, sg13_lv_nmos, rfmode=1 | input device |
| M2 | 120 fingers, W 2.5 um, L 0.13 um, sg13_lv_nmos, rfmode=1 | cascode, one finger stacked on each M1 finger |
| Mref | 2 fingers, W 2.5 um, L 0.13 um | mirror reference, 1:60 |
| Cin | cap_cmim 36.5 x 36.5 um, 2.0 pF | input coupling |
| Rbig | rppd 0.5 x 19 um, 10 kohm | gate feed |
| Cbias | cap_cmim 36.5 x 36.5 um, 2.0 pF | reference decoupling |
| enable inverter | PMOS W 1 um, NMOS W 0.5 um, L 0.13 um | drives Moff |
| Moff | W 2 um in 2 fingers, L 0.13 um | disable shunt on IBIAS |
| Cd | cap_cmim 12.4 x 12.4 um, 0.23 pF | tank capacitance, with the off switch and the detector taps |
| C1 | cap_cmim 32 x 32 um, 1.54 pF | divider, TANK to RFOUT |
| C2 | cap_cmim 18 x 18 um, 0.49 pF | divider, RFOUT to VSS |
| Rtank | rppd 3 x 12 um, 1.06 kohm | tank loss, TANK to VDD |
| Rbleed | rppd 0.5 x 19 um, 10 kohm | RFOUT to VSS for DC |
| Cdec | 4 x cap_cmim 70 x 70 um, 29.4 pF | VDD decoupling |
| damped Cdec | 2 x (rppd 20 x 0.5 um in series with cap_cmim 70 x 70 um), 14.7 pF | bondwire resonance damping |
| Rcg | rppd 0.5 x 3.8 um, 2 kohm | cascode gate feed from VDD |
| Ccg | 2 x cap_cmim 70 x 70 um, 14.7 pF | cascode gate decoupling |
| Ls | inductor2, 1 turn, w 28 um, d 280 um, 0.60 nH | source degeneration, cell ls_coil |
| Ld | inductor2, 4 turns, w 10 um, s 2.1 um, d 188 um, 6.0 nH | tank coil, cell ld_coil |
| Lg | 16.5 nH, Q 30, off chip | input match |

The drawn core (`lna_core`) holds everything above except the three coils. Ls and Ld are drawn cells of their own beside the core (Coils, below), and Lg is off chip.

## Ports

| pin | direction | description |
|---|---|---|
| RFIN | in | gate side of Cin. Connect it to the antenna path through Lg (16.5 nH). It carries no DC. |
| RFOUT | out | divider tap for a 50 ohm load, held at VSS for DC through Rbleed |
| VDD | supply | 1.08 to 1.32 V. The bench feeds it through 1 nH and 0.2 ohm of bondwire. |
| VSS | supply | ground, the exposed pad. Every row is held with VSS tied to the board's ground with no inductance. With common inductance between VSS and that ground, K falls below 1 under 10 GHz, so you must simulate the amplifier with your package's ground. |
| IBIAS | in | 100 uA sourced from VDD into Mref |
| EN | in | CMOS level. High enables the amplifier, low shunts IBIAS to VSS. |
| SRC | core pin | M1's sources, to Ls |
| TANK | core pin | M2's drains, to Ld and the divider |

The benches place a 150 fF pad and ESD load on the die side of RFIN and at RFOUT. You must account for the same loads if your pads differ.

## Results

Each row of the specification is held at every sign-off corner. The corners are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 125 C, slow passives), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_cold (ff, 1.32 V, -40 C, fast passives). The table gives the worst figure over the four corners, or over 16 fixed-seed mismatch samples at tt where the row asks for them. Every figure comes from `.ci/run` in a fresh clone with an empty HOME on 2026-12-25 (`signoff run signoff/lna.toml`), after the hysteresis_tt row was added, except the two schematic stability rows, which come from the schematic core with its estimated wire loads and the coils' substrate branches in the same run, and the supply current with EN low, which comes from the run named under Power, enable and idle current. The extracted rows simulate the netlist extracted from the drawn core (capacitance only) with the drawn coils' netlists attached. The lumped column is the rf_lumped bench of the same run, with the specification's lumped Q 5 Ls and Ld in place of the drawn coils.

| row | limit | worst, drawn coils | corner | worst, lumped coils | source |
|---|---|---|---|---|---|
| NF at 1.575 GHz | at most 3.5 dB | 1.23 dB | ss_hot | 1.25 dB | extracted, .noise |
| S21 at 1.575 GHz | at least 13 dB | 18.07 dB | ss_hot | 17.42 dB | extracted |
| S11, 1.565 to 1.585 GHz | at most -8 dB | -10.90 dB | ss_hot | -10.30 dB | extracted |
| S12 at 1.575 GHz | at most -30 dB | -32.76 dB | ss_hot | -33.06 dB | extracted |
| K, 0.1 to 10 GHz | above 1 | 2.37 | tt | 2.58 | extracted |
| abs(delta), 0.1 to 10 GHz | below 1 | 0.987 | ss_hot | 0.986 | extracted |
| K, 0.1 to 10 GHz | above 1 | 3.51 | tt | | schematic |
| abs(delta), 0.1 to 10 GHz | below 1 | 0.985 | ss_hot | | schematic |
| power at tt, bias included | at most 13 mW | 7.00 mW | tt | | extracted, transient |
| IIP3, tones at 1.575 and 1.585 GHz | at least -12 dBm | +1.31 dBm | ff_cold | | model |
| model S21 against the transistors | within 1 dB | 0.309 dB | ff_cold | | model and extracted |
| gain of a -40 dBm tone after enable, tt | at least 13 dB | 19.06 dB | tt | | extracted, transient |
| gain of a -40 dBm tone after enable | at least 13 dB | 17.77 dB | ss_hot | | extracted, transient |
| supply current with EN low | at most 0.2 mA | 0.112 mA | ff_cold | | extracted, transient |
| NF over 16 mismatch samples | at most 3.5 dB | 0.93 dB | tt | | extracted |
| S21 over 16 mismatch samples | at least 13 dB | 19.16 dB | tt | | extracted |
| NF, stretch | at most 2.5 dB | 0.91 dB | tt | | extracted |
| S21, stretch | at least 18 dB | 19.35 dB | tt | | extracted |

The gain-step mode's rows are under Gain-step mode, below. The transient gain of the -40 dBm tone reads about 0.3 dB under the AC S21 at ngspice's default time-step control (Design failures, "Transient benches slowed by the controller").

NF comes from ngspice's `.noise` analysis. It is computed as F = 1 + v_n,in^2 / (4 k T0 Rs) at T0 = 290 K from the input-referred noise, with a noiseless 50 ohm source and load, so it holds to its definition at every temperature.

### Gain and match

![S21 at the four corners](rf_s21.png)

![S11 at the four corners](rf_s11.png)

![S22 at the four corners](rf_s22.png)

The gain peaks close to the band at every corner, a little below it when cold. S11 is worst at the lower band edge. S22, for which the specification sets no row, is -19.7 dB at tt and at most -13.9 dB (ss_cold) over the corners, because the divider matches RFOUT to the tank with Rtank in it.

| corner | S21 extracted | S21 schematic | S11 extracted | S11 schematic |
|---|---|---|---|---|
| tt | 19.35 dB | 17.93 dB | -12.04 dB | -9.24 dB |
| ss_hot | 18.07 dB | 16.64 dB | -10.90 dB | -9.04 dB |
| ss_cold | 19.75 dB | 18.24 dB | -12.76 dB | -8.47 dB |
| ff_cold | 20.11 dB | 18.70 dB | -12.50 dB | -9.35 dB |

The extracted core gives more gain than the schematic with the same coils because the extracted devices carry pre_layout=0, which leaves M1's gate node at 540 fF against 659 fF on the schematic (gate bench at tt).

### Noise

![NF at the four corners](rf_nf.png)

NF stays below 1.3 dB from 1.2 to 2.0 GHz at tt and below 1.75 dB at ss_hot, the worst corner, where the transistors are slow and hot.

The rf bench's `.noise` run also writes each device's share of the output noise at 1.575 GHz, and `make noise-table` groups them. The table is from that target at tt on 2026-12-25 (NF 0.913 dB), on the extracted core with the drawn coils and the gain-step blocks in the high state. The last column is the NF with that group's noise removed and every other source kept.

| group | share of the amplifier's own output noise | NF without it |
|---|---|---|
| Lg (off chip, Q 30) | 48.1% | 0.498 dB |
| M1 | 23.8% | 0.712 dB |
| Rbig | 17.4% | 0.768 dB |
| M2 | 3.3% | 0.886 dB |
| Ls | 2.7% | 0.891 dB |
| Ld | 2.6% | 0.892 dB |
| Rtank | 1.1% | 0.904 dB |
| detectors and comparators | 0.3% | 0.911 dB |
| the capacitors' series loss | 0.3% | 0.911 dB |
| the supply damping resistors | 0.2% | 0.912 dB |
| gain switch and driver | 0.1% | 0.913 dB |
| every other device | below 0.05% each | |

Lg's loss leads, because it sits in series with the source ahead of the input loop's gain. Rbig comes third with 17.4%, about 0.15 dB of the NF. Its resistance is far above the gate node's impedance, but its noise current flows into that node, where the loop's gain of about 5.5 lifts it as it lifts the source's. The coils and Rtank sit after the gain of M1 and add about 0.05 dB together.

### Stability

Every row is held with VSS tied to the board's ground with no inductance. With common inductance between VSS and that ground, K falls below 1 under 10 GHz, so you must simulate the amplifier with your package's ground.

![K at the four corners](rf_k.png)

![abs(delta) at the four corners](rf_delta.png)

|delta| reaches its worst at 10 GHz at every corner, where both ports are almost lossless, and K its least near 1.7 GHz. The least K from 0.1 to 10 GHz is 2.37 (tt), and |delta| is at most 0.987 (ss_hot), a margin of 0.013 below 1. Before the gain-step blocks were added to the tank, K's least also fell at 10 GHz (2.14 at ss_hot). The least K there is set by the 35 fF that the drawn wiring places between SRC and TANK, which closes a loop through Ls, so Ls was held at 0.6 nH.

The rf bench also sweeps 10 to 20 GHz and prints the least K there, which holds no row. With the drawn coils, Rtank and the gain-step blocks it is 3.45 at 11.0 GHz at tt, 3.42 at 11.3 GHz at ss_hot, 3.52 at 11.7 GHz at ss_cold and 3.49 at 10.9 GHz at ff_cold (the CI run named above). Before the gain-step blocks it was 1.82 to 1.90 near 14 GHz. |delta| is not printed past 10 GHz. Before the coils were drawn, the core without Rtank and with the lumped Q 5 coils read a least K of 1.02 near 15 GHz at tt and 0.90 near 16 GHz at ff_cold (rf_lumped bench at each corner), so Rtank damps the tank well past the band as well.

### Linearity

IIP3 comes from the fitted model (Behavioural model, below): two tones of equal available power from a 50 ohm source at 1.575 and 1.585 GHz drive the model on the same board as the transistors, at -35, -30 and -25 dBm a tone. The intercept is the mean over the three levels of P_in + (P_fund - P_IM3) / 2, with the larger of the two third-order products, and the bench fails unless the fitted slopes are within 0.15 of 1 and 0.3 of 3.

| corner | IIP3 | fundamental slope | IM3 slope | M1 current | gm | g2 | g3 |
|---|---|---|---|---|---|---|---|
| tt | +1.70 dBm | 1.003 | 2.988 | 5.68 mA | 56.9 mS | 194 mA/V^2 | 155 mA/V^3 |
| ss_hot | +5.02 dBm | 0.999 | 3.000 | 5.23 mA | 47.2 mS | 139 mA/V^2 | 44 mA/V^3 |
| ss_cold | +3.09 dBm | 1.001 | 2.994 | 4.97 mA | 56.5 mS | 204 mA/V^2 | 103 mA/V^3 |
| ff_cold | +1.31 dBm | 1.004 | 2.984 | 6.17 mA | 64.8 mS | 232 mA/V^2 | 212 mA/V^3 |

The table is from the model bench of the CI run named under Results, with M1's current and the Taylor coefficients of the fit. M1 sits on the rising side of its third-order term, below the point near 10 mA where g3 changes sign, so the hot corner, with the smallest g3, has the highest intercept. The transistor two-tone run beside the model is given under Behavioural model.

### Power, enable and idle current

| corner | M1 current | M1 Vds | enable time | supply current with EN low | supply power |
|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 5.70 mA | 0.55 V | 186 ns | 0.1105 mA | 7.00 mW |
| ss_hot (1.08 V, 125 C) | 5.25 mA | 0.44 V | 215 ns | 0.1085 mA | 5.81 mW |
| ss_cold (1.08 V, -40 C) | 4.98 mA | 0.38 V | 225 ns | 0.1085 mA | 5.52 mW |
| ff_cold (1.32 V, -40 C) | 6.19 mA | 0.68 V | 158 ns | 0.1122 mA | 8.35 mW |

The enable time runs from EN at half supply until the supply current, averaged over one clock period, stays within 1% of its final value. With EN low the supply carries the 100 uA of IBIAS, which Moff shunts to VSS, and the current of the gain switch's half-supply bias. The supply currents with EN low are the function bench's, from a clean-clone `.ci/run` with an empty HOME on 2026-12-25 on a commit that changed only the documents. That run exited 0 in 43.0 minutes (2579 s), and its signoff reports gave, to the digits printed there, the same worst figure for each row that kabel GPS L1 LNA (Results) gives from the run that it names, 0.112 mA at ff_cold among them. The power at tt is 7.00 mW, IBIAS and the gain-step blocks included, and the specification sets its limit at tt alone. The drawn Ls has 0.44 ohm of DC resistance against the lumped coil's 1.2 ohm, so M1 carries about 5% more current than with the lumped coils.

### Crossings

The specification's ranges also allow corners that cross process, supply, temperature and passives in other ways. Five of them (fast and hot at 1.08 V, slow transistors with fast passives cold and hot, fast transistors with slow passives cold and hot) were run outside CI with the rf, function and model benches (`make -j2 crossings`, 2026-12-24, before the gain-step blocks were added and not run again since), and every binding row was met there on the extracted core with the drawn coils. The least margins are S11 at -9.57 dB (ss_bcs_hot) and S12 at -32.25 dB (ff_wcs_hot), S12 at ff_hot_1v08 reads -32.31 dB, and the least IIP3 is +1.61 dBm (ff_wcs_cold). Crossings of the supply and temperature ranges gives the runs and every figure. With the NMOS gain switch, the rf and rf_low benches alone were run again at the five crossings (`signoff sim crossings/lna.toml rf` and `rf_low`, 2026-12-25): S11 reads -9.27 dB at worst (ss_bcs_hot), S12 -32.19 dB (ff_wcs_hot), K 2.23 and abs(delta) 0.987 at worst, and the low state's S11 -8.70 dB (ss_bcs_hot).

### Mismatch

The mismatch rows run 16 samples with fixed seeds at tt on the extracted core with the drawn coils. NF lies between 0.893 and 0.926 dB and S21 between 19.16 and 19.76 dB over the samples, against 0.913 and 19.35 dB without mismatch (the CI run named under Results). The mirror is common-centroid, and M1 and Mref share one finger geometry, so the current and the gain move little.

## Gain-step mode

For strong signals the amplifier steps its gain down by about 12 dB, which keeps the following mixer out of compression and cuts the tank's own swing by the same amount. A shunt on the tank makes the step, so the tank and RFOUT fall together, and the input match and M1 are untouched. Two identical square-law detectors watch the tank through capacitive taps 16.2 dB apart, a replica without a tap sets the reference, two clocked comparators give OVER and UNDER, and a synchronous controller decides the state. The gain-step blocks are transistor subcircuits beside the drawn core on the schematic; they are not drawn yet, so the benches run them as schematic devices around the extracted core and the drawn coils.

```
 TANK --+-- gain_switch: 4.4 pF MIM -- 16.7 ohm rppd -- DRAIN (VDD/2 through 30 kohm) -- NMOS 176 um -- VSS
        |                                                           gate <-- driver (2 inverters) <-- GAIN_LOW
        +-- attack tap (0.13) --- detector --> ATTACK --> comparator --> OVER  --+
        +-- release tap (0.83) -- detector --> RELEASE -> comparator --> UNDER --+--> gain_control --> GAIN_LOW
                                  replica ---> REF (both comparators)            CLK, EN, MODE[1:0], DWELL[1:0]
```

### Shunt

The shunt is a 4.4 pF cap_cmim (23 ohm at 1.575 GHz) in series with 16.7 ohm of rppd and a 176 um NMOS switch to VSS (3.6 ohm on at tt). The MIM blocks the tank's DC, and two 60 kohm rppd hold the switch's drain at half supply, so the off switch sees the tank's swing centred between the rails. Its channel and its drain junction then stay off until the tank swings by nearly 1 V, against about 0.3 V for a switch whose drain sits at VDD. The step is the ratio of the tank's admittance with and without the shunt, so it falls at 125 C, where the coil's loss rises, and it follows the shunt's admittance over the passive corners. With the resistance about equal to the reactance, the MIM's corner and the rppd's corner move the shunt's admittance in opposite directions, and the channel, whose resistance rises by half from -40 to 125 C, carries a small share of it. The MIM's size centres the step near 11.8 dB at tt, where the taps leave about 4.7 dB of hysteresis for the mismatch samples. The step lies between 11.52 (ss_hot) and 12.06 dB (ss_cold) over the four sign-off corners, a spread of 0.54 dB. With a 4.8 pF MIM it lay between 11.63 (ff_hot_1v08) and 12.42 dB (ff_wcs_cold) over the sign-off corners and the five crossings, a spread of 0.79 dB, and one of 16 mismatch samples then read 2.97 dB of hysteresis; a 5.4 pF MIM spread it over 0.65 dB but centred it at 12.68 dB (Design failures, "Step spread with the NMOS switch" and "Step spread against the hysteresis's centre"). The crossings have not been run with the 4.4 pF MIM. The off switch adds 108 fF and about 19 kohm at the tank at tt, against 175 fF for the first cut's PMOS, and Cd stays at 0.23 pF, where S21 at tt is within 0.01 dB of its peak. A driver of two inverters takes GAIN_LOW to the switch's gate, so GAIN_LOW high drives the gate high; its 24 um pull-down holds the off switch's gate at VSS against the tank's swing through Cgd.

### Recovery

When the switch turns off, the gain returns to the high state's within the tank's ring-down. The recovery bench holds MODE at 10 until the controller has set the low state at its first acting edge (494 ns), then changes it to 01, so the switch turns off at the third rising edge after the change, near 678 ns. A -40 dBm tone runs from 600 ns, and the gain is read over windows of 8 tone periods (5.1 ns) that slide by one period from the moment the switch gate falls through half supply. At every corner run, the first window still holds part of the low state and the second lies within 0.5 dB of the high state's S21, so the bench reads 5.7 ns, which is its resolution. The switch's drain returns from VSS to half supply through the 30 kohm bias and the MIM with a time constant near 160 ns, but the off capacitance that this moves does not show in the gain: a first run at tt that went on to 800 ns read the gain within 0.02 dB from 6 to 115 ns after the turn-off.

| corner | recovery | gain before the turn-off | gain after | high state's S21 (AC) | run time |
|---|---|---|---|---|---|
| tt | 5.7 ns | 6.20 dB | 19.05 dB | 19.32 dB | 240 s |
| ss_cold | 5.7 ns | 6.50 dB | 19.46 dB | 19.75 dB | 213 s |
| ff_cold | 5.7 ns | 6.72 dB | 19.73 dB | 19.98 dB | 244 s |

The figures come from `signoff sim signoff/lna.toml recovery --corner C` on 2026-12-25, two runs at a time on a machine shared with other runs. The transient's gain reads 0.25 to 0.30 dB under the AC figure, as in the other transient benches at ngspice's default time-step control, and that offset lies inside the 0.5 dB. The recovery row (at most 1000 ns) is held at tt, ss_cold and ff_cold.

### Detectors and comparators

Each detector is a PMOS whose source the tap drives, 40 um by 1 um in 10 um fingers in weak inversion at 0.57 uA, so its current follows the tap with 1/Ut. A 437 kohm load turns the current into 0.25 V, and the output settles to 63% of a small step in 85 ns. The reference is one device of twice the width over 17/30 of the load, so both comparators trip where a detector's current has risen 13% over a quiet one, and it settles ahead of the detectors after EN. The attack tap (0.13 of the tank) has a shunt cap_cmim, so its node's total capacitance tracks the release tap's (0.83) over the cap corners. Each gate follows part of its source, so the swings that count are 0.115 and 0.73 of the tank, 16.1 dB apart at tt. The hysteresis is that ratio less the tank's step, about 16.1 - 11.8 = 4.3 dB; the threshold bench reads 4.72 dB at tt, 4.86 dB at ss_hot, 4.39 dB at ss_cold and 4.87 dB at ff_cold (Threshold bench, below). The detectors' bias comes from IBIAS through the mirror, so EN low powers them down.

The detectors, their bias diode and their gate caps run from their own supply node, VDET, which 1 kohm of rppd and 6 pF of cap_cmim take from VDD. The tone reaches the on-die VDD through the bondwire (about 10 mV at the attack level at tt), and the taps divide TANK against VSS, so detectors referred to VDD read the tank some 2 dB high. VDET carries under 1 mV of it, and a tone 1 dB under the threshold bench's attack level leaves the whole amplifier in the high state at tt and ss_cold (closed_loop bench). In the high state the release detector is never read and is turned off: its gate goes to VDET and its source resistor to BIASN, 0.6 V past its bias. Biased, it rectified the 0.83 of the tank on its source and added the high state's third-order products; off, it adds none that the two_tone deck can see at -30 dBm a tone. RELEASE then sits at VSS, which keeps the UNDER comparator from pulling REF when a tone starts. When GAIN_LOW rises, the charge of the release detector's gate cap lifts BIASN by about 14 mV, and ATTACK less REF recovers within about 300 ns, while only UNDER counts. UNDER can be read for one or two edges while RELEASE rises, which only starts a dwell that the next edge without UNDER restarts. The taps load the tank with 45 fF and 46 uS at 1.575 GHz in the high state and 63 fF and 58 uS in the low state (tt).

Each comparator is a PMOS preamp (gain near 12) ahead of a StrongARM latch turned over for the low input level, with a NOR latch that holds the decision. It decides on CLK's falling edge, so the decision is settled at the rising edge, half a period later, where the controller samples it. About 8 mV of the latch's kickback still reaches each comparator input at a clock edge and decays within 30 ns; it reads as an offset of about 0.1 dB (Design failures, "Comparator kickback").

### Controller

`rtl/gain_control.sv` runs on CLK (16.368 MHz). EN low resets it asynchronously to high gain, and its release is synchronised to CLK in two stages, as are MODE and DWELL. After the reset lifts, the controller holds its state for five edges while the detectors' bias settles, so it first acts at the eighth rising edge after EN (about 490 ns). In automatic mode (MODE 00 or 11), OVER at two consecutive edges steps the gain down. In the low state, UNDER held for 2^(10 + 2 DWELL) clock periods (62.6 us to 4 ms) steps it back up, and any clock without UNDER restarts the dwell. MODE 01 holds the high state and 10 the low state. Yosys synthesises it with `read_slang` to 102 of the kit's standard cells (`make synth`), and its testbench and reset test pass on the RTL and on the synthesised netlist (`make logic-netlist`). The OpenROAD flow has not been run on it.

### Figures at tt

The rows of the gain-step mode are held at every sign-off corner and the threshold rows also over 16 mismatch samples; the worst figures stand under Results. At tt, from the tt runs of the CI run named under Results (2026-12-25, on the extracted core with the drawn coils):

| figure | value | row limit | bench |
|---|---|---|---|
| gain step, S21 high less S21 low | 11.80 dB | 11 to 13 dB | rf_low |
| tank step less RFOUT step | 0.00 dB | within 1 dB | rf_low |
| S11, low gain, 1.565 to 1.585 GHz | -11.12 dB | at most -8 dB | rf_low |
| S12, low gain | -45.1 dB | at most -30 dB | rf_low |
| K and abs(delta), low gain, 0.1 to 10 GHz | 3.70, 0.983 | above 1, below 1 | rf_low |
| NF, low gain | 1.11 dB | at most 3.5 dB | rf_low |
| GAIN_LOW and OVER samples, -40 dBm tone | 0 and 0 | 0 | function |
| step time, -20 dBm tone to the switch gate at half supply (see the note under this table) | 155.9 ns | at most 500 ns | gain_step |
| gain after the step less the low state's S21 | -0.15 dB | within 1 dB | gain_step |
| recovery after MODE 10 to 01 | 5.7 ns | at most 1000 ns | recovery |
| attack level at the input | -28.57 dBm | -34 to -24 dBm | threshold |
| release level at the input | -33.29 dBm | | threshold |
| hysteresis | 4.72 dB | 3 to 6 dB | threshold |
| OVER samples and GAIN_LOW, a tone 1 dB under the attack | 0 and 0 | 0 | closed_loop |
| transistor IIP3, high state, every block present | -0.45 dBm | at least -12 dBm | two_tone |

In the gain_step bench the whole extracted amplifier with the drawn coils and the controller acting through d_cosim receives a -20 dBm tone from 400 ns, and the bench reads the time from the tone's start until the switch gate passes half supply, then the gain after the step against the low state's S21 from an AC run in the same bench. The gain_step bench applies the tone before the controller's first acting edge, so its figure is the time to the second acting edge. A tone that arrives while the controller acts is stepped at the second rising edge at which OVER is read, so its step time depends on its phase against CLK and on the corner, and can be longer.

In that run the function bench took 422 s at tt, gain_step 504 s, recovery 237 s, threshold 155 s, closed_loop 556 s and two_tone 351 s, with the benches of all corners side by side on 8 cores.

### Threshold bench

The threshold bench finds the attack and release levels in the amplifier's own environment, with only the input stage stood in. M1 and M2 are each one lumped device of their full size in place of 120 fingers, and an ideal source drives M1's gate with a 1.575 GHz tone on a DC bias. The bias is set so that M1 carries the cascode's DC current of the whole amplifier's operating point at the same corner, which is the amplifier's supply current less that of the stand-in with M1 off. Everything else comes from the project's own files: the lna subcircuit of `ip/lna.spice` with its switch, driver, detectors and comparators wired as there, the core's bias, tank, divider and decoupling from their schematic files, the drawn Ld and Ls from the signed-off netlist, and the package with its bondwire and the 50 ohm load. The tone thus reaches the detectors through their taps and through the on-die VDD, as in the amplifier.

Before it measures, the bench compares the stand-in's VDD ripple per volt of tank swing with that of the whole extracted amplifier in each state, and it stops if they differ by more than 10%; at every run of the CI run below they agreed within 0.6%. It also holds the stand-in's supply current to the amplifier's within 1% of the cascode current in the high state, where the bias is found, and prints the low state's difference (Design failures, "Stand-in's supply in the low state under mismatch"). The stand-in leaves out the tone on M1's gate, which reaches IBIAS through Rbig. In the whole amplifier IBIAS carries 0.07% of the tank's swing, against 5.2% on VDD.

Each detector's static level comes from a staircase of 2 dB stairs of 150 ns with the clock held, the attack in the high state and the release in the low state. The comparators are left out of the staircase, because with the clock held they only load the detector outputs. The bench then ramps the tone at 1.6 dB/us across 1 dB either side of each static level with the comparators and the clock running, up in the high state until the first OVER and down in the low state until the first UNDER. It reads the tank's amplitude at those clock edges and refers it to the input with the whole amplifier's own AC transfer in each state. The comparators stand last in the copied subcircuit, so every other device draws the same mismatch in the staircase as in the ramp. The two states run side by side. The staircases and ramps run at trtol 50, which halves their time against the ringing tank and moves each crossing by at most one clock edge of the ramp (Design failures, "Threshold bench held to short steps by the tank").

The closed_loop bench runs the same command with `--closed-loop` at tt and ss_cold. It finds the attack level from the high state's staircase and ramp alone, and then runs the whole extracted amplifier, the package and the controller acting through d_cosim, with a tone 1 dB under that level from 500 ns, after the controller's first acting edge, for 440 ns, five times the detector's time to 63% of a step. The rows closed_loop_over and closed_loop_gain_low hold the OVER samples at the rising clock edges from the tone's start, and whether GAIN_LOW rose, at 0. It is a bench of its own so that the threshold bench's mismatch samples and the swapped-taps fault do not carry the whole amplifier's transient.

The figures below come from the clean-clone `.ci/run` of 2026-12-25 that is named under Results, on the extracted core with the drawn coils and the detectors on their local supply.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tank swing at the first OVER, high state | 211.3 mV | 244.0 mV | 158.3 mV | 198.2 mV |
| tank swing at the first UNDER, low state | 31.6 mV | 37.0 mV | 23.8 mV | 29.4 mV |
| attack level at the input | -28.57 dBm | -25.73 dBm | -31.14 dBm | -30.24 dBm |
| release level at the input | -33.29 dBm | -30.59 dBm | -35.52 dBm | -35.11 dBm |
| hysteresis | 4.72 dB | 4.86 dB | 4.39 dB | 4.87 dB |
| closed loop: tone, tank swing at its end, OVER samples, GAIN_LOW | -29.57 dBm, 183.2 mV, 0, 0 | | -32.14 dBm, 136.7 mV, 0, 0 | |
| threshold bench run time | 155 s | 206 s | 229 s | 216 s |
| closed_loop bench run time | 556 s | | 531 s | |

Over the 16 mismatch samples at tt the attack lies between -30.18 and -27.01 dBm and the hysteresis between 3.35 dB (sample 13) and 5.21 dB (sample 1). The samples took 173 to 684 s each beside the other benches. In the closed loop at tt the whole amplifier's tank swings 183.2 mV, 1.2 dB under the 211.3 mV at which the bench's first OVER came, and no OVER sample comes.

### Compression and device voltages

`make compression` drives one tone through 50 ohm and the board and reads the gain over the last 16 cycles of a 30 ns run at each level, on the extracted core with the drawn coils, in both states at tt and at ff_cold (1.32 V, -40 C). Beside it, compression_bare runs the high state's levels with the gain-step blocks left out. The runs below were made on 2026-12-25 with the 4.8 pF series MIM, before it was cut to 4.4 pF; the off switch's share in the high state does not depend on the MIM's size, and the low state's figures move with its step by about 0.4 dB.

| figure | tt | ff_cold |
|---|---|---|
| high state, small-signal gain | 19.16 dB | 19.81 dB |
| high state, input 1 dB compression | -14.44 dBm | -15.04 dBm |
| high state without the gain-step blocks, input 1 dB compression | -14.29 dBm | -14.47 dBm |
| low state, small-signal gain | 6.96 dB | 7.58 dB |
| low state, input 1 dB compression | -5.45 dBm | -3.01 dBm |
| high state, input rating (first pair at 1.6 V) | -22.63 dBm | -27.91 dBm |
| high state without the blocks, input rating | -22.76 dBm | -27.80 dBm |
| low state, input rating | -8.19 dBm | -13.55 dBm |
| switch's highest pair at -20, -16 and -14 dBm, high state | 1.138, 1.415, 1.584 V | 1.278, 1.587, 1.801 V |
| switch's peak current at -16 and -14 dBm, high state | 0.001, 0.052 mA | 0.001, 0.073 mA |

The kit gives every sg13_lv terminal pair a maximum of 1.6 V (VDS, VGS, VGD, VDB, VSB and VGB in `sg13g2_moslv_parm.lib`). The input rating is the level, interpolated between the bench's levels, at which the first pair reaches its limit, and in both states that pair is M2's drain to bulk, the tank's peak against ground. The switch's drain swings about its half-supply bias, so its pairs reach 1.6 V only near -14 dBm at tt and -16 dBm at ff_cold, 8 to 12 dB after M2's junction, and the switch needs no stack. In the high state the rating lies about 6 dB above the attack level at tt and 2.3 dB above it at ff_cold (Results), so for a tone that rises slowly the gain steps down before M2's junction reaches its rating. A tone that starts above the rating passes it until the gain steps, and MODE 01 holds the high state at any level.

At tt the high state compresses 0.15 dB earlier with the blocks than without them, and its rating is the same within 0.13 dB. At ff_cold it compresses 0.57 dB earlier, over the 0.3 dB aim. The gain sits 0.1 dB higher there with the blocks, which swings the tank harder for a given input, and the compression with the blocks pulls ahead from -18 dBm, where the switch carries no current yet (0.001 mA at -16 dBm). The rest was not separated here (Design failures, "High-state compression at ff_cold").

### Clock harmonic

With no tone, the clock's 96th harmonic (1571.33 MHz) reads 4.0 uV, -97.9 dBm, at RFOUT into 50 ohm at tt (`make clock-harmonic`, 2026-12-24, 149 s), over two clock periods from the fifth rising edge after EN. Referred to the input through the 19.2 dB of gain it is about -117 dBm, 4.1 MHz below L1's centre. There is no row for it.

## Behavioural model

`model/lna.va` is a Verilog-A model of the amplifier between RFIN and RFOUT, with Ls and Ld inside, for system simulation and for the records too long to run on transistors. OpenVAF compiles it (`make model` writes `build/model/lna.osdi`), and ngspice loads it with `pre_osdi`. It is an incremental model about the operating point: it holds no bias, so its supply pin carries no DC, and you should drive it with signals only. It models the high gain state only: it holds neither the gain-step blocks' load on the tank nor the low state.

Its elements follow the circuit:

| group | elements |
|---|---|
| input and gate loop | Cin from RFIN to the gate, the gate's shunt Cgx, the gate resistance rg in series to the inner gate, Cgs to the source, Cgt to the tank |
| bias feed | Rbig from the gate to the bias node, Cbias and Mref's conductance gref there |
| input device | i = gm v + g2 v^2 + g3 v^3 - gmb V(src), with v the inner gate to source voltage, from the cascode node to the source |
| cascode | a common-gate stage with M1's gm, and the cascode node's capacitance cn |
| source | Cs to ground, Cst to the tank, and Ls with its series loss, so the whole channel current returns through Ls, and Ls's own shunt C and G at the source |
| tank and divider | Ld with its series loss and its own shunt C and G at the tank and at VDD, the tank's loss gt and capacitance ct, C1, C2 and gout |
| supply | Cdec, and rdamp in series with cdamp |
| noise | thermal noise of every resistance and conductance, and channel noise 4 k T gamma gm |

The current returns through Ls because the source voltage that the channel current makes there feeds back on the gate drive. The second-order term mixes with the products at 10 MHz and 3.15 GHz on the source and adds to the third-order one, so g2 is fitted as well as g3.

### Fit

The model bench (`benches/model.py`) fits the model at each corner from the extracted core and the coils' netlists, so every fitted figure belongs to that corner:

1. It runs the amplifier's operating point and its S21 at 1.575 GHz on transistors.
2. It holds the core's seven ports (RFIN, the gate, SRC, TANK, RFOUT, IBIAS and VDD) at their operating voltages and sweeps the gate over 100 mV either side. A fifth-order polynomial over 40 mV either side gives gm, g2 and g3 as Taylor coefficients, and must fit within 1e-4 of the current's swing.
3. It drives each port in turn over 1.4 to 1.75 GHz and fits the linear elements to the 7 by 7 admittance matrix with scipy's least_squares. The fit must converge and land within 5% RMS.
4. It takes gamma from the drain noise with every port shorted, less the share of the fitted gate resistance.
5. It runs each coil's cell from the same netlist in an AC analysis at the corner's temperature, and reads a pi from the two-port's admittance at 1.575 GHz: L and R in series from -1/Y12, and C and G in parallel at each end from Y11 + Y12 and Y22 + Y12.
6. It runs the model on the same board as the transistors for S21 at 1.575 GHz, and the two-tone transient.

Ld's two-port runs from VDD to TANK with its VSS pin on ground. The VSS pin of Ls also returns its substrate branches, so its two-port runs from SRC to the far end of its winding inside the cell. That end reaches VSS only through its own shunt, mostly the VSS lead, so the shunt is added to the series branch, and the pi keeps the coil's admittance as seen from SRC.

The table comes from the model bench of the CI run named under Results, with the drawn coils. The coils' shunts differ between the corners because the substrate's resistance follows temperature.

| parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gm | 56.91 mS | 47.24 mS | 56.50 mS | 64.82 mS |
| Cgs | 373 fF | 351 fF | 387 fF | 397 fF |
| Cgx | 145 fF | 141 fF | 146 fF | 149 fF |
| rg | 6.10 ohm | 6.84 ohm | 6.36 ohm | 5.61 ohm |
| gmb | 10.09 mS | 9.43 mS | 9.56 mS | 10.51 mS |
| cn | 322 fF | 301 fF | 338 fF | 347 fF |
| Cst | 31 fF | 31 fF | 32 fF | 31 fF |
| gt | 1.181 mS | 1.129 mS | 1.045 mS | 1.246 mS |
| ct | 452 fF | 479 fF | 474 fF | 428 fF |
| C1 | 1546 fF | 1700 fF | 1699 fF | 1392 fF |
| C2 | 513 fF | 561 fF | 561 fF | 464 fF |
| gamma | 0.50 | 0.52 | 0.44 | 0.48 |
| admittance fit error (RMS) | 3.0% | 2.7% | 2.5% | 3.5% |
| Ld | 5.948 nH | 6.029 nH | 5.896 nH | 5.896 nH |
| Ld series loss (series Q) | 7.11 ohm (8.3) | 9.02 ohm (6.6) | 5.63 ohm (10.4) | 5.63 ohm (10.4) |
| Ld shunt at TANK and at VDD, each | 24.8 fF, 170 uS | 18.8 fF, 108 uS | 35.0 fF, 206 uS | 35.0 fF, 206 uS |
| Ls | 0.603 nH | 0.613 nH | 0.597 nH | 0.597 nH |
| Ls series loss (series Q) | 0.787 ohm (7.6) | 0.992 ohm (6.1) | 0.626 ohm (9.4) | 0.626 ohm (9.4) |
| Ls shunt at SRC | 23.2 fF, 149 uS | 17.7 fF, 97 uS | 32.3 fF, 174 uS | 32.3 fF, 174 uS |
| S21, model | 19.29 dB | 18.20 dB | 19.77 dB | 19.80 dB |
| S21, extracted transistors | 19.35 dB | 18.07 dB | 19.75 dB | 20.11 dB |
| S21 error | 0.065 dB | 0.128 dB | 0.017 dB | 0.309 dB |
| NF, model | 0.97 dB | 1.30 dB | 0.75 dB | 0.75 dB |
| IIP3, model | +1.70 dBm | +5.02 dBm | +3.09 dBm | +1.31 dBm |

The model is fitted on lna_core alone, so the gain-step blocks' load on the tank (the off switch's 175 fF and 15.5 kohm, the taps' 60 fF) is in the transistors' S21 but not in the model's; ct fell from 710 to 452 fF at tt with Cd's retune from 0.49 to 0.23 pF. Before the blocks the S21 error was at most 0.043 dB, and it is now at most 0.309 dB (ff_cold). The model holds the high gain state only.

The model's NF is printed for your information and holds no row. It lies within 0.08 dB of the rf bench's NF at every corner in the same run.

### Model against transistors in two tones

The two_tone bench runs the extracted core with the drawn coils and every gain-step block at tt, through the same board and source, with GAIN_LOW held low, at -45, -40 and -35 dBm a tone, one deck a level side by side. Its row, iip3_transistor_tt, holds the transistors' IIP3 at the specification's -12 dBm in CI. `make two-tone-reference` runs the same levels with the switch, driver, detectors and comparators left out (two_tone_bare). The levels were moved down from -40 to -30 dBm, where the amplifier without the blocks fitted a slope of 2.81 between its two upper levels, to the levels where it fits 2.99 (Design failures, "Two-tone slope of the core alone").

| level a tone | fundamental out, with the blocks | IM3, with the blocks | fundamental out, without | IM3, without |
|---|---|---|---|---|
| -45 dBm | -25.78 dBm | -115.10 dBm | -25.76 dBm | -114.87 dBm |
| -40 dBm | -20.78 dBm | -99.75 dBm | -20.76 dBm | -99.59 dBm |
| -35 dBm | -15.78 dBm | -84.82 dBm | -15.77 dBm | -84.93 dBm |

| source | IIP3 | fundamental slope | IM3 slope |
|---|---|---|---|
| model, fitted on the extracted core (model bench at tt, CI run named under Results) | +1.70 dBm | 1.003 | 2.988 |
| extracted transistors, every gain-step block present (two_tone, same CI run) | -0.45 dBm | 0.9995 | 3.028 |
| extracted transistors without the gain-step blocks (`make two-tone-reference`, 2026-12-25) | -0.48 dBm | 0.9995 | 2.993 |
| extracted transistors before the gain-step blocks, -40 to -30 dBm (`make two-tone`, 2026-12-24) | +0.07 dBm | 0.999 | 2.783 |

With every block present, the high state's larger product at -35 dBm a tone lies 0.12 dB above the amplifier's without the blocks, and its intercept 0.04 dB above. The first cut's blocks had put the products at -30 dBm a tone 12 dB over the amplifier's own (Design failures, "Gain-step blocks adding third-order products"). The model holds neither the blocks' load on the tank nor the low state, and reads 2.1 dB above the transistors at tt.

![The model's two-tone output beside the transistors' at tt, before the gain-step blocks](two_tone.png)

The plot is still the run of 2026-12-24, before the gain-step blocks, at -40 to -30 dBm a tone.

Before the gain-step blocks, the model's S21 at 1.575 GHz was 19.372 dB against the transistors' 19.366 dB, and its IIP3 read 1.8 dB higher. The model carries M1's transfer curve to third order, with g2 and the current through Ls, but its capacitances and its body effect are linear. On the transistors, Cgs and gmb also follow the signal. Fits of the admittance at Vgs 25 mV either side of the operating point gave Cgs a slope of 1.1 per volt of its value and gmb a slope of 7.4 per volt (with the lumped coils, before they were drawn). Each term alone moved the model's IIP3 by about 1 dB, +1.0 dB for Cgs and -0.9 dB for gmb, and the two together by +5.7 dB. These runs used a copy of the model outside the bench and are not part of the project. Their third-order products partly cancel, so neither term alone accounts for the difference, and the model keeps the transfer curve alone.

The model's least IIP3 over the sign-off corners is +1.31 dBm (ff_cold). The row is judged on the model, as the specification asks, and the transistors' intercept at tt is held by its own row.

## Coils

Ld and Ls are on the die, each drawn by the kit's inductor2 PCell as a leaf cell of its own (`ld_coil` from VDD to TANK, `ls_coil` from SRC to VSS) by `layout/coils.py`. The winding is an octagon on TopMetal2 (3 um, 11 mohm/sq). With two turns or more, the underpass and both leads run on TopMetal1. A keep-out 30 um wide around each coil carries the kit's inductor marker, the PWell block and no-fill on every metal. Each cell adds a lead of 10 um from each of the PCell's pins to a labelled pad and a substrate tie labelled VSS. The script refuses a diameter below the PCell's own minimum, because the PCell would raise it without a word and LVS would then compare the wrong value.

| coil | turns | w | s | d (inner) | outer | cell with keep-out | L at 1.575 GHz, tt | Q at 1.575 GHz |
|---|---|---|---|---|---|---|---|---|
| Ld | 4 | 10 um | 2.1 um | 188 um | 281 um | 119,810 um^2 | 6.02 nH | 6.3 to 9.0 |
| Ls | 1 | 28 um | 2.1 um | 280 um | 336 um | 162,190 um^2 | 0.604 nH | 6.1 to 9.3 |

L and Q are Im(Z) / (2 pi f) and Im(Z) / Re(Z) of each coil's extracted netlist, driven at TANK or SRC with its other end and the substrate on ground, from the coil bench of `signoff/ld_coil.toml` and `signoff/ls_coil.toml`. Q is lowest at ss_hot (125 C) and highest at -40 C. The model has no process corner, because the kit gives none for its top metals.

### Model

The kit has no model for inductor2, so `ip/inductor2.spice` gives one from the drawn w, s, d and turns n. It is the subcircuit `inductor2 LA LB SUB`, which LVS compares with three terminals.

The series inductance is the current-sheet expression for an octagon of Mohan, del Mar Hershenson, Boyd and Lee ("Simple accurate expressions for planar spiral inductances", IEEE Journal of Solid-State Circuits, 1999):

    L = l_em mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c4 rho^2),  c1 = 1.07, c2 = 2.29, c4 = 0.19

with d_avg the mean of the inner and outer diameters and rho = (d_out - d) / (d_out + d) the fill ratio. l_em is the coil's EM correction (below).

The series resistance sums the winding on TopMetal2, the crossings on TopMetal1, the lead stubs and the TopVia2 arrays, each from its drawn length and the kit's sheet resistance, with aluminium's temperature coefficient of 3.53e-3 per K. At 1.575 GHz the skin depth in TopMetal2 is 2.30 um against its 3 um, and each metal's resistance grows by t / (delta (1 - exp(-t / delta))), after Yue and Wong ("Physical modeling of spiral inductors on silicon", IEEE Transactions on Electron Devices, 2000). One RL rung in series carries that growth, so that it is exact at 1.575 GHz and follows the skin depth with frequency and temperature. The capacitance across the coil is the underpass's overlap with the turns above it, after Yue and Wong, and the side walls of neighbouring turns, weighted by the voltage between them.

| figure at tt | Ld | Ls |
|---|---|---|
| current-sheet L | 6.19 nH | 0.668 nH |
| EM correction l_em | 0.950 | 0.902 |
| series L | 5.88 nH | 0.603 nH |
| DC resistance | 4.11 ohm | 0.436 ohm |
| resistance at 1.575 GHz | 6.92 ohm | 0.780 ohm |
| capacitance across the coil | 19.2 fF | 3.1 fF |

The oxide and substrate branches are not in the subcircuit. `layout/coil_netlist.py` reads each coil's GDS back (the PCell's geometry label, the turn count and outer diameter of the drawn winding, each lead, and the metal areas) and writes the coil's extracted netlist with them, after Yue and Wong: at each end, half the metal's oxide capacitance to the silicon (from the kit's layer heights) in series with the substrate's spreading resistance and capacitance under a disc of the same area (50 ohm cm bulk under the PWell block, following the hole mobility with temperature). The rf_schematic bench adds the same branches from `build/coils/substrate.spice`, so the schematic and the extracted views carry them once each.

| branch at each end | Ld | Ls |
|---|---|---|
| oxide capacitance | 57.5 fF | 49.9 fF |
| substrate resistance at 27 C | 2,428 ohm | 2,523 ohm |
| substrate capacitance | 21.7 fF | 20.9 fF |

Magic can't extract an inductor2, so both coil cells name this netlist as their extracted view. It is written from the drawing and never from the schematic, so a slip in the drawing reaches every simulation, and LVS (the kit's KLayout deck, which compares w, s and d within 5% and the turn count) catches it too. The ld_turns fault draws Ld with three turns and must fail LVS.

### EM check

`make em` checks the model against Palace, a finite-element field solver, on each coil's drawn GDS, outside CI. Each coil is fed by a 50 ohm lumped port across the gap between its two pads, with the grounded pad tied to the silicon by an ideal post, so the far end and the substrate are one node, as in the coil benches. The stack follows the kit's typical layer heights (TopMetal1, TopVia2 and TopMetal2 from the GDS, 50 ohm cm silicon 200 um thick with no backside metal), and every run solves 0.5 to 5 GHz in 0.5 GHz steps and 1.575 GHz itself. L and Q are read from the one-port impedance at 1.575 GHz. A third run holds both coils as `layout/die.py` places them and gives their coupling factor k = Im(Z12) / sqrt(Im(Z11) Im(Z22)).

The runs below are from `benches/em.py ld`, `ls` and `pair`, the steps of `make em` run one by one on 2026-12-24 with `palace -np 3` (Palace 0.18.1, gds2palace 0.9.2), on the first geometry of both coils (Ld d 179 um, Ls d 256 um). The model's figures are the coil benches' at tt on that geometry, before the correction.

| run | mesh at conductor edges | elements | run time | peak memory | Palace L | Palace Q | model L | model Q | model L / Palace L |
|---|---|---|---|---|---|---|---|---|---|
| Ld | 2 um | 145,268 | 36 min | 13.0 GB | 5.692 nH | 10.93 | 5.994 nH | 7.77 | 1.053 |
| Ls | 2 um | 60,501 | 15 min | 5.2 GB | 0.545 nH | 11.33 | 0.602 nH | 8.07 | 1.104 |
| pair | 4 um | 90,498 | 48 min | 8.1 GB | 5.746 and 0.545 nH | 10.69 and 11.17 | | | |

The model read L 5.3% high on Ld and 10.4% high on Ls, past 5% on both. Each coil therefore carries the ratio as its named correction l_em in `ip/inductor2.spice` (0.950 for Ld and 0.902 for Ls, the latter from the 4 um run of Ls, 0.543 nH), and both coils were redrawn larger to keep 6.0 and 0.60 nH (Design failures, "Coil inductance against Palace"). The corrections are carried over from the first geometry at the same turns, width and spacing. One more run, `benches/em.py ls` on the redrawn Ls (d 280 um) at a 2 um mesh on 2026-12-24 (66,807 elements, 18 minutes, 5.8 GB), read 0.604 nH and Q 11.7 against the corrected model's 0.604 nH and 7.52, a ratio of 0.999. Palace has not been run on the redrawn Ld. The 4 um mesh read Ld's L 1% higher than the 2 um mesh.

Palace models the metals by their surface impedance, and gds2palace's own notes give the peak Q of thick top-metal coils as 18 to 30% high with that model. Taken off, Ld's Q is about 8.4 to 9.3 and Ls's about 8.7 to 9.6, still above the model's 7.8 and 8.1, so the model's Q, which every row uses, is the lower and more cautious of the two.

The coils couple with k = 0.0044 at 1.575 GHz as placed, without the core's metal between them. That is below 0.005, so the amplifier benches carry no coupling element, and the design review's case of k = 0.005 moved S12 by 0.4 dB.

### Area

The coil cells with their keep-outs cover 119,810 um^2 (Ld) and 162,190 um^2 (Ls), and the core 84,960 um^2. `layout/die.py` places Ld above the core, where VDD leaves it, and Ls below, turned so that its leads face the core, each cell 2 um clear of the core, and `make picture` draws the result (Drawn core, below). Core and coils together take 396 x 1048 um, 0.415 mm^2, of which the coils' keep-outs are two thirds. The placement draws no wiring from the coils' pads to the core's pins, which lie inside the core.

## Drawn core

![The drawn core with Ld above and Ls below](layout.png)

The picture shows the core as `layout/die.py` places it with the coils (`make picture`). Ld stands above the core, where VDD leaves it, and Ls below, turned so that its leads face the core. Together they cover 396 x 1048 um (0.415 mm^2) with the coils' keep-outs.

`layout/lna_core.py` draws the core with klayout.db. It places the kit's PCells for the resistors, the capacitors, the enable inverter and Moff, and draws the 120 stacked M1/M2 pairs and Mref from layers. The pairs stand in four rows of 30, with shared source and drain contacts and an uncontacted cascode node for each pair. Mref's two fingers sit above and below the rows on the centre line, so their centroid is M1's, with a dummy on each side. The core covers 84,960 um^2. The area is reported and holds no row. The core is clean in DRC and matches its schematic in LVS (`signoff run signoff/lna_core.toml`).

| measure | figure | limit |
|---|---|---|
| largest source strap resistance | 0.157 ohm | at most 0.2 ohm |
| spread of source strap resistance over the fingers | 0.039 ohm | at most 0.1 ohm |
| spread of gate strap resistance over the fingers | 0.48 ohm | at most 1 ohm |
| farthest N+ area from a substrate tie (LU.b) | 13.4 um | at most 20 um |
| spaces below the wide-line rule, Metal1 to Metal5 and TopMetal2 | 0 | 0 |

The strap figures come from `layout/straps.py`, which solves the drawn metal as a resistor network with the kit's sheet and via resistance. The rule measures come from `layout/rule_measures.py`, which measures two of the kit's rules on the drawn geometry.

## Touchstone files

`make s2p` writes `build/s2p/lna_CORNER.s2p` for each sign-off corner from the rf bench on the extracted core with the drawn coils, from 0.1 to 10 GHz at 50 ohm. Port 1 is the board input ahead of Lg, and port 2 is RFOUT. Use them to place the amplifier in a system simulation. The target reads each file back and fails if its S21 at 1.575 GHz differs from the bench's by more than 0.01 dB.
