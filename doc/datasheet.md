# zamar-mult current-reference multiplier

zamar-mult is the current-reference multiplier of a boost PFC controller, built in IHP SG13G2 with sg13_hv devices for a 3.0 to 3.6 V supply from -40 to 125 °C. It delivers Io = k·Iin·IB from the IOUT pin into a next stage held at 1.5 V. Iin is the rectified-line sense current at the IIN pin. IB is set by the FB pin against VREF through a transconductor with a negative slope, so a high FB lowers Io. The RANGE pin selects one of two ranges. Every current at the pins scales by 1/5 in the low range, while the core keeps one operating point. The product is formed by an electronically tunable second-generation current conveyor with three OTAs, and a Verilog-A model of the conveyor is delivered with it. A four-quadrant version built from two conveyors multiplies a signed Iin by IBP − IBN, and has its own model.

All figures here were simulated in ngspice with the kit's PSP models. The three-OTA core is drawn and extracted (capacitance only), and every other block is simulated as its schematic, with junction areas computed by the models and estimated wire loads. The gain trim's section comes from the run of `.ci/run` (commit 6feda1b, 2026-12-26) that the README's tables give. Unless a row says otherwise, the figures of the other sections come from the last run of `make check` before the gain trim was built, whose taps, test sources and switches changed the input network, the IB path and the output since; the README gives the rows' figures in the run with the trim. A figure marked model comes from the Verilog-A model, fitted at the same corner in the same run.

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IIN | current in | rectified-line sense current, 0 to 100 uA (high) or 0 to 20 uA (low), returned to VMID |
| FB | voltage in | voltage-loop feedback against VREF, a high FB lowers IB |
| VREF | voltage in | 1.5 V reference of the transconductor |
| VMID | voltage in | mid-rail reference at VDD/2 from a buffer, the core's signal ground (see VMID) |
| IREF | current in | 10 uA bias reference |
| RANGE | logic in | VDD for the high range, VSS for the low range, held static |
| IOUT | current out | Io into a next stage held at 1.5 V |
| TEN | logic in | gain-trim enable, high while the trim runs at start-up |
| TPH | logic in | trim phase, low for +It, high for −It |
| TINT | logic in | high while the integrator takes Io |
| TRST | logic in | high to reset the integrator |
| TC6 to TC0 | logic in | trim code, TC6 the most significant bit |
| TCMP | logic out | high after a comparison when k is under k_nom |

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 3.0 to 3.6 V |
| temperature | -40 to 125 °C |
| VMID | VDD/2 from a buffer, source resistance 1 kohm or less from DC to 10 MHz |
| VREF | 1.5 V |
| IREF | 10 uA into the pin |
| IOUT load | next stage held at 1.5 V (benches use 1 kohm and 1 pF) |
| corners simulated | tt (3.3 V, 27 °C), ss_cold (3.0 V, -40 °C, wcs passives), ss_hot (3.0 V, 125 °C, wcs), ff_cold (3.6 V, -40 °C, bcs), ff_hot (3.6 V, 125 °C, bcs) |

## Ranges

| quantity | high range | low range |
|---|---|---|
| RANGE | VDD | VSS |
| Iin | 0 to 100 uA | 0 to 20 uA |
| IB | 20 to 100 uA | 4 to 20 uA |
| full scale (FS), Io at full-scale Iin and IB | 50 uA | 10 uA |
| nominal k | 5000 1/A | 25000 1/A |
| input resistor R at the mid-range code | 425.5 ohm (R_H) | 2.13 kohm (5 R_H) |
| tail current of OTA1 | IB + 5 uA | 5·(IB + 1 uA) |

## Characteristics

Min and max are taken over the five corners, and typ is the tt figure. The netlist column says what was simulated: the core extracted with the other blocks as schematics, the schematic alone where no core is in the bench, or the model.

