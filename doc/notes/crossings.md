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

The table gives the worst figure of each row over both ranges and, where a row has them, both IB ends, from one run of `make crossings` (build/crossings/spec/values.csv, about 6 minutes on 8 cores) on the extracted core, with the four-quadrant sizes (doc/notes/offset.md) and OTA1's gate twin (doc/notes/ota1-twin.md). Units are those of the rows in the README, and a figure in bold misses its row's limit.

| row | limit | ff_3v0_hot_bcs | ff_3v0_hot_wcs | ss_3v0_hot_bcs | ss_3v0_cold_bcs | ff_3v6_cold_wcs | sf_3v0_hot | fs_3v0_hot | tt_3v0_hot | tt_3v6_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| nl_high | ≤ 1.5 | 0.417 | 0.2 | 0.221 | 0.707 | 0.464 | 0.145 | 0.211 | 0.158 | 0.332 |
| nl_low | ≤ 2 | 0.409 | 0.233 | 0.218 | 0.692 | 0.495 | 0.179 | 0.209 | 0.157 | 0.37 |
| gain | 0.8 to 1.2 (stretch) | 1 | 1 | 0.995 | 1.04 | 0.975 | 1 | 1 | 1 | 1 |
| ratio | ±3 | 0.0483 | 0.0573 | 0.00812 | -0.0287 | -0.0011 | 0.0433 | 0.0118 | 0.0263 | -0.00819 |
| bandwidth | ≥ 1 | 1.79 | 1.73 | 1.74 | 2.46 | 2.42 | 1.73 | 1.75 | 1.74 | 2.46 |
| stability | ≥ 60 | 66.4 | 69.2 | 68.4 | 66.6 | 67.5 | 69.1 | 68.2 | 68.7 | 66.8 |
| channel | ≤ 3 | 0.618 | 0.572 | 0.616 | 0.717 | 0.376 | 0.593 | 0.58 | 0.587 | 0.399 |
| supply | ≤ 1.2 | 0.744 | 0.754 | 0.748 | 0.781 | 0.8 | 0.75 | 0.748 | 0.749 | 0.787 |
| ib_floor | ≥ 0 | 22 | 22.6 | 21.6 | 21.5 | 21.3 | 22 | 22.3 | 22.2 | 21 |
| ib_clamp | ≥ 0 | 13.6 | 13.6 | 13 | 13 | 13.7 | 13.2 | 13.4 | 13.3 | 13.5 |
| ib_sign | ≤ -0.5 | -1 | -1 | -1 | -1 | -1 | -1 | -1 | -1 | -1 |
| fb_span_match | 0.9 to 1.1 | 0.98 | 0.981 | 0.981 | 0.987 | 0.986 | 0.982 | 0.981 | 0.981 | 0.987 |
| range_departure | ≤ 1 | 0.0127 | 0.0511 | 0.0341 | 0.0012 | 0.0012 | 0.0028 | 0.0244 | 0.121 | 0.0012 |
| range_idd | ≤ 1.2 | 0.596 | 0.606 | 0.597 | 0.634 | 0.663 | 0.601 | 0.6 | 0.6 | 0.648 |
| servo_stability | ≥ 60 | 68 | 69.9 | 67.6 | 67.8 | 69.6 | 68.5 | 68.8 | 68.7 | 68.3 |
| ota2_step | ≤ 15 | 4.98 | 5.55 | 2.75 | 8.14 | **16.2** | 3.34 | 4.51 | 3.89 | 11.7 |
| startup | ≤ 0.5 | 6.3e-07 | 9.9e-06 | 4.1e-06 | 4.2e-06 | 3.8e-06 | 9.4e-06 | 3.6e-06 | 4.8e-06 | 1.2e-06 |
| gain_drift | ≤ 3 | 1.93 | 1.45 | 2.97 | 2.97 | 1.63 | 1.53 | 1.14 | 1.34 | 1.18 |
| supply_100k | ≤ 0.1 | 0.038 | 0.0364 | 0.0389 | 0.0429 | 0.0404 | 0.0366 | 0.0395 | 0.0377 | 0.0398 |
| supply_1m | ≤ 1 | 0.842 | 0.768 | 0.942 | 0.702 | 0.606 | 0.799 | 0.913 | 0.849 | 0.631 |
| supply_mid_100k | ≤ 0.1 | 0.0403 | 0.0296 | 0.0598 | 0.0827 | 0.0393 | 0.026 | 0.0229 | 0.0241 | 0.0368 |
| supply_mid_1m | ≤ 1 | **1.16** | 0.69 | **1.4** | **1.21** | 0.536 | 0.904 | 0.976 | 0.933 | 0.599 |

Two rows miss at the crossings. ota2_step reads 16.2 % at ff_3v6_cold_wcs in the high range and 15.7 % in the low range, against its limit of 15 % and 12.8 % at the locked corners. supply_mid_1m reads 1.40 % FS at ss_3v0_hot_bcs, 1.21 at ss_3v0_cold_bcs and 1.16 at ff_3v0_hot_bcs, all in the low range, against its limit of 1 and 0.97 at the locked corners. Both rose with the changes for the four-quadrant version (doc/notes/offset.md, doc/notes/ota1-twin.md). The run before them read 11.5 % and 0.616 % FS at worst. Neither is mended, so both stand here as misses. Every other row holds at every crossing, and no deck reached ngspice's transient operating point. The untrimmed gain stays within 0.975 to 1.035 of nominal, inside the design target of 0.9 to 1.1. With the first circuit's fixed OTA2 tail it left its ±20 % window at two crossings (0.796 at ss_3v0_hot_bcs and 1.205 at ff_3v6_cold_wcs), because k followed R·√(μCox) and devices and resistors at opposite corners moved it furthest. Of the rows that hold, the gain drift has the least margin: 2.97 % of 3 at ss with 3.0 V and bcs passives, whose one temperature sweep serves ss_3v0_hot_bcs and ss_3v0_cold_bcs. With a square-law IB2 alone it was 2.71 % at worst (ff_3v6_cold_wcs), and the fixed sixteenth that holds the second harmonic down moves it to slow devices with low-resistance passives, where the square-law part is smallest. The offset row's mismatch samples and the model row were not run at the crossings.

## Block benches

The six block benches ran at every crossing in the same run without an ngspice error. The tail mirror's unit copy stays within 0.05 % of its input, and the output mirror's ratio N within 0.12 % of 10/3. The core block bench, which feeds the core from ideal diodes and an ideal input, reads 0.24 to 0.80 % FS of nonlinearity, the most at ff_3v6_cold_wcs; no row reads that bench.
