# zamar-mult current-reference multiplier

zamar-mult is the current-reference multiplier of a boost PFC controller, built in IHP SG13G2 with sg13_hv devices for a 3.0 to 3.6 V supply from -40 to 125 °C. It delivers Io = k·Iin·IB from the IOUT pin into a next stage held at 1.5 V. Iin is the rectified-line sense current at the IIN pin. IB is set by the FB pin against VREF through a transconductor with a negative slope, so a high FB lowers Io. The RANGE pin selects one of two ranges. Every current at the pins scales by 1/5 in the low range, while the core keeps one operating point. The product is formed by an electronically tunable second-generation current conveyor with three OTAs, and a Verilog-A model of the conveyor is delivered with it.

All figures here were simulated in ngspice with the kit's PSP models. The three-OTA core is drawn and extracted (capacitance only), and every other block is simulated as its schematic, with junction areas computed by the models and estimated wire loads. Unless a row says otherwise, the figures come from one run of `.ci/run` (`make check`, which runs `signoff run signoff/multiplier.toml`) on a clean clone with an empty HOME. In that run signoff/multiplier.toml and signoff/core.toml are SIGNOFF PASS, and the five configurations of the undrawn blocks are SIGNOFF OPEN, each with only its block's not-drawn row in signoff/pending. A figure marked model comes from the Verilog-A model, fitted at the same corner in the same run.

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IIN | current in | rectified-line sense current, 0 to 100 uA (high) or 0 to 20 uA (low), returned to VMID |
| FB | voltage in | voltage-loop feedback against VREF, a high FB lowers IB |
| VREF | voltage in | 1.5 V reference of the transconductor |
| VMID | voltage in | mid-rail reference at VDD/2, which sinks Iin and the conveyor's X current |
| IREF | current in | 10 uA bias reference |
| RANGE | logic in | VDD for the high range, VSS for the low range, held static |
| IOUT | current out | Io into a next stage held at 1.5 V |

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 3.0 to 3.6 V |
| temperature | -40 to 125 °C |
| VMID | VDD/2, driven through 100 ohm or less |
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
| input resistor R | 447 ohm (R_H) | 2.24 kohm (5 R_H) |
| tail current of OTA1 | IB + 5 uA | 5·(IB + 1 uA) |

## Characteristics

Min and max are taken over the five corners, and typ is the tt figure. The netlist column says what was simulated: the core extracted with the other blocks as schematics, the schematic alone where no core is in the bench, or the model.

| quantity | range | min | typ | max | unit | limit | netlist |
|---|---|---|---|---|---|---|---|
| nonlinearity, 21 × 17 grid | high | 0.260 | 0.260 | 0.572 | % FS | ≤ 1.5 | core extracted |
| nonlinearity, 21 × 17 grid | low | 0.260 | 0.260 | 0.565 | % FS | ≤ 2 | core extracted |
| gain k over nominal | high | 0.994 | 1.007 | 1.016 | | 0.8 to 1.2 (stretch) | core extracted |
| gain k over nominal | low | 0.993 | 1.007 | 1.017 | | | core extracted |
| k_low/k_high against 5 | both | -0.017 | -0.007 | 0.057 | % | within ±3 | core extracted |
| output at Iin = 0 and full-scale IB, mean of 30 samples ± 3σ | high | -3.81 | | 3.59 | % FS | within ±8 | core extracted, tt |
| the same | low | -4.86 | | 4.37 | % FS | within ±8 | core extracted, tt |
| Io/Iin bandwidth at mid-scale Iin and IB | high | 2.24 | 2.87 | 3.39 | MHz | ≥ 1 | core extracted |
| Io/Iin bandwidth at mid-scale Iin and IB | low | 2.05 | 2.60 | 3.05 | MHz | ≥ 1 | core extracted |
| OTA2 loop phase margin | high | 71.1 | 73.8 | 77.1 | deg | ≥ 60 | core extracted |
| OTA2 loop phase margin | low | 71.0 | 73.7 | 77.2 | deg | ≥ 60 | core extracted |
| tail mirror loops, phase margin, worse loop and IB end | high | 67.8 | 69.2 | 70.0 | deg | ≥ 60 | core extracted |
| tail mirror loops, phase margin, worse loop and IB end | low | 81.3 | 87.0 | 87.9 | deg | ≥ 60 | core extracted |
| whole-channel error | high | 0.315 | 0.346 | 0.581 | % FS | ≤ 3 | core extracted |
| supply current at full-scale Iin and IB, tt | high | | 0.754 | | mA | ≤ 1.2 | core extracted |
| supply ripple to Io at 100 kHz, per 100 mV on VDD | high | 0.030 | 0.033 | 0.042 | % FS | ≤ 0.1 | core extracted |
| the same | low | 0.042 | 0.047 | 0.057 | % FS | ≤ 0.1 | core extracted |
| supply ripple to Io at 1 MHz, per 100 mV on VDD | high | 0.13 | 0.15 | 0.21 | % FS | ≤ 1 | core extracted |
| the same | low | 0.61 | 0.65 | 0.83 | % FS | ≤ 1 | core extracted |
| Io 190 us after power-up, against the operating point | high | 1·10⁻⁶ | 5·10⁻⁶ | 1·10⁻⁵ | % FS | ≤ 0.5 | core extracted |
| the same | low | 2·10⁻⁷ | 2·10⁻⁶ | 3·10⁻⁶ | % FS | ≤ 0.5 | core extracted |
| model against the transistors, 21 × 17 grid | high | 0.131 | 0.150 | 0.157 | % FS | ≤ 0.5 | model, core extracted |
| model against the transistors, 21 × 17 grid | low | 0.139 | 0.153 | 0.164 | % FS | | model, core extracted |
| model's low-to-high gain ratio | both | 4.9992 | 4.9998 | 4.9998 | | 4.85 to 5.15 | model |
| model's dominant pole | high | 2.24 | 2.87 | 3.39 | MHz | ≥ 1 | model |
| model's dominant pole | low | 2.05 | 2.60 | 3.05 | MHz | ≥ 1 | model |
| THD of Io, 50 uA sine on 50 uA at full-scale IB | high | -75.8 | -75.8 | -56.6 | dBc | ≤ -50 (stretch) | model |
| quasi-static THD of the transistors' DC curve, same drive | high | -72.7 | -72.7 | -57.6 | dBc | | core extracted |

