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
| four-quadrant sizes, core extracted | high | -0.01 | 1.48 | -4.45 | 4.44 |
| four-quadrant sizes, core extracted | low | 0.03 | 1.56 | -4.65 | 4.70 |

Both ranges meet the limit of 8 % FS with margin. The last two rows are the present design, run with `signoff sim signoff/multiplier.toml offset --corner tt --samples 300 --at high_range=1,0 --out build/offset300`, and none of their 600 runs reached ngspice's transient operating point. Both ranges now meet the plan's target of 5.3 % FS. The two rows before them were the design before the four-quadrant sizes, which missed that target by 0.58 and 0.88 % FS. Before that, the second-harmonic work lowered R_H from 497 to 425 ohm (doc/notes/hd2.md), and every input-referred offset of OTA1, OTA2 and OTA3 grows against the smaller Vy by 497/425 = 1.17 in % FS; the sigma grew by 1.15 and 1.09. Each run draws new samples, and the 3σ estimate of 300 samples scatters by about 0.23 % FS (one sigma).

The 30-sample row at tt reads 3.93 % FS (high range) in `make check`, where it read 6.58 before the four-quadrant sizes.

## Fallback samples

A first 300-sample run on the extracted core, with the tail mirror's first servo, gave 6.08 % FS in the low range, with one sample at -8.1 % FS. 425 of its 600 runs had reached ngspice's transient operating point, and that sample's fallback had not settled (doc/notes/tail-servo.md). The run above used none.

## Four-quadrant version

Two cores add their offsets in quadrature. The four-quadrant version reads Io at Iin = 0 and IBP = IBN = I_mid in % of its own full scale FS4 (35 uA high, 7 uA low), and its row offset4q holds |mean| + 3σ over 30 samples to 8 % FS4, with a design target of 6.5 % FS4 over 300 samples. With the one-quadrant devices, 30 samples gave 9.27 % FS4 in the low range (core extracted), over the limit.

### Where the offset comes from

scripts/offset_budget.py (`make offset-budget RUN=folder`) reruns one sample folder of a schematic offset or offset4q run over its 30 seeds with the mismatch of one device group left on (the kit's mm_ok switched off everywhere else), and prints the sigma of each group. The groups' sigmas below come from the four-quadrant deck at tt in the high range, on an intermediate set of sizes (OTA1's pair 4 times and every other pair and load 2 times its one-quadrant area, the tail units, OTA3's return devices and the degeneration strips as now), on the schematic.

| group | sigma (% FS4) |
|---|---|
| every device | 2.26 |
| OTA2 load | 0.85 |
| OTA1 load | 0.76 |
| OTA2 pair | 0.68 |
| OTA3 pair | 0.66 |
| OTA1 pair | 0.61 |
| OTA3 loads | 0.40 |
| output PMOS copies | 0.29 |
| output NMOS mirrors | 0.29 |
| OTA3 degeneration | 0.14 |
| OTA1 degeneration | 0.09 |
| core cascodes | 0.03 |
| tail units, OTA3 return copies and mirror, input network, bias | 0.000 |

Each group alone draws new numbers, because the kit skips a draw where mm_ok is off, so a group's sigma is an estimate of its own spread from 30 samples. The squares of the group sigmas add up to 57 % of the whole variance; the rest was not assigned to a group. The tail units and OTA3's return devices add nothing at Iin = 0, so they keep their sizes.

### Sizes

Each set of sizes was run with `signoff sim signoff/multiplier4q.toml offset4q --corner tt --at high_range=1,0 --schematic` (30 samples, the same seeds), and then with the one-quadrant rows that the growth moves: bandwidth, stability and ota2_step, and the four ripple rows (`signoff sim signoff/multiplier.toml BENCH --schematic`, five corners).

| sizes against the one-quadrant design | sigma over 30 samples, high / low (% FS4) | one-quadrant rows |
|---|---|---|
| none | 3.46 / 3.25 | all met |
| every pair, load and output unit and the tail units 2 times | 2.45 / 2.30 | bandwidth 1.59 MHz at tt, OTA2 margin 61° and step 17 % at tt, tail follower margin 61° |
| as above, OTA1's pair and the degeneration 4 times, tail units and OTA3 return devices back | 2.30 / 2.18 | bandwidth 1.19 MHz at ss_hot |
| as above, OTA3 loads and output PMOS copies back, OTA2's pair 1.44 times, compensation 2.5 pF | 2.46 / 2.34 | bandwidth 1.54 MHz, supply_1m 1.10, supply_mid_1m 1.15 |
| as above, OTA1's load 4 times | 2.33 / 2.26 | supply_1m 1.53, supply_mid_1m 2.04 |
| OTA1's pair and the degeneration 4 times, output NMOS mirrors 2 times, rest back | 3.12 / 2.93 | supply_mid_100k 0.24, supply_mid_1m 2.4 |
| as above with OTA1's gate twin, OTA2's pair 1.44 times and load 2 times (present) | 2.59 / 2.76 | all met, supply_1m 0.98, supply_mid_1m 0.91, ota2_step 13.9 % |

Growing OTA1's load or OTA3's pair broke the ripple rows at 1 MHz in every form tried, and growing OTA3's loads and the output PMOS copies took the bandwidth under 1.2 MHz before extraction, so those keep their one-quadrant sizes. The present sizes are OTA1's pair at 2000 um² a device with its degeneration strips 4 times as large, OTA2's pair at 576 um² and its load at 143 um², and the output mirror's NMOS units at 355 um², with OTA1's M-side gate on a twin of the input resistor (doc/notes/ota1-twin.md).

The extracted core draws mismatch for each finger, which averages within a device, and it reads lower than the schematic. With the core extracted, `make check` gives 4.81 % FS4 (high) and 5.14 % FS4 (low) over 30 samples, and 300 samples (`signoff sim signoff/multiplier4q.toml offset4q --corner tt --samples 300 --at high_range=1,0 --out build/offset4q300`) give:

| netlist | range | mean (% FS4) | sigma (% FS4) | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|
| one-quadrant devices, core extracted, 30 samples | low | 0.09 | 3.06 | -9.09 | 9.27 |
| four-quadrant sizes, core extracted | high | 0.08 | 2.17 | -6.44 | 6.60 |
| four-quadrant sizes, core extracted | low | 0.08 | 2.34 | -6.95 | 7.11 |

None of the 600 runs reached ngspice's transient operating point. Both ranges meet the row's limit of 8 % FS4, and both miss the design target of 6.5 % FS4, by 0.10 % FS4 in the high range and 0.61 % FS4 in the low range. The 30-sample figures of `make check` read 1.8 to 2.0 % FS4 lower, which is about two scatters of a 30-sample estimate. The same run gives the feedthroughs over 300 samples, mean ± 3σ of -3.18 to 3.08 % FS4 (Iin, high range), -4.67 to 4.55 (Iin, low), -2.85 to 2.71 (IBP − IBN, high) and -3.03 to 2.94 (IBP − IBN, low), all over their stretch window of ±2 % FS4. Meeting the target would take OTA1's load, OTA3's pair or OTA2's load larger still, and each of those moved a one-quadrant row on ripple or bandwidth past its limit in the table above.
