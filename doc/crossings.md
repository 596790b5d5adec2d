# Crossings of the supply and temperature ranges

kabel is signed off at four corners in CI: tt, ss_hot (ss, 1.08 V, 125 C), ss_cold (ss, 1.08 V, -40 C) and ff_cold (ff, 1.32 V, -40 C). The specification's ranges of 1.08 to 1.32 V and -40 to 125 C also allow corners that cross process, supply, temperature and the passives in other ways. Five of them are run outside CI with the rf, function and model benches, and every binding row of the specification that these benches print is met at each of them on the extracted core.

## Corners

| corner | transistors | supply | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|
| ff_hot_1v08 | ff | 1.08 V | 125 C | bcs |
| ss_bcs_cold | ss | 1.2 V | -40 C | bcs |
| ss_bcs_hot | ss | 1.2 V | 125 C | bcs |
| ff_wcs_cold | ff | 1.2 V | -40 C | wcs |
| ff_wcs_hot | ff | 1.2 V | 125 C | wcs |

ff_hot_1v08 is fast and hot at low supply, with the passives of the fast CI corner. The other four set slow transistors against fast passives and fast transistors against slow ones, at both ends of the temperature range.

Slow and cold needs no run of its own, because it is the CI corner ss_cold and every sign-off run covers it. Its figures are among the sign-off results in the project overview.

## Running the crossings

The corners are in `crossings/lna.toml`. It includes the sign-off configuration, so the cell, benches, post scripts, spice options and locked rows follow any change there (a layout key, for example). It adds only the corners. CI runs the configurations in `signoff/` alone, so it never runs this one. The schematic stability bench and the mismatch samples are not run at the crossings.

| command | what it does |
|---|---|
| `make crossings` | runs the rf, function and model benches at each corner, one after the other, and prints the figures |
| `make -j2 crossings` | the same, two benches at a time |

Each run is `signoff sim crossings/lna.toml BENCH --corner CORNER --samples 0 --out build/crossings/CORNER/BENCH`, and its output goes to `build/crossings/CORNER/BENCH.log`. signoff exits with an error when a row is missed or a run fails. Every run goes ahead regardless, and the target then fails, naming each such run.

## Results

The figures come from `make -j2 crossings` on 2026-12-24, at the commit before the one that gave this record its present figures. `signoff sim` judged every binding row of both benches as met. They are on the extracted core with the lumped coils (Lg 16.5 nH, Ls 0.6 nH, Ld 6 nH), because the sign-off configuration that `crossings/lna.toml` includes simulates the netlist extracted from the drawn core.

### rf bench

S11 is the worst value over 1.565 to 1.585 GHz, and K and |delta| are the worst values over 0.1 to 10 GHz.

| corner | NF (dB) | S21 (dB) | S11 (dB) | S12 (dB) | K | abs(delta) | M1 current (mA) | M1 Vds (V) |
|---|---|---|---|---|---|---|---|---|
| limit | at most 3.5 | at least 13 | at most -8 | at most -30 | above 1 | below 1 | | |
| ff_hot_1v08 | 1.256 | 18.344 | -9.713 | -31.641 | 1.4378 | 0.9936 | 5.7483 | 0.5286 |
| ss_bcs_cold | 0.745 | 19.185 | -10.82 | -34.261 | 1.2123 | 0.9947 | 5.0275 | 0.485 |
| ss_bcs_hot | 1.274 | 18.36 | -9.13 | -32.338 | 1.3675 | 0.9942 | 5.4322 | 0.546 |
| ff_wcs_cold | 0.711 | 19.238 | -13.25 | -33.779 | 1.2868 | 0.995 | 5.5262 | 0.5696 |
| ff_wcs_hot | 1.197 | 18.625 | -11.752 | -31.78 | 1.4408 | 0.9946 | 6.1089 | 0.6325 |

The least margins are S11, -9.1 dB at the lower band edge at ss_bcs_hot, and S12, -31.6 dB at ff_hot_1v08. K and |delta| reach their worst at 10 GHz at every corner, as they do at the CI corners.

### function bench

The gain is that of a -40 dBm tone at 1.575 GHz after enable, and the idle current is the supply current with EN low, IBIAS included. The specification sets power at typical alone, so the power column is given for information.

| corner | idle current (mA) | enable time (ns) | gain (dB) | power (mW) |
|---|---|---|---|---|
| limit | at most 0.2 | | at least 13 | |
| ff_hot_1v08 | 0.1054 | 143.98 | 18.338 | 6.3234 |
| ss_bcs_cold | 0.1 | 157.1 | 19.177 | 6.1627 |
| ss_bcs_hot | 0.1002 | 150.62 | 18.358 | 6.6468 |
| ff_wcs_cold | 0.1 | 210.48 | 19.219 | 6.7611 |
| ff_wcs_hot | 0.1052 | 200.18 | 18.611 | 7.459 |

### model bench

The model was fitted at each crossing from the extracted core and run there, as in CI. These figures come from a later run than the two tables above, `make -j3` of the five `build/crossings/CORNER/model.log` targets on 2026-12-24, which took 1.1 minutes.

| corner | IIP3 (dBm) | S21 model (dB) | S21 transistors (dB) | S21 error (dB) | M1 current (mA) | gm (mS) | g3 (mA/V^3) |
|---|---|---|---|---|---|---|---|
| limit | at least -12 | | | at most 1 | | | |
| ff_hot_1v08 | 2.94 | 18.252 | 18.344 | 0.093 | 5.748 | 50.08 | 106.8 |
| ss_bcs_cold | 3.38 | 19.099 | 19.185 | 0.087 | 5.027 | 57.17 | 139.6 |
| ss_bcs_hot | 4.85 | 18.263 | 18.360 | 0.097 | 5.432 | 48.45 | 70.4 |
| ff_wcs_cold | 1.94 | 19.165 | 19.238 | 0.072 | 5.526 | 59.96 | 208.4 |
| ff_wcs_hot | 2.44 | 18.540 | 18.625 | 0.085 | 6.109 | 52.28 | 123.4 |

The least IIP3 is 1.94 dBm at ff_wcs_cold, where the fast transistors at -40 C carry the largest g3 for their gm.

### Run times

Times are from the same run, with two benches at a time on an 8-core machine. The whole target took 8.4 minutes.

| corner | rf (s) | function (s) |
|---|---|---|
| ff_hot_1v08 | 11 | 181 |
| ss_bcs_cold | 21 | 175 |
| ss_bcs_hot | 13 | 150 |
| ff_wcs_cold | 11 | 154 |
| ff_wcs_hot | 7 | 151 |

### Before the core was drawn

The crossings were first run on the schematic core with junction areas and no wire loads, with the coils then in use (Lg 15.6 nH, Ls 0.9 nH), also with `make -j2 crossings` on 2026-12-24. Every binding row was met there too. The least margin was S11, -12.9 dB at ss_bcs_hot, and S21 lay between 16.1 and 17.0 dB.
