# Second harmonic of the conveyor

## Failure

Once OTA2's tail became a square-law current (note Gain over temperature), the THD stretch row's worst moved from -67.1 dBc at ss_cold to -56.6 dBc at ff_hot, and ss_cold read -59.7 dBc. The transistors' quasi-static THD was -57.6 dBc at ff_hot and -59.2 dBc at ss_cold, almost all of it second harmonic. The row still met its -50 dBc, but two corners missed the design's own target of -60 dBc.

## Cause

The chain from Iin to Io holds two large curvatures that cancel. OTA2 is diode-connected, so VL - VL0 grows faster than OTA1's output current i1 (expansion), and OTA3 turns VL - VL0 back into a current that grows slower (compression). OTA1 compresses a little as well. The THD bench drives a 50 uA sine on a 50 uA offset, so Iin never changes sign, and the odd curvature of each stage shows up as second harmonic. OTA2's share grows with the square of its drive i1/I_T2, where I_T2 = 2·IB2 is its tail. OTA3's share follows its own drive i3/I3, and since k is held at every corner, that drive stays near 0.26 everywhere. The square-law IB2 spans 14.3 uA (ff_hot) to 25.9 uA (ss_cold), so OTA2's drive spans 0.29 to 0.24 and the cancellation only holds near tt.

`make thd-stages` (scripts/thd_stages.py) reads the DC curve at full-scale IB along the THD bench's sine and splits the signed second harmonic into the share that each stage adds, from OTA1's pair current, VL - VL0, OTA3's pair current and Io. On the circuit before the fix (schematic, high range), in units of 1e-4 of the fundamental, where -60 dBc is 10:

| corner | IB2 (uA) | OTA2 drive | OTA3 drive | OTA1 | OTA2 | OTA3 | output | HD2 (dBc) |
|---|---|---|---|---|---|---|---|---|
| tt | 20.3 | 0.259 | 0.261 | -5.8 | +43.5 | -40.0 | -0.0 | -72.7 |
| ss_cold | 25.9 | 0.238 | 0.255 | -8.4 | +37.7 | -40.2 | +0.0 | -59.2 |
| ss_hot | 17.2 | 0.273 | 0.261 | -4.1 | +49.0 | -42.0 | -0.2 | -71.3 |
| ff_cold | 21.4 | 0.253 | 0.261 | -6.6 | +42.0 | -39.4 | +0.0 | -68.0 |
| ff_hot | 14.3 | 0.291 | 0.265 | -3.9 | +55.3 | -37.7 | -0.6 | -57.6 |

The same script then forces IB2 with a bench current into a TU diode on the conveyor's TAIL2. Every corner has its null near 20 uA, where the fixed tail of the first circuit sat:

| corner | IB2 = 14 uA | IB2 = 20 uA | IB2 = 26 uA |
|---|---|---|---|
| tt | -51.8 | -74.9 | -59.9 |
| ss_cold | -46.6 | -70.7 | -59.7 |
| ss_hot | -54.8 | -68.1 | -59.4 |
| ff_cold | -51.4 | -76.7 | -59.9 |
| ff_hot | -57.6 | -70.9 | -61.6 |

A fixed IB2 keeps the two drives in step over temperature but lets k fall 13 % from -40 to 125 °C, and the square-law IB2 holds k but moves OTA2's drive. No IB2 law does both, so the fix narrows the spread and shrinks the curvatures instead.

Scratch decks (not kept) ruled out the rest. Moving VCPL by about 0.1 V either way changed no corner by more than 0.3 dB, and the output path from OTA3's pair currents to Io adds under 1e-4. At ff_hot OTA3's pair sat 86 mV above saturation at the 115 uA clamp (`make op`), which softened its compression, and raising VC by 60 mV alone moved ff_hot from -57.6 to -58.7 dBc.

## Fix

The fix was first made on the core as it was before it followed VMID (doc/notes/vmid-ripple.md), and then tuned again on the present core, below. The first fix made three changes, none in the core:

| block | change | effect |
|---|---|---|
| bias | xmsq narrowed from 13 to 11.4 um and an NU/2 copy of the NB line (xmsqf, 2.5 uA) added to psq | one eighth of IB2 is fixed, and IB2 spans 15.0 to 25.0 uA |
| input_network and output_mirror | R_H and the R_L units from 497 to 447 ohm (rppd l from 7.4 to 6.64 um), each output unit's PMOS copies from 0.6 to 2/3 of an OTA3 load, every output mirror device 1.11 times wider at the same density | k stays, and the swing on VL and every curvature shrink by 0.9 and 0.81 |
| bias | xrvc from 55 to 61 kohm, so VC stands 0.61 V above VL0 | OTA3's pair and the cascodes that drive VL share the margin (the least of the three is 98 mV at the clamp, against 86 mV before) |