The nonlinearity is the worst deviation of Io from the least-squares k·Iin·IB over a 21 × 17 grid of Iin and IB (5 % steps), in % of the range's FS, with Iin, IB and Io taken as the currents measured at the pins. The whole-channel error is the same figure on a 1 ms transient with Iin a full-wave rectified 5 kHz sine of 100 uA peak and FB driven so that IB is a 1 kHz triangle from 20 to 100 uA. For the THD rows, min is the best figure and max the worst.

The offset rows are untrimmed. One run of 300 samples at tt (`signoff sim signoff/multiplier.toml offset --corner tt --samples 300`, core extracted) gave |mean| + 3σ of 5.11 % FS in the high range and 5.69 % FS in the low range (doc/notes/offset.md).

## Gain over temperature

OTA2's tail current mostly follows the mobility, as the transconductances of the three OTAs do, so k holds its value as the die warms after start-up. The gain drift bench sweeps the temperature from -40 to 125 °C inside one run, at each corner's process, supply and passives, on the conveyor with a bench IB at 20, 60 and 100 % of its span, and reads k from the step of Io between Iin = 0 and full scale. The figures come from `make check` with the core extracted. ss_cold and ss_hot share one sweep, as do ff_cold and ff_hot.

| quantity | range | min | typ | max | unit | limit |
|---|---|---|---|---|---|---|
| worst \|k(T)/k(27 °C) − 1\| | high | 1.30 | 1.47 | 1.59 | % | ≤ 3 |
| the same | low | 1.31 | 1.48 | 1.60 | % | ≤ 3 |
| k at 27 °C over nominal, full-scale IB | high | 1.005 | 1.008 | 1.013 | | |

