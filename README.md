# kabel GPS L1 LNA

kabel is a low-noise amplifier for the GPS L1 band (1.575 GHz) of an automotive navigation receiver, designed at transistor level in IHP SG13G2. It is an inductively degenerated cascode. The input device M1 is split into 120 narrow fingers to hold gate resistance down, and each finger shares an uncontacted drain diffusion with one finger of the equal-size cascode M2. An off-chip Lg and an on-chip cap_cmim couple the input, and the source coil Ls sets the input's real part. A tank of Ld, Cd and Rtank with a capacitive divider drives the 50 ohm output, and a 1:60 current mirror biases M1 from the bench's 100 uA through a 10 kohm rppd resistor. EN gates the bias. Ld and Ls are spirals drawn with the kit's inductor2 PCell, each a cell of its own beside the core. For strong signals a gain-step mode steps the gain down by about 12 dB: a shunt on the tank, two detectors on capacitive taps of the tank with a replica for the reference, two clocked comparators, and a synchronous controller (`rtl/gain_control.sv`) that decides the state with hysteresis in level and time. The gain-step blocks are transistor subcircuits on the schematic beside the drawn core; they are not drawn yet.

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

 gain-step blocks (schematic, beside the core)
 TANK --+-- gain_switch: 4.4 pF MIM -- 16.7 ohm rppd -- DRAIN (VDD/2 through 30 kohm) -- NMOS 176 um -- VSS
        |                                                           gate <-- driver (2 inverters) <-- GAIN_LOW
        +-- attack tap (0.13) --- detector --> ATTACK --> comparator --> OVER  --+
        +-- release tap (0.83) -- detector --> RELEASE -> comparator --> UNDER --+--> gain_control --> GAIN_LOW
                                  replica ---> REF (both comparators)            CLK, EN, MODE[1:0], DWELL[1:0]
