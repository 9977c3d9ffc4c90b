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

The table gives the worst figure of each row over both ranges and, where a row has them, both IB ends, from one run of `make crossings` (build/crossings/spec/values.csv) on the extracted core. Units are those of the rows in the README.

| row | limit | ff_3v0_hot_bcs | ff_3v0_hot_wcs | ss_3v0_hot_bcs | ss_3v0_cold_bcs | ff_3v6_cold_wcs | sf_3v0_hot | fs_3v0_hot | tt_3v0_hot | tt_3v6_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| nl_high | ≤ 1.5 | 0.266 | 0.366 | 0.184 | 0.687 | 0.454 | 0.34 | 0.237 | 0.297 | 0.417 |
| nl_low | ≤ 2 | 0.261 | 0.392 | 0.195 | 0.672 | 0.488 | 0.363 | 0.244 | 0.311 | 0.415 |
| gain | 0.8 to 1.2 (stretch) | 0.83 | 0.974 | 0.796 | 1.01 | 1.21 | 0.875 | 0.894 | 0.884 | 1.1 |
| ratio | ±3 | 0.0612 | 0.0572 | 0.0195 | -0.0283 | -0.00491 | 0.0532 | 0.0188 | 0.0346 | -0.00992 |
| bandwidth | ≥ 1 | 2.29 | 2.16 | 2.28 | 3.05 | 2.88 | 2.21 | 2.24 | 2.22 | 2.98 |
| stability | ≥ 60 | 68.2 | 71.8 | 69.5 | 69.8 | 72.5 | 70.9 | 70.3 | 70.6 | 70.8 |
| channel | ≤ 3 | 0.415 | 0.472 | 0.377 | 0.659 | 0.386 | 0.426 | 0.407 | 0.412 | 0.414 |
| supply | ≤ 1.2 | 0.725 | 0.713 | 0.733 | 0.745 | 0.727 | 0.724 | 0.72 | 0.722 | 0.737 |
| ib_floor | ≥ 0 | 22 | 22.6 | 21.6 | 21.5 | 21.3 | 22 | 22.3 | 22.2 | 21 |
| ib_clamp | ≥ 0 | 13.6 | 13.6 | 13 | 13 | 13.7 | 13.2 | 13.4 | 13.3 | 13.5 |
| ib_sign | ≤ -0.5 | -1 | -1 | -1 | -1 | -1 | -1 | -1 | -1 | -1 |
| fb_span_match | 0.9 to 1.1 | 0.98 | 0.981 | 0.981 | 0.987 | 0.986 | 0.982 | 0.981 | 0.981 | 0.987 |
| range_departure | ≤ 1 | 0.0724 | 0.0627 | 0.0482 | 0.000813 | 0.000922 | 0.0117 | 0.0312 | 0.165 | 0.000846 |
| range_idd | ≤ 1.2 | 0.585 | 0.573 | 0.589 | 0.605 | 0.598 | 0.582 | 0.579 | 0.581 | 0.605 |
| servo_stability | ≥ 60 | 68.6 | 70.7 | 67.6 | 66.1 | 70.4 | 69.1 | 69.4 | 69.3 | 69 |
| startup | ≤ 0.5 | 7e-06 | 7.8e-06 | 9.1e-06 | 4.1e-06 | 2.7e-06 | 2.8e-06 | 8.1e-06 | 1.9e-06 | 4e-06 |

Every binding row holds at every crossing. The nominal offset at Iin = 0 lies between -0.03 and -0.13 % FS; the offset row itself needs mismatch samples, which this run leaves out. The offset row's mismatch samples and the model row, which is not built yet, were not run at the crossings.

The untrimmed gain, a stretch row, leaves its ±20 % window at two crossings: 0.796 at ss_3v0_hot_bcs and 1.205 at ff_3v6_cold_wcs. k follows R·√(μCox), so devices and resistors at opposite corners move it furthest, and the start-up gain trim of the later work is what can hold it there. It gates nothing and stays listed as a miss.

## Block benches

The six block benches ran at every crossing without an ngspice error, in a run of the same command split off for them (`signoff sim crossings/crossings.toml bias_block core_block input_network_block output_mirror_block transconductor_block tail_mirror_block --corner ... --samples 0`). The tail mirror's unit copy stays within 0.05 % of its input, and the output mirror's ratio N within 0.05 % of 3. The core block bench, which feeds the core from ideal diodes and an ideal input, reads 0.34 to 0.87 % FS of nonlinearity, the most at ff_3v6_cold_wcs; no row reads that bench.
