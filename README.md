# kabel GPS L1 LNA

kabel is a low-noise amplifier for the GPS L1 band (1.575 GHz) of an automotive navigation receiver, designed at transistor level in IHP SG13G2. It is an inductively degenerated cascode. The input device M1 is split into 120 narrow fingers to hold gate resistance down, and each finger shares an uncontacted drain diffusion with one finger of the equal-size cascode M2. An off-chip Lg and an on-chip cap_cmim couple the input, a tank of Ld and Cd with a capacitive divider drives the 50 ohm output, and a 1:60 current mirror biases M1 from the bench's 100 uA through a 10 kohm rppd resistor. EN gates the bias.

```
 board          | die (pad + ESD 150 fF)   lna_core                                        | coils (Q 5)
 50 ohm --Lg--- RFIN --+-- Cin --+-- Rbig --+-- Mref (2 fingers) <-- IBIAS               |
        (Q 30)         |         |          +-- Cbias     EN --> inverter --> Moff       |
                      pad        |                                                        |
                                M1 gate   M1 (120 fingers) == M2 (120 fingers)            |
                                           | SRC              | TANK -------------------|-- Ld -- VDD
                                           +------------------|-------------------------|-- Ls -- VSS
                                                   Cd, C1 TANK-RFOUT, C2, Rbleed          |
 50 ohm ---------------- RFOUT -- pad        Cdec 44 pF on VDD   , Rcg and Ccg on M2's gate |
```

## Results

The table holds the worst figure over the four corners (tt, ss_hot, ss_cold, ff_cold) and, where the row asks for it, 16 fixed-seed mismatch samples at tt. Every figure comes from transistors in ngspice on the schematic core with estimated wire loads, since the core is not drawn yet. The run that made them is `signoff run signoff/lna.toml` from `.ci/run` in a fresh clone on 2026-12-23, at the commit before the one that added this table (the circuit and benches are the same). Its verdict was SIGNOFF OPEN, with the rows and parts listed in `signoff/pending`.

| row | limit | worst | at | from |
|---|---|---|---|---|
| NF at 1.575 GHz (.noise) | at most 3.5 dB | 1.33 dB | ss_hot | schematic |
| S21 at 1.575 GHz | at least 13 dB | 15.81 dB | ss_hot | schematic |
| S11, 1.565 to 1.585 GHz | at most -8 dB | -13.89 dB | ss_hot | schematic |
| S12 at 1.575 GHz | at most -30 dB | -34.87 dB | ss_hot | schematic |
| K, 0.1 to 10 GHz | above 1 | 2.41 | tt | schematic |
| abs(delta), 0.1 to 10 GHz | below 1 | 0.994 | ss_cold | schematic |
| power at tt, bias included | at most 13 mW | 6.43 mW | tt | schematic, transient |
| gain of a -40 dBm tone after enable, tt | at least 13 dB | 16.61 dB | tt | schematic, transient |
| gain of a -40 dBm tone after enable | at least 13 dB | 15.79 dB | ss_hot | schematic, transient |
| supply current with EN low | at most 0.2 mA | 0.100 mA | ss_hot | schematic, transient |
| NF over 16 mismatch samples | at most 3.5 dB | 1.01 dB | tt | schematic |
| S21 over 16 mismatch samples | at least 13 dB | 16.47 dB | tt | schematic |
| IIP3 (model) | at least -12 dBm | not built | | model |
| model S21 against transistors | within 1 dB | not built | | model |
| NF, stretch | at most 2.5 dB | 1.00 dB | tt | schematic |
| S21, stretch | at least 18 dB | 16.63 dB, missed | tt | schematic |

The same run gives these operating figures. The enable time is from EN at half supply until the supply current stays within 1% of its final value.

| corner | M1 current | M1 Vds | enable time |
|---|---|---|---|
| tt (1.2 V, 27 C) | 5.25 mA | 0.55 V | 185 ns |
| ss_hot (1.08 V, 125 C) | 4.93 mA | 0.44 V | 217 ns |
| ss_cold (1.08 V, -40 C) | 4.56 mA | 0.38 V | 226 ns |
| ff_cold (1.32 V, -40 C) | 5.61 mA | 0.68 V | 156 ns |

## Ports

| port | direction | description |
|---|---|---|
| RFIN | in | gate side of Cin, fed from Lg |
| RFOUT | out | divider tap, 50 ohm, DC to VSS through Rbleed |
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | in | 100 uA sourced from VDD into Mref |
| EN | in | CMOS level, high enables, low shunts Mref's gate to VSS |

## Using the project

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`. Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the Python environment, runs the rf, rf_schematic and function benches at tt and prints the table |
| `make test` | runs the measurement tests on real ngspice decks |
| `make signoff` | runs `signoff run signoff/lna.toml`, every bench at every corner |
| `make crossings` | runs the rf and function benches at the crossings of the supply and temperature ranges that CI does not run (about 7 minutes with `-j2`) |

`.ci/run` installs the Python environment into the clone (`requirements.txt` pins numpy, scipy, scikit-rf, pandas, matplotlib and pytest), calls `make test`, then runs `signoff run` on each configuration in `signoff/` and prints the open items.

## Sign-off

The project needs `signoff`, the sign-off tool of this design environment, and judges nothing itself that it checks. Only its last line SIGNOFF PASS is signed off. The rows and corners of the specification are in `signoff/lna.limits.toml`, a copy of the locked file, which `signoff/lna.toml` includes with the benches and the planted fault. Rows that are not met or not built stand in `signoff/pending` with their reasons, so the run ends in SIGNOFF OPEN until they are closed.

| bench | kind | figures |
|---|---|---|
| rf | deck `benches/rf.sp`, post `benches/rf_post.py` | S-parameters from `.sp` with port sources, K and delta over 0.1 to 10 GHz, NF from `.noise`, M1's current and Vds |
| rf_schematic | command `benches/rf_schematic.py` | K and delta of the schematic core |
| function | deck `benches/function.sp`, post `benches/function_post.py` | idle current with EN low, enable time, gain of a -40 dBm tone over two 63-cycle windows, power |

NF is computed as F = 1 + v_n,in^2 / (4 k T0 Rs) at T0 = 290 K from the input-referred noise of `.noise`, with a noiseless source and load, so it follows its definition at every corner.

## Files

| path | contents |
|---|---|
| `ip/` | one SPICE subcircuit per block: input stage, bias, output match, decoupling, the core, the lumped coil and the amplifier with Ls and Ld |
| `benches/` | ngspice decks, the board and package model, post scripts |
| `kabel/` | measurement package: strict ngspice readers, S-parameters, stability, noise figure, worst-value pick, transient tone and settling measurements |
| `tests/` | measurement tests, their decks in `tests/cases/`, the planted fault in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `crossings/` | configuration of the crossings, which includes the sign-off configuration and adds corners |
| `doc/` | design review table, design failures and the record of the crossings |