```

Datasheet of the kabel GPS L1 low-noise amplifier tells you how to use the amplifier and its behavioural model, and gives the design equations, the sizes and the plots.

## Results

The table holds the worst figure over the four corners (tt, ss_hot, ss_cold, ff_cold) and, where the row asks for it, 16 fixed-seed mismatch samples at tt. Every row but the two schematic stability rows is simulated on the netlists extracted from the drawn core (capacitance only) and from the drawn coils, with the off-chip Lg of 16.5 nH; the gain-step blocks (switch, driver, detectors and comparators) are schematic devices beside them. The lumped column is the rf_lumped bench, the same extracted core with the specification's lumped Q 5 Ls (0.6 nH) and Ld (6 nH) in place of the drawn coils. The run that made them is `.ci/run` in a fresh clone with an empty HOME on 2026-12-25, with the gain-step blocks as they stand here, before the commits that changed only the documents. It exited 0 in 35.8 minutes (2147 s) on 8 cores, over the 30 minutes aimed at, with a `make` run beside it for its first 7 minutes. `signoff run` ended in SIGNOFF PASS for `signoff/lna_core.toml`, `signoff/ld_coil.toml` and `signoff/ls_coil.toml`, and in SIGNOFF OPEN for `signoff/lna.toml`: every row that it measures was met, three of its four planted faults were caught, and what stays open is the swapped-divider fault and the five rows of the controller's OpenROAD flow, which is not built, all listed in `signoff/pending` (Sign-off, below). The clean-clone run before it gave the same figures, except that its threshold bench stopped on mismatch sample 15 at a check of its own stand-in, which was then corrected (Design failures, "Stand-in's supply in the low state under mismatch").

| row | limit | drawn coils, worst | at | lumped coils, worst | at |
|---|---|---|---|---|---|
| NF at 1.575 GHz (.noise) | at most 3.5 dB | 1.23 dB | ss_hot | 1.25 dB | ss_hot |
| S21 at 1.575 GHz | at least 13 dB | 18.12 dB | ss_hot | 17.45 dB | ss_hot |
| S11, 1.565 to 1.585 GHz | at most -8 dB | -10.46 dB | ss_hot | -9.94 dB | ss_hot |
| S12 at 1.575 GHz | at most -30 dB | -32.72 dB | ss_hot | -33.02 dB | ss_hot |
| K, 0.1 to 10 GHz | above 1 | 2.40 | tt | 2.58 | ss_hot |
| abs(delta), 0.1 to 10 GHz | below 1 | 0.987 | ss_hot | 0.987 | ss_cold |
| K, 0.1 to 10 GHz, schematic with wire loads | above 1 | 3.53 | tt | | |
| abs(delta), 0.1 to 10 GHz, schematic with wire loads | below 1 | 0.986 | ss_hot | | |
| power at tt, bias included | at most 13 mW | 7.02 mW | tt | | |
| gain of a -40 dBm tone after enable, tt | at least 13 dB | 19.06 dB | tt | | |
| gain of a -40 dBm tone after enable | at least 13 dB | 17.86 dB | ss_hot | | |
| supply current with EN low | at most 0.2 mA | 0.112 mA | ff_cold | | |
| NF over 16 mismatch samples | at most 3.5 dB | 0.93 dB | tt | | |
| S21 over 16 mismatch samples | at least 13 dB | 19.11 dB | tt | | |
| IIP3, tones at 1.575 and 1.585 GHz (model) | at least -12 dBm | +1.31 dBm | ff_cold | | |
| model S21 against transistors | within 1 dB | 0.137 dB | ff_cold | | |
| NF, stretch | at most 2.5 dB | 0.91 dB | tt | | |
| S21, stretch | at least 18 dB | 19.31 dB | tt | | |
| coil Q at 1.575 GHz, Ld | at least 5 | 6.27 | ss_hot | | |
| coil Q at 1.575 GHz, Ls | at least 5 | 6.08 | ss_hot | | |

The rows of the project's own for the gain-step mode, from the same run:

| row | limit | worst | at | tt |
|---|---|---|---|---|
| gain step, S21 high less S21 low at 1.575 GHz (rf_low) | 11 to 13 dB | 11.52 and 12.06 dB | ss_hot, ss_cold | 11.80 dB |
| tank step less RFOUT step (rf_low) | within 1 dB | 0.000 dB | all | 0.000 dB |
| S11 low gain, 1.565 to 1.585 GHz (rf_low) | at most -8 dB | -9.59 dB | ss_hot | -11.12 dB |
| S12 low gain (rf_low) | at most -30 dB | -44.2 dB | ss_hot | -45.1 dB |
| K low gain, 0.1 to 10 GHz (rf_low) | above 1 | 3.40 | ff_cold | 3.70 |
| abs(delta) low gain, 0.1 to 10 GHz (rf_low) | below 1 | 0.984 | ss_hot | 0.983 |
| NF low gain (rf_low) | at most 3.5 dB | 1.55 dB | ss_hot | 1.11 dB |
| GAIN_LOW with a -40 dBm tone, controller acting (function) | 0 | 0 | all | 0 |
| OVER samples with a -40 dBm tone from the controller's first acting edge (function) | 0 | 0 | all | 0 |
| step time, -20 dBm tone to the switch gate at half supply (gain_step; see the note under this table) | at most 500 ns | 156.0 ns | ss_hot | 155.9 ns |
| gain after the step less the low state's S21 (gain_step) | within 1 dB | -0.23 dB | ss_cold | -0.15 dB |
| recovery after MODE 10 to 01, within 0.5 dB of the high state's S21 (recovery, tt, ss_cold, ff_cold) | at most 1000 ns | 5.7 ns | all three | 5.7 ns |
| attack level at the input (threshold) | -34 to -24 dBm | -25.73 dBm | ss_hot | -28.57 dBm |
| hysteresis (threshold) | 3 to 6 dB | 4.39 and 4.87 dB | ss_cold, ff_cold | 4.72 dB |
| hysteresis at tt, the swapped-taps fault's row (threshold) | 3 to 6 dB | | | 4.72 dB |
| attack level over 16 mismatch samples | -34 to -24 dBm | -27.01 dBm (from -30.18) | tt sample 9 | |
| hysteresis over 16 mismatch samples | 3 to 6 dB | 3.35 dB (to 5.21) | tt sample 13 | |
| OVER samples and GAIN_LOW, a tone 1 dB under the attack, whole amplifier (closed_loop, tt and ss_cold) | 0 | 0 | both | 0 |
| transistor IIP3 with every gain-step block, high state (two_tone, tt) | at least -12 dBm | -0.45 dBm | tt | -0.45 dBm |
| controller testbench failures (Icarus, RTL) | 0 | 0 | | |
| unknown GAIN_LOW after EN low and high (Icarus, RTL) | 0 | 0 | | |

The gain_step bench applies the tone before the controller's first acting edge, so its figure is the time to the second acting edge. A tone that arrives while the controller acts is stepped at the second rising edge at which OVER is read, so its step time depends on its phase against CLK and on the corner, and can be longer.

`make logic-netlist` ran both logic benches on the synthesised netlist in the same run with no failure and no unknown output. The transient gain readings (function, gain_step, recovery) sit 0.2 to 0.3 dB under the AC figures at ngspice's default time-step control (Design failures, "Transient benches slowed by the controller"). The transistor two-tone with every block present reads its larger product at -35 dBm a tone 0.12 dB above the amplifier's without the blocks, and the high state's input 1 dB compression point lies 0.15 dB under the same copy's at tt and 0.57 dB under it at ff_cold (datasheet, Compression and device voltages).

The coil rows come from the coil bench of each coil's configuration, on its extracted netlist. The IIP3 row is judged on the behavioural model, fitted at each corner on the extracted core and coils; the model holds neither the gain-step blocks' load on the tank nor the low state. The least K from 0.1 to 10 GHz falls near 1.8 GHz and the greatest |delta| near 10 GHz. From 10 to 20 GHz the least K with the drawn coils is 2.97 (tt, 11.4 GHz), a reported figure with no row. The extracted gate node is smaller than the schematic's, because the extracted devices carry pre_layout=0, so part of the gain comes from the extraction. The rf_schematic bench gives the schematic core with the same coils for comparison, and the gate bench (`signoff sim signoff/lna.toml gate --corner tt`, with `--schematic` for the schematic) gives the gate node's capacitance.

| corner | S21 extracted | S21 schematic | S11 extracted | S11 schematic | S22 extracted |
|---|---|---|---|---|---|
| tt | 19.31 dB | 17.85 dB | -11.39 dB | -9.01 dB | -25.3 dB |
| ss_hot | 18.12 dB | 16.66 dB | -10.46 dB | -8.82 dB | -18.8 dB |
| ss_cold | 19.76 dB | 18.21 dB | -12.17 dB | -8.31 dB | -15.9 dB |
| ff_cold | 19.94 dB | 18.48 dB | -11.72 dB | -9.14 dB | -17.8 dB |

The same CI run gives these operating figures. The enable time is from EN at half supply until the supply current, averaged over one clock period, stays within 1% of its final value. Each bench's run time is read from its run folder, from the first file written to the last, with the benches of all corners run side by side on 8 cores.

| corner | M1 current | M1 Vds | enable time | function | gain_step | threshold | rf_low | recovery | closed_loop |
|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 5.70 mA | 0.55 V | 186 ns | 422 s | 504 s | 155 s | 33 s | 237 s | 556 s |
| ss_hot (1.08 V, 125 C) | 5.25 mA | 0.44 V | 215 ns | 442 s | 469 s | 206 s | 39 s | | |
| ss_cold (1.08 V, -40 C) | 4.98 mA | 0.38 V | 225 ns | 488 s | 512 s | 229 s | 76 s | 242 s | 531 s |
| ff_cold (1.32 V, -40 C) | 6.19 mA | 0.68 V | 158 ns | 509 s | 510 s | 216 s | 45 s | 232 s | |

The two_tone bench took 351 s at tt with its three decks side by side, and the threshold bench's mismatch samples 173 to 684 s each. The function and gain_step benches ran about half as long again as in the run before the changes here, which had fewer benches beside them; their step before the tone is now limited to 250 ps. The crossings of the supply and temperature ranges, run outside CI, are recorded in Crossings of the supply and temperature ranges; that record was made before the gain-step blocks were added and has not been run again.

## Ports

| port | direction | description |
|---|---|---|
| RFIN | in | gate side of Cin, fed from Lg |
| RFOUT | out | divider tap, 50 ohm, DC to VSS through Rbleed |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground. Every row is held with VSS tied to the board's ground with no inductance. With common inductance between VSS and that ground, K falls below 1 under 10 GHz, so you must simulate the amplifier with your package's ground. |
| IBIAS | in | 100 uA sourced from VDD into Mref |
| EN | in | CMOS level, high enables, low shunts Mref's gate to VSS, powers the detectors and comparators down and resets the controller to high gain |
| CLK | in | 16.368 MHz reference, CMOS level; the comparators decide on its falling edge and the controller acts on its rising edge |
| MODE[1:0] | in | 00 and 11 automatic, 01 high gain held, 10 low gain held |
| DWELL[1:0] | in | release dwell of 2^(10 + 2 DWELL) clock periods, 62.6 us to 4 ms |
| GAIN_LOW | out | high while the gain is stepped down; it drives the switch through the driver |

OVER and UNDER run from the comparators in `ip/lna.spice` to the controller. The controller synchronises EN's release, MODE and DWELL to CLK in two stages, holds its state for five edges after the reset lifts while the detectors' bias settles, and so first acts at the eighth rising edge after EN. In automatic mode two consecutive OVER samples step the gain down, and UNDER held for the whole dwell steps it back up; any clock without UNDER restarts the dwell.

## Using the project

You need ngspice 45, OpenVAF, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`. Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the Python environment, draws the core and coils, compiles the controller, runs the rf, rf_schematic and function benches at tt and prints the table (411 s in a fresh clone with an empty HOME on 2026-12-25, with a CI run beside it on the machine) |
| `make test` | runs the measurement tests on real ngspice decks |
| `make signoff` | runs `signoff run signoff/lna.toml`, every bench at every corner |
| `make layout` | draws the core and both coils into `build/gds/` with `$PYTHON_EXE` (KLayout's Python, which loads the kit's PCells), and writes the coils' netlists from their GDS into `build/coils/` |
| `make picture` | places the core and both coils with `layout/die.py` into `build/gds/lna_die.gds`, prints the area and redraws `doc/layout.png` |
| `make em` | runs Palace on each coil and on the placed pair, outside CI, and prints L, Q and k beside the model's figures (about 1 hour 45 minutes with `palace -np 3`; the datasheet's Coils section gives the runs) |
| `make model` | compiles `model/lna.va` with OpenVAF into `build/model/lna.osdi` |
| `make crossings` | runs the rf, function and model benches at the crossings of the supply and temperature ranges that CI does not run (about 9 minutes with `-j2`) |
| `make s2p` | runs the rf bench at the four corners into `build/rf/` and writes `build/s2p/lna_CORNER.s2p` from each (about 1 minute with `-j2`) |
| `make noise-table` | prints each device group's share of the output noise at tt from the rf run, with `doc/noise_table.py` |
| `make plots` | draws the rf plots `doc/rf_*.png` from the same runs with `doc/plots.py` |
| `make two-tone` | draws the core and runs the two_tone bench at tt, the three levels side by side, as CI does |
| `make two-tone-reference` | runs the same levels with the gain-step blocks left out (two_tone_bare), outside CI |
| `make rtl` | compiles `rtl/gain_control.sv` with Icarus into `build/rtl/gain_control.vvp`, which the transistor benches load through d_cosim |
| `make synth` | synthesises the controller with Yosys (`read_slang`) to the kit's standard cells (`rtl/synth.tcl`) and fails on a latch, an unmapped cell or an x or z constant in the netlist |
| `make logic-netlist` | runs the controller's testbench and reset test on the synthesised netlist with the kit's cell models |
| `make compression` | input 1 dB compression point in both gain states, the peak device voltages against the kit's ratings and each state's input rating at tt and ff_cold, beside the high state without the gain-step blocks (compression_bare), outside CI |
| `make clock-harmonic` | the clock's harmonic at 1571.33 MHz at RFOUT from a transient with no tone at tt, outside CI |