![k against temperature at full-scale IB, each corner's process, supply and passives](plots/drift.png)

## Transconductor

IB = I_mid + B·(i_REF − i_FB), with I_mid = 65 uA and B·T = 50 uA in the high range and 1/5 of both in the low range. The input pair is built from five slices, and the low range keeps one, so the FB span is the same in both ranges. These rows come from the transfer bench, which holds the bias block, the transconductor and the tail mirror as schematics.

| quantity | min | typ | max | unit | limit |
|---|---|---|---|---|---|
| floor margin under 20 uA (4 uA), worse range | 20.8 | 21.7 | 22.3 | % | ≥ 0 |
| clamp margin over 100 uA (20 uA), worse range | 13.0 | 13.4 | 13.8 | % | ≥ 0 |
| FB span, low range over high range | 0.981 | 0.985 | 0.987 | | 0.9 to 1.1 |
| sign of dIB/dFB | -1 | -1 | -1 | | ≤ -0.5 |

The FB span from IB = 100 uA to 20 uA is 0.42 V at tt and moves from 0.37 V (ff_cold) to 0.52 V (ss_hot), as the transfer bench prints. A PFC voltage loop that you design around this block sees that change of gain.

## Sensitivities

The sensitivity bench drives the whole multiplier from its pins at mid-scale Iin, with FB held at VREF, which gives IB of 64.4 to 64.8 uA in the high range and 12.9 uA in the low range. IREF reaches Io by two paths. IB follows IREF through the transconductor's I_mid, and k falls as IREF rises, because OTA2's tail is mostly a square-law current of IREF·R_b. The bench splits k's share off by dividing Io by the measured Iin and IB at each IREF step. The supply figures step or modulate the VDD pin alone, with VMID and RANGE held at their own sources. The figures below come from `signoff sim signoff/multiplier.toml sensitivity --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at high_range=1,0`, with the core extracted. The bench is not part of `make check`, and no row holds these figures.

| change | range | min | typ | max | unit |
|---|---|---|---|---|---|
| of k per % of IREF | both | -1.11 | -1.06 | -1.00 | % |
| of IB per % of IREF | both | 0.988 | 0.991 | 0.993 | % |
| of Io per % of IREF | high | -0.037 | -0.020 | -0.003 | % FS |
| of Io per % of IREF | low | -0.038 | -0.021 | -0.003 | % FS |
| of Io per 100 mV of VMID | high | -0.139 | -0.077 | -0.031 | % FS |
| of Io per 100 mV of VMID | low | -0.138 | -0.076 | -0.030 | % FS |
| of Io per 100 mV of VDD, DC | high | -0.039 | -0.031 | -0.029 | % FS |
| of Io per 100 mV of VDD, DC | low | -0.038 | -0.031 | -0.029 | % FS |
| of Io per 100 mV of VDD ripple at 10 kHz | high | 0.029 | 0.031 | 0.039 | % FS |
| of Io per 100 mV of VDD ripple at 10 kHz | low | 0.029 | 0.031 | 0.038 | % FS |

The supply coupling is flat up to a few tens of kHz and rises above it, most in the low range, where it reaches about 2 % FS per 100 mV near 3 MHz. At 100 kHz and 1 MHz it is held by the rows supply_100k and supply_1m (Characteristics), from the ripple bench of `make check`, which the sensitivity bench repeats to the same figures. At a PFC stage's switching frequency of 100 kHz, 100 mV of ripple on VDD moves Io by less than 0.06 % FS, so ripple of that size needs no filter on the supply. A reference that drifts by 1 % moves Io at mid-scale by less than 0.04 % FS, because the rise of IB and the fall of k nearly cancel, while k alone moves by about 1.1 %.

![Io per 100 mV of VDD ripple against frequency, both ranges](plots/ripple.png)

## Range pin

RANGE passes through a Schmitt trigger, so every pin voltage selects exactly one range. The staircase bench steps RANGE through its 1 kohm from 0 to VDD and back. RH switches on the way up at 65.6 to 68.7 % of VDD and on the way down at 31.3 to 34.4 % of VDD over the five corners (schematic of the bias block, doc/notes/range-pin.md). Over the staircase the settled Io stays within 0.013 % FS of the nearer range's own reading, and the supply current stays at or under 0.643 mA. Hold RANGE at a rail in operation, because between the thresholds the trigger draws 5 to 20 uA more.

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
| k | 5036 | 4909 | 5188 | 4861 | 5164 | 1/A |
| p1 | -0.0236 | -0.0251 | -0.0226 | -0.0236 | -0.0241 | |
| p2 | -0.0033 | 0.0066 | -0.0276 | 0.0264 | -0.0205 | |
| p3 | 0.0229 | 0.0210 | 0.0240 | 0.0223 | 0.0300 | |
| dIB | 0.56 | 0.99 | 0.34 | 0.84 | -0.03 | % of IB,FS |
| a | 0.051 | 0.070 | 0.139 | 0.022 | 0.033 | % FS |
| b | -0.112 | -0.096 | -0.174 | -0.116 | -0.172 | % FS |
| pole | 2.87 | 3.26 | 2.24 | 3.39 | 2.32 | MHz |
| rin | 784 | 935 | 1100 | 614 | 726 | ohm |
| vib | 1.570 | 1.783 | 1.484 | 1.558 | 1.261 | V |
| rib | 1837 | 1650 | 2407 | 1553 | 2310 | ohm |

The model's THD tracks the transistors' quasi-static THD within 3.1 dB at every corner, and is 3.1 dB optimistic at tt (doc/notes/model-terms.md). Both are worst at ff_hot, where the OTA2 tail current is lowest, and HD2 makes up almost all of it there. The model holds no mismatch, so its output at Iin = 0 is the mean offset only, and it does not model the supply current, the range pin's trigger or the transconductor.

## Area

The three-OTA core is drawn in common centroid (doc/notes/core-layout.md). Its cell is 186.36 × 142.40 um, 26538 um² (core.area_um2 of `signoff run signoff/core.toml` in the same run), with zero DRC errors and an LVS match.

The other blocks are drawn only as schematics, so their areas below are estimates. `make area` (scripts/area_estimate.py, here on the same run) sums the device area of each block, with MOS devices counted as their active area and resistors and MIM capacitors as their body. It then scales every block by one layout factor of 3.12, which is the drawn core's area over its own device area. Wiring between the blocks is not included. The tail mirror's figure is mostly its 6 pF and 1 pF MIM capacitors, which can sit over other circuitry, so its estimate likely reads high.

| block | cell area | from |
|---|---|---|
| core | 26538 um² | drawn layout |
| tail mirror | 18114 um² | estimate |
| output mirror | 13581 um² | estimate |
| transconductor | 9677 um² | estimate |
| bias | 9419 um² | estimate |
| input network | 818 um² | estimate |
| multiplier, total | 78146 um² (about 0.078 mm²) | drawn core and estimates |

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