The swing was not cut further, because every error voltage at the OTA2 and OTA3 inputs, supply ripple and offset among them, grows against the smaller swing. With R_H at 0.8 of its value and the other two changes, the THD row reached -62.2 dBc, but supply_1m rose from 0.83 to 0.99 % FS per 100 mV against its limit of 1. A larger fixed share would cost gain drift, which reached 2.4 % with 15 % fixed in the scratch decks.

Each change moves the two worst corners as follows (quasi-static THD in dBc, schematic, scratch decks except the last line):

| circuit | ss_cold | ff_hot |
|---|---|---|
| before the fix | -59.2 | -57.6 |
| one eighth of IB2 fixed | -60.3 | -59.7 |
| and VC 0.61 V above VL0 | -60.2 | -61.2 |
| and R_H at 447 ohm with N raised to match, the design | -61.6 | -63.1 |

After the fix (`make thd-stages`, schematic):

| corner | IB2 (uA) | OTA2 drive | OTA3 drive | OTA1 | OTA2 | OTA3 | output | HD2 (dBc) |
|---|---|---|---|---|---|---|---|---|
| tt | 20.1 | 0.235 | 0.237 | -4.7 | +36.1 | -33.3 | -0.0 | -74.0 |
| ss_cold | 25.0 | 0.222 | 0.235 | -6.9 | +33.1 | -34.6 | +0.0 | -61.6 |
| ss_hot | 17.5 | 0.243 | 0.233 | -3.2 | +39.0 | -34.8 | -0.2 | -82.0 |
| ff_cold | 21.2 | 0.231 | 0.237 | -5.4 | +35.2 | -32.9 | +0.0 | -70.1 |
| ff_hot | 15.0 | 0.251 | 0.233 | -2.9 | +41.1 | -30.6 | -0.5 | -63.1 |

## Result