| quantity | range | min | typ | max | unit | limit | netlist |
|---|---|---|---|---|---|---|---|
| nonlinearity, 21 × 17 grid | high | 0.226 | 0.226 | 0.591 | % FS | ≤ 1.5 | core extracted |
| nonlinearity, 21 × 17 grid | low | 0.251 | 0.251 | 0.582 | % FS | ≤ 2 | core extracted |
| gain k over nominal | high | 0.999 | 1.009 | 1.015 | | 0.8 to 1.2 (stretch) | core extracted |
| gain k over nominal | low | 1.000 | 1.009 | 1.015 | | | core extracted |
| k_low/k_high against 5 | both | -0.017 | -0.007 | 0.063 | % | within ±3 | core extracted |
| k_low/k_high against 5, mean of 30 samples ± 3σ | both | -8.07 | | 8.57 | % | within ±3 (stretch), missed | core extracted, tt |
| output at Iin = 0 and full-scale IB, mean of 30 samples ± 3σ | high | -3.93 | | 3.66 | % FS | within ±8 | core extracted, tt |
| the same | low | -3.44 | | 2.97 | % FS | within ±8 | core extracted, tt |
| Io/Iin bandwidth at mid-scale Iin and IB | high | 1.91 | 2.47 | 2.94 | MHz | ≥ 1 | core extracted |
| Io/Iin bandwidth at mid-scale Iin and IB | low | 1.68 | 2.14 | 2.52 | MHz | ≥ 1 | core extracted |
| OTA2 loop phase margin | high | 63.8 | 67.4 | 71.2 | deg | ≥ 60 | core extracted |
| OTA2 loop phase margin | low | 64.0 | 67.5 | 71.2 | deg | ≥ 60 | core extracted |
| OTA2 loop, undershoot of a closed-loop step into VL | high | 2.8 | 8.1 | 12.8 | % | ≤ 15 | core extracted |
| the same | low | 2.8 | 7.9 | 12.4 | % | ≤ 15 | core extracted |
| tail mirror loops, phase margin, worse loop and IB end | high | 66.9 | 68.3 | 69.2 | deg | ≥ 60 | core extracted |
| tail mirror loops, phase margin, worse loop and IB end | low | 81.3 | 87.0 | 87.9 | deg | ≥ 60 | core extracted |
| whole-channel error | high | 0.371 | 0.447 | 0.644 | % FS | ≤ 3 | core extracted |
| supply current at full-scale Iin and IB, tt | high | | 0.771 | | mA | ≤ 1.2 | core extracted |
| supply ripple to Io at 100 kHz, per 100 mV on VDD, VMID held | high | 0.028 | 0.029 | 0.037 | % FS | ≤ 0.1 | core extracted |
| the same | low | 0.036 | 0.036 | 0.043 | % FS | ≤ 0.1 | core extracted |
| supply ripple to Io at 1 MHz, per 100 mV on VDD, VMID held | high | 0.089 | 0.105 | 0.132 | % FS | ≤ 1 | core extracted |
| the same | low | 0.639 | 0.685 | 0.860 | % FS | ≤ 1 | core extracted |
| supply ripple to Io at 100 kHz, per 100 mV on VDD, VMID made as VDD/2 | high | 0.018 | 0.021 | 0.041 | % FS | ≤ 0.1 | core extracted |
| the same | low | 0.023 | 0.030 | 0.050 | % FS | ≤ 0.1 | core extracted |
| supply ripple to Io at 1 MHz, per 100 mV on VDD, VMID made as VDD/2 | high | 0.091 | 0.091 | 0.282 | % FS | ≤ 1 | core extracted |
| the same | low | 0.555 | 0.687 | 0.970 | % FS | ≤ 1 | core extracted |
| Io 190 us after power-up, against the operating point | high | 1·10⁻⁷ | 7·10⁻⁶ | 8·10⁻⁶ | % FS | ≤ 0.5 | core extracted |
| the same | low | 4·10⁻⁷ | 3·10⁻⁶ | 5·10⁻⁶ | % FS | ≤ 0.5 | core extracted |
| model against the transistors, 21 × 17 grid | high | 0.123 | 0.144 | 0.150 | % FS | ≤ 0.5 | model, core extracted |
| model against the transistors, 21 × 17 grid | low | 0.131 | 0.150 | 0.156 | % FS | | model, core extracted |
| model's low-to-high gain ratio | both | 4.9991 | 4.9997 | 4.9997 | | 4.85 to 5.15 | model |
| model's dominant pole | high | 1.91 | 2.47 | 2.94 | MHz | ≥ 1 | model |
| model's dominant pole | low | 1.68 | 2.14 | 2.52 | MHz | ≥ 1 | model |
| THD of Io, 50 uA sine on 50 uA at full-scale IB | high | -80.3 | -80.3 | -58.8 | dBc | ≤ -50 (stretch) | model |
| quasi-static THD of the transistors' DC curve, same drive | high | -75.9 | -75.9 | -60.0 | dBc | | core extracted |

