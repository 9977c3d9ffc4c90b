# Crossing corners

The five locked corners pair slow devices with low supply and fast devices with high supply. The crossings pair them the other way, and mix the passives' corner with the devices'. They are corners of crossings/crossings.toml, which includes signoff/multiplier.toml and so holds each row to the same limit, and `make crossings` runs every row bench and every block bench at them, outside CI, with the core extracted and no mismatch samples.

| corner | devices | VDD | temperature | res, cap, hbt |
|---|---|---|---|---|
| ff_3v0_hot_bcs | ff | 3.0 V | 125 °C | bcs |
| ff_3v0_hot_wcs | ff | 3.0 V | 125 °C | wcs |
| ss_3v0_hot_bcs | ss | 3.0 V | 125 °C | bcs |
| ss_3v0_cold_bcs | ss | 3.0 V | -40 °C | bcs |
| ff_3v6_cold_wcs | ff | 3.6 V | -40 °C | wcs |
| sf_3v0_hot | sf | 3.0 V | 125 °C | typ |
| fs_3v0_hot | fs | 3.0 V | 125 °C | typ |
| tt_3v0_hot | tt | 3.0 V | 125 °C | typ |
| tt_3v6_cold | tt | 3.6 V | -40 °C | typ |

## Results

The table gives the worst figure of each row over both ranges and, where a row has them, both IB ends, from one run of `make crossings` (build/crossings/spec/values.csv, 4 minutes on 8 cores) on the extracted core, with the square-law OTA2 tail and the string on VMID. Units are those of the rows in the README.

| row | limit | ff_3v0_hot_bcs | ff_3v0_hot_wcs | ss_3v0_hot_bcs | ss_3v0_cold_bcs | ff_3v6_cold_wcs | sf_3v0_hot | fs_3v0_hot | tt_3v0_hot | tt_3v6_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| nl_high | ≤ 1.5 | 0.414 | 0.181 | 0.197 | 0.734 | 0.414 | 0.16 | 0.236 | 0.179 | 0.335 |
| nl_low | ≤ 2 | 0.409 | 0.21 | 0.191 | 0.717 | 0.443 | 0.179 | 0.235 | 0.179 | 0.343 |
| gain | 0.8 to 1.2 (stretch) | 1.02 | 1.01 | 1.02 | 1.04 | 0.953 | 1.02 | 1.02 | 1.02 | 0.986 |
| ratio | ±3 | 0.0428 | 0.0506 | 0.00948 | -0.0289 | -0.00149 | 0.0392 | 0.0105 | 0.0239 | -0.00833 |
| bandwidth | ≥ 1 | 2.1 | 2.1 | 2.05 | 3.02 | 3.04 | 2.06 | 2.1 | 2.08 | 3.03 |
| stability | ≥ 60 | 72.5 | 74.9 | 73.9 | 72.8 | 75.6 | 74.6 | 74 | 74.3 | 73.8 |
| channel | ≤ 3 | 0.511 | 0.455 | 0.522 | 0.681 | 0.333 | 0.475 | 0.46 | 0.467 | 0.354 |
| supply | ≤ 1.2 | 0.724 | 0.736 | 0.728 | 0.764 | 0.789 | 0.731 | 0.729 | 0.73 | 0.773 |
| ib_floor | ≥ 0 | 22 | 22.6 | 21.6 | 21.5 | 21.3 | 22 | 22.3 | 22.2 | 21 |
| ib_clamp | ≥ 0 | 13.6 | 13.6 | 13 | 13 | 13.7 | 13.2 | 13.4 | 13.3 | 13.5 |
| ib_sign | ≤ -0.5 | -1 | -1 | -1 | -1 | -1 | -1 | -1 | -1 | -1 |
| fb_span_match | 0.9 to 1.1 | 0.98 | 0.981 | 0.981 | 0.987 | 0.986 | 0.982 | 0.981 | 0.981 | 0.987 |
| range_departure | ≤ 1 | 0.00602 | 0.00504 | 0.00854 | 0.000833 | 0.000796 | 0.00591 | 0.00705 | 0.00759 | 0.000863 |
| range_idd | ≤ 1.2 | 0.584 | 0.596 | 0.584 | 0.624 | 0.659 | 0.589 | 0.588 | 0.589 | 0.642 |
| servo_stability | ≥ 60 | 68.8 | 70.8 | 68.4 | 69.3 | 70.5 | 69.4 | 69.6 | 69.5 | 69.2 |
| startup | ≤ 0.5 | 6.1e-06 | 8.4e-06 | 9.8e-06 | 8.8e-06 | 5.8e-06 | 4.6e-06 | 7.4e-07 | 4.9e-06 | 7.6e-06 |
| gain_drift | ≤ 3 | 0.956 | 2.37 | 1.47 | 1.47 | 2.71 | 1.11 | 1.48 | 1.29 | 1.63 |
| supply_100k | ≤ 0.1 | 0.0451 | 0.0504 | 0.0475 | 0.0543 | 0.0539 | 0.0452 | 0.054 | 0.0491 | 0.0511 |
| supply_1m | ≤ 1 | 0.76 | 0.762 | 0.827 | 0.659 | 0.615 | 0.75 | 0.839 | 0.789 | 0.612 |

Every row holds at every crossing, and no deck reached ngspice's transient operating point. The untrimmed gain stays within 0.953 to 1.036 of nominal, inside the design target of 0.9 to 1.1. With the first circuit's fixed OTA2 tail it left its ±20 % window at two crossings (0.796 at ss_3v0_hot_bcs and 1.205 at ff_3v6_cold_wcs), because k followed R·√(μCox) and devices and resistors at opposite corners moved it furthest. The gain drift is largest where fast devices meet high-resistance passives (2.71 % at ff_3v6_cold_wcs and 2.37 % at ff_3v0_hot_wcs). The offset row's mismatch samples and the model row were not run at the crossings.

## Block benches

The six block benches ran at every crossing in the same run without an ngspice error. The tail mirror's unit copy stays within 0.05 % of its input, and the output mirror's ratio N within 0.05 % of 3. The core block bench, which feeds the core from ideal diodes and an ideal input, reads 0.31 to 0.77 % FS of nonlinearity, the most at ff_3v6_cold_wcs; no row reads that bench.