`.ci/run` installs the Python environment into the clone (`requirements.txt` pins numpy, scipy, scikit-rf, pandas, matplotlib, pytest and the klayout package that the strap script reads the GDS with), calls `make test` and `make layout`, builds and synthesises the controller (`make rtl`, `make synth`, `make logic-netlist`), then runs `signoff run` on each configuration in `signoff/` and prints the open items.

`make s2p` keeps each corner's rf run in `build/rf/CORNER/` with its log beside it, and runs a corner again only when the deck, the post script, the netlists, the configuration or the GDS change, or when its last run exited non-zero. Each Touchstone file holds the 0.1 to 10 GHz sweep, with the band sweep in place of the wide points inside 1.565 to 1.585 GHz, as real and imaginary parts at 50 ohm. Port 1 is the board input ahead of Lg and port 2 is RFOUT. The target reads every file back and fails if its S21 at 1.575 GHz differs from the bench's `s21_db` by more than 0.01 dB, or if a run exited non-zero.

The rf deck ends with two sweeps that only the plots read: S-parameters from 1.0 to 2.2 GHz in 5 MHz steps (`sp_plot.txt`) and noise from 1.2 to 2.0 GHz in 25 MHz steps (`noise_wide.txt`). They run after the figures' own analyses and leave those figures unchanged. `make plots` draws S21, S11 and S22, NF, K and |delta| at the four corners, one PNG each, and fails if the S21 or NF curve misses its row figure in the run's `values.csv` at 1.575 GHz by more than 0.01 dB.

