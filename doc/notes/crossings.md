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

The table gives the worst figure of each row over both ranges and, where a row has them, both IB ends, from one run of `make crossings` (build/crossings/spec/values.csv, 7 minutes on 8 cores) on the extracted core, with the core following VMID (doc/notes/vmid-ripple.md) and one sixteenth of IB2 fixed (doc/notes/hd2.md). Units are those of the rows in the README.

| row | limit | ff_3v0_hot_bcs | ff_3v0_hot_wcs | ss_3v0_hot_bcs | ss_3v0_cold_bcs | ff_3v6_cold_wcs | sf_3v0_hot | fs_3v0_hot | tt_3v0_hot | tt_3v6_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| nl_high | ≤ 1.5 | 0.395 | 0.194 | 0.198 | 0.682 | 0.47 | 0.149 | 0.2 | 0.146 | 0.345 |
| nl_low | ≤ 2 | 0.388 | 0.226 | 0.196 | 0.667 | 0.502 | 0.183 | 0.198 | 0.144 | 0.384 |
| gain | 0.8 to 1.2 (stretch) | 1 | 1 | 0.993 | 1.03 | 0.974 | 0.999 | 1 | 1 | 1 |
| ratio | ±3 | 0.0511 | 0.0593 | 0.0103 | -0.0277 | -6.6e-04 | 0.0455 | 0.0138 | 0.0284 | -0.00745 |
| bandwidth | ≥ 1 | 1.97 | 1.97 | 1.94 | 2.82 | 2.83 | 1.93 | 1.98 | 1.96 | 2.82 |
| stability | ≥ 60 | 71 | 72.7 | 72.7 | 70.5 | 71.9 | 73 | 72.2 | 72.6 | 70.7 |
| channel | ≤ 3 | 0.533 | 0.48 | 0.505 | 0.653 | 0.348 | 0.49 | 0.477 | 0.484 | 0.335 |
| supply | ≤ 1.2 | 0.744 | 0.754 | 0.748 | 0.781 | 0.8 | 0.75 | 0.748 | 0.749 | 0.787 |
| ib_floor | ≥ 0 | 22 | 22.6 | 21.6 | 21.5 | 21.3 | 22 | 22.3 | 22.2 | 21 |
| ib_clamp | ≥ 0 | 13.6 | 13.6 | 13 | 13 | 13.7 | 13.2 | 13.4 | 13.3 | 13.5 |
| ib_sign | ≤ -0.5 | -1 | -1 | -1 | -1 | -1 | -1 | -1 | -1 | -1 |
| fb_span_match | 0.9 to 1.1 | 0.98 | 0.981 | 0.981 | 0.987 | 0.986 | 0.982 | 0.981 | 0.981 | 0.987 |
| range_departure | ≤ 1 | 0.00819 | 0.00713 | 0.0407 | 9.2e-04 | 8.8e-04 | 0.00839 | 0.00979 | 0.00623 | 9.4e-04 |
| range_idd | ≤ 1.2 | 0.596 | 0.606 | 0.597 | 0.634 | 0.663 | 0.601 | 0.6 | 0.6 | 0.648 |
| servo_stability | ≥ 60 | 68.7 | 70.7 | 68.2 | 68 | 70.4 | 69.3 | 69.6 | 69.4 | 69.1 |
| ota2_step | ≤ 15 | 2.76 | 4.4 | 1.41 | 6.74 | 11.5 | 2.33 | 3.13 | 2.69 | 8.81 |
| startup | ≤ 0.5 | 2.1e-06 | 2.7e-06 | 8.2e-06 | 7.8e-06 | 4.8e-06 | 1.6e-06 | 4.5e-07 | 4.0e-06 | 5.6e-06 |
| gain_drift | ≤ 3 | 1.92 | 1.47 | 2.95 | 2.95 | 1.66 | 1.51 | 1.12 | 1.33 | 1.16 |
| supply_100k | ≤ 0.1 | 0.0385 | 0.0408 | 0.04 | 0.0478 | 0.0477 | 0.0376 | 0.0445 | 0.0405 | 0.0456 |
| supply_1m | ≤ 1 | 0.724 | 0.686 | 0.797 | 0.611 | 0.558 | 0.697 | 0.789 | 0.737 | 0.565 |
| supply_mid_100k | ≤ 0.1 | 0.0507 | 0.0327 | 0.0447 | 0.0749 | 0.0333 | 0.027 | 0.0279 | 0.0269 | 0.0408 |
| supply_mid_1m | ≤ 1 | 0.534 | 0.426 | 0.616 | 0.569 | 0.353 | 0.381 | 0.391 | 0.385 | 0.348 |

Every row holds at every crossing, and no deck reached ngspice's transient operating point. The untrimmed gain stays within 0.974 to 1.03 of nominal, inside the design target of 0.9 to 1.1. With the first circuit's fixed OTA2 tail it left its ±20 % window at two crossings (0.796 at ss_3v0_hot_bcs and 1.205 at ff_3v6_cold_wcs), because k followed R·√(μCox) and devices and resistors at opposite corners moved it furthest. The gain drift now has the least margin: 2.95 % of 3 at ss with 3.0 V and bcs passives, whose one temperature sweep serves ss_3v0_hot_bcs and ss_3v0_cold_bcs. With a square-law IB2 alone it was 2.71 % at worst (ff_3v6_cold_wcs), and the fixed sixteenth that holds the second harmonic down moves it to slow devices with low-resistance passives, where the square-law part is smallest. The ota2_step row reads 11.5 % at ff_3v6_cold_wcs, against 9.2 % at the locked corners. The offset row's mismatch samples and the model row were not run at the crossings.

## Block benches

The six block benches ran at every crossing in the same run without an ngspice error. The tail mirror's unit copy stays within 0.05 % of its input, and the output mirror's ratio N within 0.12 % of 10/3. The core block bench, which feeds the core from ideal diodes and an ideal input, reads 0.26 to 0.81 % FS of nonlinearity, the most at ff_3v6_cold_wcs; no row reads that bench.
