# Crossings of the supply and temperature ranges

kabel is signed off at four corners in CI: tt, ss_hot (ss, 1.08 V, 125 C), ss_cold (ss, 1.08 V, -40 C) and ff_cold (ff, 1.32 V, -40 C). The specification's ranges of 1.08 to 1.32 V and -40 to 125 C also allow corners that cross process, supply, temperature and the passives in other ways. Five of them are run outside CI with the rf and function benches, and every binding row of the specification that these benches print is met at each of them.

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
| `make crossings` | runs the rf and function benches at each corner, one after the other, and prints the figures |
| `make -j2 crossings` | the same, two benches at a time |

Each run is `signoff sim crossings/lna.toml BENCH --corner CORNER --samples 0 --out build/crossings/CORNER/BENCH`, and its output goes to `build/crossings/CORNER/BENCH.log`. signoff exits with an error when a row is missed or a run fails. Every run goes ahead regardless, and the target then fails, naming each such run. A missed stretch row gates nothing (S21 of 18 dB is missed at every crossing).

## Results

The figures come from `make -j2 crossings` on 2026-12-24, at the commit before the one that added this record, and `signoff sim` judged every binding row of both benches as met. They are on the schematic core with junction areas, because the core is not drawn yet. The rf and function benches of that commit carry no estimated wire loads, which only the schematic stability bench adds.

### rf bench

S11 is the worst value over 1.565 to 1.585 GHz, and K and |delta| are the worst values over 0.1 to 10 GHz.

| corner | NF (dB) | S21 (dB) | S11 (dB) | S12 (dB) | K | abs(delta) | M1 current (mA) | M1 Vds (V) |
|---|---|---|---|---|---|---|---|---|
| limit | at most 3.5 | at least 13 | at most -8 | at most -30 | above 1 | below 1 | | |
| ff_hot_1v08 | 1.352 | 16.119 | -14.012 | -33.227 | 2.2212 | 0.9908 | 5.5652 | 0.52874 |
| ss_bcs_cold | 0.804 | 16.915 | -15.431 | -37.774 | 2.6677 | 0.9921 | 4.8523 | 0.48511 |
| ss_bcs_hot | 1.372 | 16.194 | -12.934 | -34.559 | 2.4049 | 0.991 | 5.2657 | 0.54608 |
| ff_wcs_cold | 0.772 | 16.97 | -19.586 | -36.525 | 2.4028 | 0.9931 | 5.3245 | 0.56977 |
| ff_wcs_hot | 1.291 | 16.43 | -17.193 | -33.393 | 2.1545 | 0.9923 | 5.9081 | 0.6326 |

The least margin is in S11, -12.9 dB at the lower band edge at ss_bcs_hot. |delta| peaks at 10 GHz at every corner, as it does at the CI corners.

### function bench

The gain is that of a -40 dBm tone at 1.575 GHz after enable, and the idle current is the supply current with EN low, IBIAS included. The specification sets power at typical alone, so the power column is given for information.

| corner | idle current (mA) | enable time (ns) | gain (dB) | power (mW) |
|---|---|---|---|---|
| limit | at most 0.2 | | at least 13 | |
| ff_hot_1v08 | 0.1054 | 147.54 | 16.112 | 6.1224 |
| ss_bcs_cold | 0.1 | 161.08 | 16.907 | 5.9485 |
| ss_bcs_hot | 0.1002 | 154.07 | 16.191 | 6.4436 |
| ff_wcs_cold | 0.1 | 215.03 | 16.95 | 6.5151 |
| ff_wcs_hot | 0.1052 | 204.14 | 16.415 | 7.2145 |

### Run times

Times are from the same run, with two benches at a time on an 8-core machine.

| corner | rf (s) | function (s) |
|---|---|---|
| ff_hot_1v08 | 8 | 130 |
| ss_bcs_cold | 88 | 129 |
| ss_bcs_hot | 9 | 130 |
| ff_wcs_cold | 12 | 121 |
| ff_wcs_hot | 7 | 121 |

The whole target took 6.6 minutes. Each analysis of the rf bench at ss_bcs_cold runs about ten times slower than at the other crossings. The cause has not been looked into.