## Sign-off

The project needs `signoff`, the sign-off tool of this design environment, and judges nothing itself that it checks. Only its last line SIGNOFF PASS is signed off. The rows and corners of the specification are in `signoff/lna.limits.toml`, a copy of the locked file, which `signoff/lna.toml` includes with the benches, the rows of the project's own for the gain-step mode, three circuit faults and one logic fault. That configuration lists the leaf cells lna_core, ld_coil and ls_coil with their layouts, so every row is judged with the core and both coils drawn and extracted. The swapped-divider fault must fail the s21 row; since Cd was retuned for the gain-step blocks it no longer does, and it stands in `signoff/pending` as a listed miss. The swapped-taps fault exchanges the two detector taps and must fail the hysteresis_tt row, the hysteresis row at tt alone, which it turns negative (-27.59 dB in the CI run named under Results); that row lets the fault run one threshold bench rather than one a corner. The dwell fault (`tests/faults/dwell_not_restarted.patch`) keeps the release dwell's count across a clock without UNDER and must fail the controller_failures row. The lumped-Ld fault puts the lumped Q 5 Ld back into the amplifier in place of the drawn ld_coil and must fail the model_s21 row, because the model takes Ld from the drawn coil's netlist. `signoff/lna_core.toml` checks the drawn core and carries the gate-head layout fault. `signoff/ld_coil.toml` and `signoff/ls_coil.toml` check each coil cell (DRC, LVS, its extracted netlist, and its Q and inductance at 1.575 GHz from the coil bench at four corners), and the first carries the ld_turns fault, which draws Ld with three turns and must fail LVS. The faults that touch a drawing patch its layout script and rebuild the GDS, because every row simulates the extracted netlists.