The nonlinearity is the worst deviation of Io from the least-squares k·Iin·IB over a 21 × 17 grid of Iin and IB (5 % steps), in % of the range's FS, with Iin, IB and Io taken as the currents measured at the pins. The whole-channel error is the same figure on a 1 ms transient with Iin a full-wave rectified 5 kHz sine of 100 uA peak and FB driven so that IB is a 1 kHz triangle from 20 to 100 uA. The ratio over mismatch fits each range's own grid in every sample, and it misses its stretch window of ±3 %. For the THD rows, min is the best figure and max the worst.

The offset rows are untrimmed. One run of 300 samples at tt (`signoff sim signoff/multiplier.toml offset --corner tt --samples 300 --at high_range=1,0`, core extracted) gave |mean| + 3σ of 4.45 % FS in the high range and 4.70 % FS in the low range (doc/notes/offset.md).

## Gain over temperature

OTA2's tail current mostly follows the mobility, as the transconductances of the three OTAs do, so k holds its value as the die warms after start-up. The gain drift bench sweeps the temperature from -40 to 125 °C inside one run, at each corner's process, supply and passives, on the conveyor with a bench IB at 20, 60 and 100 % of its span, and reads k from the step of Io between Iin = 0 and full scale. The figures come from `make check` with the core extracted. ss_cold and ss_hot share one sweep, as do ff_cold and ff_hot.

| quantity | range | min | typ | max | unit | limit |
|---|---|---|---|---|---|---|
| worst \|k(T)/k(27 °C) − 1\| | high | 0.75 | 1.17 | 1.67 | % | ≤ 3 |
| the same | low | 0.82 | 1.25 | 1.77 | % | ≤ 3 |
| k at 27 °C over nominal, full-scale IB | high | 1.003 | 1.010 | 1.018 | | |