Every row was run with `signoff sim signoff/multiplier.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, with `--at high_range=1,0` where the row has it, on the circuit before the fix and on the design, with the core extracted and the other blocks as schematics. The figure is the worst over the corners and both ranges.

| row | limit | before | after |
|---|---|---|---|
| thd (stretch), model | ≤ -50 dBc | -56.6 dBc, ff_hot | -61.0 dBc, ff_hot |
| quasi-static THD of the transistors, same bench | | -57.6 dBc, ff_hot | -61.5 dBc, ss_cold |
| gain_drift | ≤ 3 % | 1.60 %, ss, low | 2.06 %, ff, low |
| nl_high | ≤ 1.5 % FS | 0.572 % FS, ff_cold | 0.563 % FS, ff_cold |
| nl_low | ≤ 2 % FS | 0.565 % FS, ff_cold | 0.555 % FS, ff_cold |
| gain (stretch) | 0.8 to 1.2 | 0.993 to 1.017 | 0.988 to 1.016 |
| stability | ≥ 60° | 70.99°, ff_cold, low | 70.89°, ff_cold, low |
| servo_stability | ≥ 60° | 67.77°, ff_cold, high | 67.75°, ff_cold, high |
| bandwidth | ≥ 1 MHz | 2.05 MHz, ss_hot, low | 1.98 MHz, ss_hot, low |
| offset, 30 samples at tt | ≤ 8 % FS | 4.86 % FS, low | 6.03 % FS, low |
| supply_100k | ≤ 0.1 % FS | 0.057 % FS, ss_cold, low | 0.057 % FS, ss_cold, low |
| supply_1m | ≤ 1 % FS | 0.83 % FS, ss_hot, low | 0.90 % FS, ss_hot, low |
| channel | ≤ 3 % FS | 0.58 % FS, ff_cold | 0.57 % FS, ff_cold |

The THD bench's figures by corner, model and quasi-static, in dBc:

| corner | model before | model after | transistors before | transistors after |
|---|---|---|---|---|
| tt | -75.8 | -77.8 | -72.7 | -74.0 |
| ss_cold | -59.7 | -62.1 | -59.2 | -61.5 |
| ss_hot | -69.1 | -75.6 | -71.0 | -80.2 |
| ff_cold | -69.9 | -72.4 | -68.0 | -70.1 |
| ff_hot | -56.6 | -61.0 | -57.6 | -63.0 |

The model reads 2.0 dB worse than the transistors at ff_hot, where it read 1.0 dB worse before, so the row keeps 1.0 dB to the design's -60 dBc and the transistors 1.5 dB.

The 30-sample offset moved more than the smaller swing explains, because the changed netlist draws a new set of samples. Over 300 samples at tt (`signoff sim signoff/multiplier.toml offset --corner tt --at high_range=1,0 --samples 300`) the design reads 5.66 % FS in the low range (sigma 1.88 % FS) and 5.34 % FS in the high range (sigma 1.75 % FS), against 5.69 and 5.11 % FS before (note Offset over 300 samples), a change within the 0.23 % FS scatter of that estimate. None of its 600 runs reached ngspice's transient operating point.

The rows that the fix could touch otherwise all hold, on the design at the five corners: ratio 0.067 %, model 0.149 % FS, model_gain_ratio 4.9991 to 4.9998, model_pole 1.98 MHz, supply 0.775 mA at tt, startup 8.5·10⁻⁶ % FS, range_departure 0.003 % FS, range_idd 0.654 mA, and the four transconductor rows unchanged.

The second harmonic still depends on how far IB2 departs from OTA2's null, so a later change to IB2's law or to R_b must be checked with `make thd-stages`. A fix of the cause itself would give OTA2 the degeneration and drive of OTA3, so that both stages follow one law over temperature. That changes the core and its layout, and the gain drift would have to be tuned again.

## With OTA2's tail cascoded

Cascoding OTA2's tail on the NB line (doc/notes/vmid-ripple.md) moved the balance. The bare tail's output conductance had let IB2 follow t2, and t2 follows VL, so IB2 carried a part of the signal that the cascode removed. It also lowered IB2 for a given TAIL2 line by about 4.5 %, because the tail drains now sit near 0.3 V, under the TAIL2 diode's Vgs. With the first fix as it was, k rose to 1.010 to 1.041 of nominal, ss_cold read -59.1 dBc on the transistors and gain_drift reached 2.70 % (ff, low range).

The three knobs were tuned again with `make thd-stages` and the gain and gain drift benches (`signoff sim signoff/multiplier.toml linearity gain_drift --schematic`), all on the schematic:

| fixed share of IB2 | xmsq (um) | R_H (ohm) | ss_cold (dBc) | ff_hot (dBc) | k over nominal | gain_drift (%) |
|---|---|---|---|---|---|---|
| none | 13.6 | 447 | -57.6 | -63.6 | 0.987 to 1.010 | 1.35 |
| none | 12.6 | 447 | -59.0 | -59.1 | 1.033 to 1.057 | 1.26 |
| 1/8 | 11.4 | 447 | -59.1 | -63.6 | 1.010 to 1.041 | 2.70 |
| 1/16 | 11.7 | 425 | -60.3 | -60.7 | 0.997 to 1.012 | 1.75 |
| 1/10 | 11.3 | 425 | -60.5 | -61.4 | 0.989 to 1.013 | 2.30 |

The design takes one sixteenth fixed (xmsqf, an NU/4 copy of the NB line, 1.25 uA), xmsq at 11.7 um, and R_H at 425 ohm (rppd l = 6.3 um, R_L five such units), with the output ratio N and VC as in the first fix. A square-law IB2 alone cannot balance both ends at -60 dBc, and a larger fixed share buys 0.5 to 0.7 dB for half a per cent of gain drift.

`make thd-stages` on the design (schematic):

| corner | IB2 (uA) | OTA2 drive | OTA3 drive | OTA1 | OTA2 | OTA3 | output | HD2 (dBc) |
|---|---|---|---|---|---|---|---|---|
| tt | 18.6 | 0.241 | 0.235 | -4.3 | +35.4 | -32.9 | -0.0 | -74.8 |
| ss_cold | 23.6 | 0.223 | 0.231 | -6.2 | +30.0 | -33.4 | +0.0 | -60.3 |
| ss_hot | 16.3 | 0.247 | 0.231 | -2.9 | +37.8 | -34.0 | -0.2 | -82.2 |
| ff_cold | 19.3 | 0.241 | 0.238 | -4.9 | +35.6 | -33.2 | +0.0 | -72.2 |
| ff_hot | 13.5 | 0.263 | 0.235 | -2.7 | +43.6 | -31.1 | -0.5 | -60.7 |

From `make check` with the core extracted, the quasi-static THD of the transistors is -60.3 dBc at worst (ss_cold) and -60.5 dBc at ff_hot, so the transistors meet the design target of -60 dBc at every corner with 0.3 dB to spare. The THD row, on the model, reads -60.8 dBc at ss_cold and -59.1 dBc at ff_hot, so the model misses the design target at ff_hot by 0.9 dB while meeting the row's -50 dBc. The model reads 1.4 dB worse than the transistors there. With one tenth fixed the model read -59.7 dBc at ff_hot (extracted) at 2.30 % of gain drift, so that step was not taken. gain_drift is 1.75 % at the corners and 2.95 % at ss with bcs passives, the worst crossing (doc/notes/crossings.md).

With the four-quadrant sizes (doc/notes/offset.md), `make check` with the core extracted reads a quasi-static THD of -60.0 dBc at ff_hot and -60.5 dBc at ss_cold, so the transistors now meet the design target at ff_hot by less than 0.1 dB. The THD row reads -58.8 dBc at ff_hot and -61.1 dBc at ss_cold, 1.2 dB short of the design target at ff_hot, while it meets the row's -50 dBc. gain_drift is 1.77 % at the corners and 2.97 % at ss_3v0_hot_bcs (doc/notes/crossings.md). `make thd-stages` was not rerun on these sizes.

