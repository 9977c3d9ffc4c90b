# Offset over 300 samples

The offset row takes 30 fixed-seed samples at tt, and its 3-sigma estimate scatters by about ±0.9 % FS at that count. Every redraw of the netlist (a new device order, or the extraction, which draws mismatch for each finger) gives a new set of 30. The row was therefore also run once with 300 samples, outside CI, by `signoff sim signoff/multiplier.toml offset --corner tt --samples 300 --out build/offset300`.

| netlist | range | mean (% FS) | sigma (% FS) | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|
| first circuit, schematic | high | -0.12 | 2.14 | -6.54 | 6.31 |
| first circuit, schematic | low | -0.14 | 2.22 | -6.78 | 6.50 |
| OTA2 and OTA3 pairs at 400 um², core extracted | high | 0.07 | 1.68 | -4.97 | 5.10 |
| OTA2 and OTA3 pairs at 400 um², core extracted | low | 0.04 | 1.80 | -5.36 | 5.45 |
| square-law OTA2 tail, string on VMID, core extracted | high | 0.09 | 1.67 | -4.93 | 5.11 |
| square-law OTA2 tail, string on VMID, core extracted | low | 0.07 | 1.87 | -5.54 | 5.69 |
| core following VMID, R_H at 425 ohm, core extracted | high | 0.08 | 1.93 | -5.73 | 5.88 |
| core following VMID, R_H at 425 ohm, core extracted | low | 0.07 | 2.04 | -6.04 | 6.18 |

Both ranges meet the limit of 8 % FS with margin. The last two rows are the present design, run with `signoff sim signoff/multiplier.toml offset --corner tt --samples 300 --at high_range=1,0 --out build/offset300`, and none of their 600 runs reached ngspice's transient operating point. Both ranges now miss the plan's target of 5.3 % FS, by 0.58 and 0.88 % FS. The second-harmonic work lowered R_H from 497 to 425 ohm (doc/notes/hd2.md), and every input-referred offset of OTA1, OTA2 and OTA3 grows against the smaller Vy by 497/425 = 1.17 in % FS; the sigma grew by 1.15 and 1.09. Each run draws new samples, and the 3σ estimate of 300 samples scatters by about 0.23 % FS (one sigma).

The 30-sample row at tt reads 6.58 % FS (low range) in `make check`, where it read 4.86 before. The core's new devices and the new extraction drew a new set of 30, and 30 samples scatter by about ±0.9 % FS, so that figure lies about one scatter above the 300-sample figure.

## Fallback samples

A first 300-sample run on the extracted core, with the tail mirror's first servo, gave 6.08 % FS in the low range, with one sample at -8.1 % FS. 425 of its 600 runs had reached ngspice's transient operating point, and that sample's fallback had not settled (doc/notes/tail-servo.md). The run above used none.