![k against temperature at full-scale IB, each corner's process, supply and passives](plots/drift.png)

## Transconductor

IB = I_mid + B·(i_REF − i_FB), with I_mid = 65 uA and B·T = 50 uA in the high range and 1/5 of both in the low range. The input pair is built from five slices, and the low range keeps one, so the FB span is the same in both ranges. These rows come from the transfer bench, which holds the bias block, the transconductor and the tail mirror as schematics.

| quantity | min | typ | max | unit | limit |
|---|---|---|---|---|---|
| floor margin under 20 uA (4 uA), worse range | 20.8 | 21.7 | 22.3 | % | ≥ 0 |
| clamp margin over 100 uA (20 uA), worse range | 13.0 | 13.4 | 13.8 | % | ≥ 0 |
| FB span, low range over high range | 0.981 | 0.985 | 0.987 | | 0.9 to 1.1 |
| sign of dIB/dFB | -1 | -1 | -1 | | ≤ -0.5 |

The FB span from IB = 100 uA to 20 uA is 0.43 V at tt and moves from 0.37 V (ff_cold) to 0.52 V (ss_hot), as the transfer bench prints. A PFC voltage loop that you design around this block sees that change of gain.

## Sensitivities

The sensitivity bench drives the whole multiplier from its pins at mid-scale Iin, with FB held at VREF, which gives IB of 64.4 to 64.8 uA in the high range and 12.9 uA in the low range. IREF reaches Io by two paths. IB follows IREF through the transconductor's I_mid, and k falls as IREF rises, because OTA2's tail is mostly a square-law current of IREF·R_b. The bench splits k's share off by dividing Io by the measured Iin and IB at each IREF step. The supply figures step or modulate the VDD pin alone, with VMID and RANGE held at their own sources. The figures below come from `signoff sim signoff/multiplier.toml sensitivity --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at high_range=1,0`, with the core extracted. The bench is not part of `make check`, and no row holds these figures.

| change | range | min | typ | max | unit |
|---|---|---|---|---|---|
| of k per % of IREF | both | -1.10 | -1.04 | -0.98 | % |
| of IB per % of IREF | high | 0.990 | 0.991 | 0.993 | % |
| of IB per % of IREF | low | 0.988 | 0.990 | 0.992 | % |
| of Io per % of IREF | high | -0.036 | -0.016 | 0.005 | % FS |
| of Io per % of IREF | low | -0.036 | -0.017 | 0.005 | % FS |
| of Io per 100 mV of VMID | high | -0.021 | 0.013 | 0.036 | % FS |
| of Io per 100 mV of VMID | low | -0.020 | 0.014 | 0.036 | % FS |
| of Io per 100 mV of VDD, DC | high | -0.036 | -0.028 | -0.025 | % FS |
| of Io per 100 mV of VDD, DC | low | -0.034 | -0.028 | -0.025 | % FS |
| of Io per 100 mV of VDD ripple at 10 kHz | high | 0.025 | 0.028 | 0.036 | % FS |
| of Io per 100 mV of VDD ripple at 10 kHz | low | 0.025 | 0.028 | 0.035 | % FS |

The supply coupling is flat up to a few tens of kHz and rises above it, most in the low range, where it reaches 1.3 to 1.9 % FS per 100 mV at 3 MHz and 4.3 to 5.1 % FS at 10 MHz, the end of the ripple bench's sweep in `make check`. At 100 kHz and 1 MHz it is held by the rows supply_100k and supply_1m (Characteristics), from the ripple bench of `make check`, which the sensitivity bench repeats to the same figures. At a PFC stage's switching frequency of 100 kHz, 100 mV of ripple on VDD moves Io by 0.050 % FS or less, with VMID held or made as VDD/2, so ripple of that size needs no filter on the supply. A reference that drifts by 1 % moves Io at mid-scale by less than 0.04 % FS, because the rise of IB and the fall of k nearly cancel, while k alone moves by about 1.1 %. VMID's own coupling is in the next section.


## VMID

VMID is the core's signal ground. Iin returns to it through R, it is OTA1's reference input M, and the levels VL0 and VC of OTA2, OTA3 and the cascodes stand on it through a resistor string. The core follows it, so ripple on VMID moves the whole core together. Make VMID as VDD/2 from a buffer. A resistive divider stiff enough for the figures below would draw several mA, more than the whole IP.

| quantity | value |
|---|---|
| DC level | VDD/2 (the benches drive VDD/2 through 100 ohm) |
| source resistance | 1 kohm or less from DC to 10 MHz |
| current out of the pin into its source, Iin returned to VMID | 0.14 to 10.0 uA with FB at VREF, and -7.5 to 10.0 uA with IB on its clamp, over the Iin span |
| current out of the pin with Iin from elsewhere | the above plus Iin, up to 100 uA |

The current out of the pin is the string's 10 uA less the conveyor's X current, which OTA3 returns to M (vmid_pin bench, `signoff sim signoff/multiplier.toml vmid_pin --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at high_range=1,0 --out build/vmid_pin`, core extracted, outside `make check`). The benches return the IIN source's 10 Mohm and 2 pF to VMID, so Iin itself does not pass through the VMID source there.

OTA2's loop closes partly through the VMID source, because OTA3 returns its current to M and the string stands VL0 on it. The stability bench's broken-loop DC gain is 81 dB with 1 ohm of source resistance, 35 dB with 100 ohm and 16 dB with 1 kohm (tt, high range), while the closed loop keeps a phase margin of 64.6 to 67.8°, with a step undershoot of 9.3 % or less, and the VMID coupling at 100 kHz moves by 3.1 % or less between 1 ohm and 1 kohm (`signoff sim signoff/multiplier.toml stability ripple --corner tt --at high_range=1,0 --at rmid=1,100,1000 --out build/rmid`, core extracted, outside `make check`).

| coupling, Io per 100 mV of ripple | range | 1 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| on VMID alone, VDD held | high | 0.007 to 0.036 | 0.018 to 0.062 | 0.39 to 0.66 |
| the same | low | 0.008 to 0.036 | 0.017 to 0.047 | 0.02 to 0.62 |
| on VDD, VMID made as VDD/2 (rows supply_mid_100k and supply_mid_1m) | high | | 0.018 to 0.041 | 0.09 to 0.28 |
| the same | low | | 0.023 to 0.050 | 0.55 to 0.97 |
| on VDD, VMID held (rows supply_100k and supply_1m) | high | | 0.028 to 0.037 | 0.09 to 0.13 |
| the same | low | | 0.036 to 0.043 | 0.64 to 0.86 |

Figures are % FS over the five corners, from the ripple bench in `make check`, core extracted, with Iin at mid-scale and FB at VREF. A VMID made as VDD/2 carries half the supply ripple, and its coupling stays within the supply rows' limits at 100 kHz and 1 MHz. The margin at 1 MHz is thin, 0.97 % FS against 1 in the low range at ff_hot.

The IIN net's own capacitance is yours. Its pad, protection and wiring capacitance to VSS turns VMID ripple into input current, whatever the core does, so the rows leave it out and return the IIN source to VMID. The ripple bench adds 1 pF from IIN to VSS in a last run and prints the difference. Each pF adds 0.041 % FS per 100 mV of VMID ripple at 100 kHz in the high range and 0.20 % FS in the low range, and 0.39 and 1.9 % FS at 1 MHz (tt), and every corner lies within 2 % of these at 100 kHz and 6 % at 1 MHz. With VMID made as VDD/2, per 100 mV of VDD ripple, the share is half that. Keep the IIN net short, or return its capacitance to VMID.

![Io per 100 mV of ripple on VDD with VMID held, on VMID alone, and on VDD with VMID as VDD/2, against frequency](plots/ripple.png)

## Range pin

RANGE passes through a Schmitt trigger, so every pin voltage selects exactly one range. The staircase bench steps RANGE through its 1 kohm from 0 to VDD and back. RH switches on the way up at 65.6 to 68.7 % of VDD and on the way down at 31.3 to 34.4 % of VDD over the five corners (schematic of the bias block, doc/notes/range-pin.md). Over the staircase the settled Io stays within 0.079 % FS of the nearer range's own reading, the most at ss_hot on the step where RH switches, and the supply current stays at or under 0.650 mA (rows range_departure and range_idd in `make check`). Hold RANGE at a rail in operation, because between the thresholds the trigger draws 5 to 20 uA more.

## Gain trim

At start-up a gain trim sets k to k_nom = 1/(20·I_IREF) in the range that the RANGE pin selects, five times that in the low range, where I_IREF is the IREF pin's own current. It removes the spread of the process, the passives and mismatch. Offsets stay untrimmed. The trim moves the points where Y and YB sense the input string (doc/notes/gain-trim.md). Its logic is not built yet, so in this release the trim's inputs come from outside: the search below runs in a command bench that drives TEN, TPH, TINT, TRST and the code through 1 kohm with 10 ns edges and reads TCMP.

| quantity | value |
|---|---|
| code | 7 bits, TC6 to TC0; 64 is the mid-range code |
| R between Y and YB over the code, against its value at code 64 | 0.8655 to 1.1324 (high), 0.8657 to 1.1322 (low) |
| largest change of R between adjacent codes | 0.210 % of R at code 64 |
| k_trim at the codes of least and most gain, against its value at code 64, five corners | 0.862 to 0.870 and 1.128 to 1.136, both ranges |
| largest change of k_trim between adjacent codes, five corners | 0.218 % (high), 0.228 % (low) of k_trim at code 64 |
| smallest change of k_trim between adjacent codes over the mean change, five corners | 0.98 (high), 0.91 (low) |
| search | successive approximation, one two-phase comparison a bit, 20 us each |
| time from the first comparison to the last decision | 139.5 us |
| supply current while trimming, five corners | 0.44 to 0.49 mA (low range), 0.77 to 0.82 mA (high range) |

The figures of R come from the input network's block bench (`signoff sim signoff/multiplier.toml input_network_block --corner tt`, schematic). The figures of k_trim over the code come from the sweep of every code in `make check` (trim_sweep), and the time and supply current from the searches in the same run.

While TEN is high, IIN's current returns to VMID, the transconductor's output is parked, IOUT is disconnected from the conveyor, and test currents made from IREF take their places: Iin = +It or −It with It = 5·I_IREF, IB_test = 6·I_IREF and Iref = 3·I_IREF, each a fifth in the low range. In each comparison Io is integrated on a capacitor for 7 us at +It and, with the capacitor flipped, for 7 us at −It against Iref, so the offset cancels and TCMP reads high when k is under k_nom. The search keeps each trial bit while TCMP is high, so it ends on the largest code whose gain is under the target; Iref stands half a step of the code over 3·I_IREF, which centres the final gain on k_nom. Hold TEN low in operation, with the code the search found on TC6 to TC0.

| corner | range | final code | k_trim/k_nom − 1 | grid slope/k_nom − 1 | nonlinearity at the final code | supply current while trimming |
|---|---|---|---|---|---|---|
| tt | high | 64 | +0.093 % | −0.176 % | 0.227 % FS | 0.80 mA |
| ss_cold | high | 68 | −0.011 % | −0.443 % | 0.405 % FS | 0.81 mA |
| ss_hot | high | 70 | +0.005 % | −0.556 % | 0.340 % FS | 0.77 mA |
| ff_cold | high | 60 | +0.058 % | +0.225 % | 0.591 % FS | 0.82 mA |
| ff_hot | high | 68 | −0.080 % | −0.094 % | 0.346 % FS | 0.79 mA |
| tt | low | 64 | +0.057 % | −0.210 % | 0.226 % FS | 0.47 mA |
| ss_cold | low | 68 | −0.053 % | −0.482 % | 0.406 % FS | 0.48 mA |
| ss_hot | low | 70 | −0.026 % | −0.601 % | 0.359 % FS | 0.44 mA |
| ff_cold | low | 60 | +0.007 % | +0.194 % | 0.590 % FS | 0.49 mA |
| ff_hot | low | 69 | +0.074 % | +0.066 % | 0.342 % FS | 0.45 mA |

k_trim is the chord (Io(+It) − Io(−It))/((It+ − It−)·IB_test) at the final code from the currents that the bench measures on the test lines, and k_nom uses the IREF pin's measured current. The figures above come from `make check` (rows trim_gain, trim_gain_low, trim_grid, trim_nl_high and trim_nl_low at the five corners, trim_gain_mismatch over 30 samples at tt), schematic blocks with the core extracted. Over 30 mismatch samples at tt the searches ended on codes 53 to 70 (high) and 48 to 74 (low); k_trim/k_nom − 1 has a mean of −0.018 % and σ 0.422 % in the high range, so mean ± 3σ stays within −1.29 and +1.25 %, and a mean of −0.144 % and σ 0.551 % in the low range, whose mean − 3σ of −1.80 % misses the limit of ±1.5 % and stands in signoff/pending. At the mid-range code the untrimmed k lies within 0.988 to 1.009 of k_nom over the corners. With the integrator's Iref skewed by 10 % in the bench, the search at tt in the high range followed it to code 16 (−9.98 %) and code 111 (+9.96 %), 48 codes from the mid-range code, in a run made before the IOUT and IB switches became single PMOS devices and before Iref's half step (`signoff sim signoff/multiplier.toml trim_skew_low trim_skew_high --corner tt --at high_range=1`).

![k_trim against the code at tt, with the spread of the mid-range code over the corners](plots/trim_codes.png)

## Four-quadrant version

circuits/multiplier4q.sp delivers Io = k·Iin·(IBP − IBN) with Iin signed, for a PFC stage that senses the AC line unrectified or for power metering. It is built from the same leaf blocks as the multiplier: one bias block, so one Schmitt trigger selects the range of both conveyors, two transconductors, the second with FB and VREF swapped, one input network whose Y and YB drive both cores, and two tail mirrors, cores and output mirrors. The second output mirror takes GB on its A side, so it sinks k·Iin·IBN while the first sources k·Iin·IBP. Its pins are those of the multiplier without the trim's, and its input network is held at the mid-range code.

| pin | use in this version |
|---|---|
| IIN | signed sense current, -100 to 100 uA (high) or -20 to 20 uA (low), returned to VMID |
| FB, VREF | FB under VREF makes IBP larger than IBN and a positive product, FB over VREF a negative one |
| IOUT | sources or sinks Io into the next stage |
| VDD, VSS, VMID, IREF, RANGE | as for the multiplier |

IBP = I_mid + B·(i_REF − i_FB) and IBN = I_mid − B·(i_REF − i_FB). At FB = VREF each is 64.4 to 64.8 uA (12.9 uA low), so with each IB within its one-quadrant span IBP − IBN spans ±70 uA (±14 uA low).

| quantity | high range | low range |
|---|---|---|
| Iin | -100 to 100 uA | -20 to 20 uA |
| IBP − IBN | -70 to 70 uA | -14 to 14 uA |
| full scale FS4, Io at full-scale Iin and IBP − IBN | 35 uA | 7 uA |
| nominal k | 5000 1/A | 25000 1/A |

The rows below come from signoff/multiplier4q.toml in the same run, with both cores extracted and the other blocks as schematics. The grid benches drive the conveyor pair with bench sources about I_mid, IBP = I_mid + d and IBN = I_mid − d, each through 10 Mohm, and the supply and range benches drive the whole version from its pins. The feedthroughs are the largest change of Io along a line of the grid from its reading where the other input is zero. Min and max are over the five corners, and typ is tt.

| quantity | range | min | typ | max | unit | limit | netlist |
|---|---|---|---|---|---|---|---|
| nonlinearity, 21 × 17 signed grid | high | 0.364 | 0.364 | 0.441 | % FS4 | ≤ 1.5 | cores extracted |
| the same | low | 0.309 | 0.363 | 0.449 | % FS4 | ≤ 1.5 | cores extracted |
| corners of the grid with the sign of k·Iin·(IBP − IBN) | both | 4 | 4 | 4 | of 4 | all four | cores extracted |
| feedthrough of Iin at IBP = IBN | high | 0.0001 | 0.0013 | 0.012 | % FS4 | ≤ 0.5 | cores extracted |
| the same | low | 0.0001 | 0.0013 | 0.012 | % FS4 | ≤ 0.5 | cores extracted |
| feedthrough of IBP − IBN at Iin = 0 | high | 0.003 | 0.036 | 0.153 | % FS4 | ≤ 0.5 | cores extracted |
| the same | low | 0.002 | 0.035 | 0.150 | % FS4 | ≤ 0.5 | cores extracted |
| output at Iin = 0 and IBP = IBN, mean of 30 samples ± 3σ | high | -4.81 | | 4.63 | % FS4 | within ±8 | cores extracted, tt |
| the same | low | -5.14 | | 4.97 | % FS4 | within ±8 | cores extracted, tt |
| Io/Iin bandwidth at Iin = +50 uA and IBP − IBN = +35 uA | high | 2.44 | 3.35 | 4.11 | MHz | ≥ 1 | cores extracted |
| the same at +10 uA and +7 uA | low | 1.96 | 2.60 | 3.13 | MHz | ≥ 1 | cores extracted |
| supply current at Iin = 100 uA and IBP = 100 uA, tt | high | | 1.146 | | mA | ≤ 2.4 | cores extracted |
| settled Io over a RANGE staircase, from the nearer range | both | 0.0014 | 0.0023 | 0.0031 | % FS4 | ≤ 1 | cores extracted |
| model against the transistors, 21 × 17 signed grid, worse range | both | 0.010 | 0.018 | 0.053 | % FS4 | ≤ 0.5 | model, cores extracted |

Under mismatch the two cores differ, and the feedthroughs grow. Over the 30 samples at tt, mean ± 3σ of the Iin feedthrough is -3.08 to 2.82 % FS4 in the high range and -4.31 to 4.35 % FS4 in the low range, and that of the IBP − IBN feedthrough -2.82 to 2.28 and -2.70 to 2.53 % FS4. Their stretch window of ±2 % FS4 is missed. The offset over 300 samples is in doc/notes/offset.md.

model/multiplier4q.va is the version's Verilog-A model, which `make model` compiles into build/model/multiplier4q.osdi. One input resistor per range runs from iin to vmid, ibp and ibn are pins like the conveyor model's ib, and each range writes Io = f(Iin, IBP) − f(Iin, IBN) with f = k·Iin·IB·(1 + px·x + pxx·x² + pyy·y²) + a·y + b·√y, x = Iin/Iin,FS and y = IB/IB,FS, behind a single pole. The two cores share k and the polynomial terms, and each has its own offset terms. The model4q bench fits it at each corner on an 11 × 5 signed grid and compares it on the 21 × 17 grid (doc/notes/model-terms.md). It is fitted along IBP + IBN = 2·I_mid, which the transconductors hold.

![Io against signed Iin at five levels of IBP − IBN, both ranges, tt](plots/four_quadrant.png)

## Model

model/multiplier.va is a Verilog-A model of the conveyor for OpenVAF, and `make model` compiles it into build/model/multiplier.osdi. Its pins are those that the blocks around the conveyor see, so it can take the place of the conveyor instance of the multiplier, with the bias block and the transconductor kept as transistors, or be driven from your own IB source. The sign-off runs compare it with the transistors only from a bench IB source.

| pin | use |
|---|---|
| vdd, vss | supply, which sets the range threshold at VDD/2 |
| iin, vmid | input, a resistance rin from iin to vmid |
| ib | IB into the pin, which sits at vib + rib·IB |
| iout | Io out of the pin into the next stage |
| rh | range line, high range above VDD/2 (the conveyor's RH line or the RANGE pin) |

With x = Iin/Iin,FS and y = IB/IB,FS, each range writes

Io = k·Iin·(IB·(1 + p1·x + p2·y + p3·x·y) + dIB) + a·y + b·√y

behind a single pole. The offset a·y + b·√y scales with the tail current, as every offset of the circuit does, and √y is taken of a smooth max(y, 0) so that source stepping can pass y = 0. The model is continuous-time only.

The model bench fits every parameter at its corner from simulations of the transistors with the extracted core: the surface and the pins on an 11 × 5 DC grid that includes Iin = 0, and the pole from the -3 dB point of Io/Iin at mid-scale against its value at 100 Hz, where the decade under it must be flat within 0.1 dB. It writes the .model card into its run folder (build/signoff/multiplier/spec/model/CORNER/conveyor_fit.model), then compares the model with the transistors on the 21 × 17 grid. The high-range parameters from the run are listed below.

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| k | 5027 | 4929 | 5078 | 4929 | 5058 | 1/A |
| p1 | -0.0193 | -0.0207 | -0.0179 | -0.0198 | -0.0195 | |
| p2 | -0.0004 | 0.0085 | -0.0230 | 0.0291 | -0.0124 | |
| p3 | 0.0190 | 0.0171 | 0.0187 | 0.0192 | 0.0241 | |
| dIB | 0.57 | 1.01 | 0.37 | 0.85 | -0.002 | % of IB,FS |
| a | 0.051 | 0.071 | 0.119 | 0.029 | 0.018 | % FS |
| b | -0.098 | -0.089 | -0.147 | -0.102 | -0.135 | % FS |
| pole | 2.47 | 2.74 | 1.91 | 2.94 | 2.06 | MHz |
| rin | 711 | 853 | 1018 | 550 | 661 | ohm |
| vib | 1.569 | 1.782 | 1.483 | 1.557 | 1.261 | V |
| rib | 1836 | 1645 | 2404 | 1552 | 2309 | ohm |

The model's THD tracks the transistors' quasi-static THD within 4.4 dB at every corner, and is 4.4 dB optimistic at tt (doc/notes/model-terms.md). Both are worst at the corners where the OTA2 tail current is furthest from its balance with OTA3, ff_hot and ss_cold, and HD2 makes up almost all of it there (doc/notes/hd2.md). The model holds no mismatch, so its output at Iin = 0 is the mean offset only, and it does not model the supply current, the range pin's trigger or the transconductor.

## Area

The three-OTA core is drawn in common centroid (doc/notes/core-layout.md). Its cell is 228.12 × 163.84 um, 37375 um² (core.area_um2 of `signoff run signoff/core.toml` in the same run), with zero DRC errors and an LVS match.

The other blocks are drawn only as schematics, so their areas below are estimates. `make area` (scripts/area_estimate.py, here on the same run) sums the device area of each block, with MOS devices counted as their active area and resistors and MIM capacitors as their body. It then scales every block by one layout factor of 2.83, which is the drawn core's area over its own device area. Wiring between the blocks is not included. The tail mirror's figure is mostly its 6 pF and 1 pF MIM capacitors, which can sit over other circuitry, so its estimate likely reads high, as do the trim integrator's with its 20 pF integrating capacitor and the input network's with its 7.6 pF rail filter.

| block | cell area | from |
|---|---|---|
| core | 37375 um² | drawn layout |
| trim integrator | 51004 um² | estimate |
| input network | 29803 um² | estimate |
| output mirror | 18857 um² | estimate |
| tail mirror | 16448 um² | estimate |
| trim sources | 13580 um² | estimate |
| transconductor | 8786 um² | estimate |
| bias | 8622 um² | estimate |
| multiplier, total | 184475 um² (about 0.18 mm²) | drawn core and estimates |

![Layout of the core](plots/core_layout.png)

## Curves

The curves are drawn by `make plots` (scripts/plots.py) from the run folders of the same run. Each plot names its netlist in its corner.

![Io − k·Iin·IB against Iin at the worst corner, high range](plots/residual.png)

![Gain against IB at five corners, both ranges](plots/gain.png)

![Io/Iin response at mid-scale, both ranges](plots/response.png)

![Io against Iin, and the deviation from the fit at full-scale Iin](plots/linearity.png)

![The whole channel at tt](plots/channel.png)

![The model against the transistors at the worst corner](plots/model.png)

![IB against FB in both ranges](plots/transconductor.png)