A row that is not met or not built, or a fault that is not caught, stands in `signoff/pending` with its reason, and the run ends in SIGNOFF OPEN while any such item fails. The locked Q row of ls_coil carries the reason that signoff asks of a bench without a supply (Ls runs from M1's source to VSS), so the coil bench judges it directly.

| bench | kind | figures |
|---|---|---|
| rf | deck `benches/rf.sp`, post `benches/rf_post.py` | S-parameters from `.sp` with port sources, K and delta over 0.1 to 10 GHz, the least K from 10 to 20 GHz (no row), NF from `.noise` with each device's share, M1's current and Vds |
| rf_schematic | command `benches/rf_schematic.py` | K, delta, S21 and S11 of the schematic core with its estimated wire loads and the coils' oxide and substrate branches |
| rf_lumped | command `benches/rf_lumped.py` | the rf bench's figures on the extracted core with the lumped Q 5 Ls and Ld of the specification in place of the drawn coils, held by rows of the project's own at the specification's limits |
| coil | deck `benches/ld_coil.sp` or `benches/ls_coil.sp` | a coil's Q (`q`) and inductance (`l_nh`) at 1.575 GHz from its extracted netlist |
| gate | deck `benches/gate.sp` | capacitance of M1's gate node at 1.575 GHz, printed by `signoff sim` (no row) |
| rules | command `layout/rule_measures.py` | LU.b distance and wide-line spaces on the GDS |
| function | deck `benches/function.sp`, post `benches/function_post.py` | idle current with EN low, enable time, gain of a -40 dBm tone over two 63-cycle windows, power |
| model | command `benches/model.py`, cells lna_core, ld_coil and ls_coil | the model's fitted parameters with each coil's pi, its S21 against the extracted transistors' (`s21_error_db`) and its IIP3 from a two-tone transient (`iip3_dbm`) |
| two_tone | command `benches/two_tone.py`, cells lna_core, ld_coil and ls_coil | IIP3 and the fitted slopes from tones at 1.575 and 1.585 GHz in the high state, one deck a level from `benches/two_tone/level.sp`, measured by `benches/two_tone_post.py`; `two_tone_bare` runs the same without the gain-step blocks |
| rf_low | deck `benches/rf_low.sp`, post `benches/rf_low_post.py` | both gain states with the switch gate set from a DC source through the driver: the step, the tank's step less the RFOUT step, and the low state's S11, S12, K, abs(delta) and NF |
| function (gain-step part) | the same deck | the controller acting through d_cosim, CLK at 16.368 MHz through 50 ohm; GAIN_LOW and the OVER samples from the controller's first acting edge with the -40 dBm tone |
| gain_step | command `benches/gain_step.py`, cells lna_core, ld_coil and ls_coil | a -20 dBm tone with the controller acting: the time from the tone's start to the switch gate's rise, and the gain after the step less the low state's S21 from an AC run in the same bench |
| recovery | command `benches/recovery.py`, cells lna_core, ld_coil and ls_coil | a -40 dBm tone with the controller acting, MODE 10 until the low state is held and 01 after: the time from the switch gate's fall to the gain's return within 0.5 dB of the high state's S21 from an AC run in the same bench |
| threshold | command `benches/threshold.py`, cells lna_core, ld_coil and ls_coil | the amplifier with its input stage stood in (lumped M1 and M2, M1's gate driven), on the package and the drawn coils: a staircase and a ramp in each state, attack and release levels at the tank, referred to the input with the whole amplifier's AC transfer in each state, and the hysteresis; at tt and ss_cold, nominal only, a tone 1 dB under the attack on the whole amplifier with the controller acting, and its OVER samples and GAIN_LOW |
| closed_loop | command `benches/threshold.py --closed-loop`, cells lna_core, ld_coil and ls_coil | the attack found as the threshold bench finds it, then the whole amplifier with the controller acting and a tone 1 dB under it from 500 ns: the OVER samples and whether GAIN_LOW rose, at tt and ss_cold |
| controller, reset | command `benches/logic.py controller` or `reset`, no corners | the controller's self-checking testbench around a behavioural tank, detectors and comparators, and the reset test (no unknown output after EN low and high), in Icarus |
| compression | command `benches/compression.py`, outside CI (no row); `compression_bare` adds `--without-blocks` | input 1 dB compression point in both states, the peak device voltages of M1, M2 and the switch against the kit's ratings, and at each level the switch's highest pair beside M2's drain-bulk |
| clock_harmonic | deck `benches/clock_harmonic.sp`, post `benches/clock_harmonic_post.py`, outside CI (no row) | the clock's harmonic at 96 x 16.368 MHz at RFOUT with no tone |

NF is computed as F = 1 + v_n,in^2 / (4 k T0 Rs) at T0 = 290 K from the input-referred noise of `.noise`, with a noiseless source and load, so it follows its definition at every corner.

The two_tone bench drives two equal tones at 1.575 and 1.585 GHz through 50 ohm and the board, at -45, -40 and -35 dBm available power per tone, one transient per level, with the three levels side by side. Each level is measured from 100 to 300 ns, which holds whole cycles of both tones and of both third-order products (1.565 and 1.595 GHz). The output level of a level is the mean in dB of the two tones, and its IM3 level is the larger of the two products. IIP3 is the mean over the levels of P_in + (P_out - P_IM3) / 2. The post script refuses the sweep unless the fitted slopes lie within 0.15 of 1 and 0.3 of 3, and refuses a level unless 80% of its time steps in the window sit at the deck's largest step, because a step that follows the two tones' beat puts spurs on the product frequencies (Design failures, "Two-tone slope of the core alone").

## Drawn core

![The drawn core with Ld above and Ls below](doc/layout.png)

The picture shows the core with Ld above it, where VDD leaves the core, and Ls below it, turned so that its leads face the core. Each coil's cell stands 2 um clear of the core, and the whole covers 396 x 1048 um (0.415 mm^2) with the coils' keep-outs. `layout/lna_core.py` draws the core: a klayout.db script that places the kit's PCells (rppd, cmim, the enable inverter and Moff) and draws the input pairs and Mref from layers, since the nmos PCell has no uncontacted diffusion. `signoff/lna_core.toml` includes the locked `signoff/lna_core.limits.toml` and checks the drawing: DRC, LVS against `ip/lna_core.spice`, capacitance-only extraction, NF on the extracted core with the lumped coils at every corner, and three strap rows of its own.

### Floorplan

The 120 M1/M2 pairs stand in four rows of 30 in the middle of the core. Each row is one diffusion strip in the order S, G1, n, G2, D, G2, n, G1, S, so neighbouring pairs share their 0.38 um source and drain contacts and each pair has its own 0.18 um cascode node, as the junction areas in `ip/input_stage.spice` assume (Magic extracts the same areas). M1's gate heads leave below the strip and M2's above it. Each row ends in a dummy finger on its last source diffusion, with its gate and far side tied to SRC too. signoff's LVS drops a device whose drain, gate and source are one net, so the schematic has no dummies. The rows are mirrored in pairs: two rows share one gate zone, and the two rows beside the core's centre line share a cascode zone.

Mref's two fingers have M1's geometry and sit above and below the rows on the vertical centre line, so their centroid is M1's. Each stands between a dummy tied to VSS and a dummy tied to IBIAS. A substrate tie ring surrounds the rows and Mref, and the enable inverter and Moff have a tie of their own. One cascode diffusion carries the label `xstage/xu1/n1`, so the extracted netlist names that node as the schematic does and the rf bench can read M1's Vds there.

The passives lie around the rows and never over a transistor. The eight 70 um capacitors stand above on one Metal5 sheet (VSS), with Rcg and the damping resistors below them. Cd, C1, C2 and Rbleed are on the right, and Cin, Cbias and Rbig below. Every cap_cmim has its top plate (TopMetal1) on its first schematic terminal.

### Straps

The source of each pair of rows is one Metal2 sheet across both rows and their gate zone, with Metal3 and Metal4 over it. Metal5 and TopMetal1 plates cover the whole array and carry the source to the SRC pin at the centre of the TopMetal1 plate. The gate runs along each gate zone on Metal1 and rises at a pad under a Metal3 and Metal4 spine on the vertical centre line. A Metal4 line feeds the spine at the core's centre and leaves along the central cascode zone, so neither feed cuts the source plates. The drain straps run on Metal2 high on the strip to a collector on the right, with no source plate above them, and the cascode gates run to a collector on the left.

Capacitance-only extraction does not see strap resistance, so `layout/straps.py` computes it from the GDS. It traces the SRC and gate nets from Metal1 to TopMetal2, rasters each metal into 0.41 um cells with the kit's typical sheet resistance, counts the cuts in each cell, and solves the network for the resistance from each finger to its feed with every other finger open. The source figure starts on Metal2 above the finger's contact column and ends at the SRC pin. The gate figure starts at the finger's poly contact on Metal1 and ends where the feed line leaves the spine. A finger's own contact column (7 contacts and 3 Via1) and its gate contact are printed apart, and two fingers share each. The `straps` bench runs the script after checking that the extracted netlist holds the same 120 input fingers, and `tests/test_straps.py` holds the network to hand-computed bars and via arrays.

| figure | value | meaning |
|---|---|---|
| `src_max_ohm` | 0.157 ohm | largest source strap resistance (row: at most 0.2 ohm) |
| `src_spread_ohm` | 0.039 ohm | largest less smallest over the 120 fingers (row: at most 0.1 ohm) |
| `src_column_ohm` | 5.43 ohm | one source contact column with its Via1 |
| `gate_max_ohm` | 1.12 ohm | largest gate strap resistance |
| `gate_spread_ohm` | 0.48 ohm | largest less smallest (row: at most 1 ohm, about 1% of a finger's own 86 ohm) |
| `gate_contact_ohm` | 17 ohm | one poly contact |

The sheet and cut resistances are the kit's typical figures from its Magic extraction rules: Metal1 110 mohm/sq, Metal2 to Metal5 88, TopMetal1 18 and TopMetal2 11; a contact 17 ohm, Via1 to Via4 9 ohm, TopVia1 2.2 ohm and TopVia2 1.1 ohm.

### Layout figures

The core covers 84,960 um^2 (`lna_core.area_um2`, reported only). Its extracted wiring holds about 35 fF between SRC and TANK, from the source and drain contact columns side by side, and about 6 fF between the gate and TANK. The first limits K near 10 GHz and the second sets S12, so Ls was kept small (Design failures, "Match and stability on the extracted core with the schematic's coils"). `layout/rule_measures.py` measures two of the kit's rules on the GDS, and the rules bench of `signoff/lna.toml` holds them: the farthest N+ area outside a well lies 13.4 um from a contacted substrate tie (LU.b, at most 20 um), and no space beside a wide line on Metal1 to Metal5 or TopMetal2 is below its rule. Its check is not shielded, so it also sees two wide lines facing each other, which the kit's own deck did not flag on small test cases.

## Drawn coils

`layout/coils.py` draws Ld and Ls, each as one inductor2 PCell with a short lead from each pin to a labelled pad and a substrate tie labelled VSS, into `build/gds/ld_coil.gds` and `build/gds/ls_coil.gds`. Ld has 4 turns of 10 um at 2.1 um spacing with an inner diameter of 188 um, and Ls one turn of 28 um with an inner diameter of 280 um. The script refuses a diameter below the PCell's own minimum. `layout/coil_netlist.py` then reads each GDS back and writes the coil's netlist into `build/coils/`: an instance of the model in `ip/inductor2.spice` with the geometry read from the drawing, the leads' resistance, and the oxide and substrate branches at each end from the drawn metal areas. signoff simulates that netlist wherever a coil cell is used, because Magic can't extract an inductor2. The datasheet's Coils section gives the model's equations, the EM check with Palace and the area.

## Files

| path | contents |
|---|---|
| `ip/` | one SPICE subcircuit per block: input stage, bias, output match, decoupling, the core, the two coil cells, the inductor2 model, the lumped coil, the gain switch, its driver, the detector, the comparator, the amplifier with the drawn coils and the amplifier with the lumped coils |
| `rtl/` | the gain-step controller in SystemVerilog and its synthesis script |
| `benches/` | ngspice decks, the board and package model, post scripts, the model bench with its deck templates in `benches/model/`, the gain_step, recovery and threshold benches with theirs in `benches/gain_step/`, `benches/recovery/` and `benches/threshold/`, the controller's testbenches in `benches/logic/` with their runner `benches/logic.py`, the controller's d_cosim subcircuit, the Touchstone script |
| `kabel/` | measurement package: strict ngspice readers, S-parameters, stability, noise figure, worst-value pick, transient tone and settling measurements, two-tone intercept, the model's fit, Touchstone files |
| `model/` | the Verilog-A behavioural model |
| `layout/` | the layout scripts of the core and the coils, the coil netlist script, the strap resistance and rule measure scripts, and the die placement script that draws the picture |
| `tests/` | measurement and layout script tests, their inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `crossings/` | configuration of the crossings, which includes the sign-off configuration and adds corners |
| `doc/` | the datasheet, design review table, design failures, the record of the crossings, the picture of the die, and the plots with their script |
