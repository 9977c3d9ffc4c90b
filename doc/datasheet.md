# zamar-mult current-reference multiplier

The multiplier delivers Io = k·Iin·IB from the IOUT pin into a next stage held at 1.5 V. Iin is the rectified-line sense current at the IIN pin. IB is set by the FB pin against VREF through a transconductor with a negative slope, so a high FB lowers Io. The RANGE pin selects one of two ranges, and every current at the pins scales by 1/5 in the low range while the core keeps one operating point.

All figures here were simulated in ngspice with the kit's PSP models, with the three-OTA core drawn and extracted (capacitance only) and every other block as its schematic, with junction areas computed by the models and estimated wire loads. They were made by one run of `make check` (`signoff run signoff/multiplier.toml`) unless a row says otherwise.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 3.0 to 3.6 V |
| temperature | -40 to 125 °C |
| VMID | VDD/2 |
| VREF | 1.5 V |
| IREF | 10 uA into the pin |
| IOUT load | next stage held at 1.5 V |
| corners simulated | tt (3.3 V, 27 °C), ss_cold (3.0 V, -40 °C, wcs passives), ss_hot (3.0 V, 125 °C, wcs), ff_cold (3.6 V, -40 °C, bcs), ff_hot (3.6 V, 125 °C, bcs) |

## Ranges

| quantity | high range | low range |
|---|---|---|
| RANGE | VDD | VSS |
| Iin | 0 to 100 uA | 0 to 20 uA |
| IB | 20 to 100 uA | 4 to 20 uA |
| full scale (FS), Io at full Iin and IB | 50 uA | 10 uA |
| nominal k | 5000 1/A | 25000 1/A |
| input resistor R | 497 ohm (R_H) | 2.49 kohm (5 R_H) |
| tail current of OTA1 | IB + 5 uA | 5·(IB + 1 uA) |

## Characteristics

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| nonlinearity, high range | 0.27 | 0.40 | 0.60 | 0.63 | 0.27 | % FS |
| nonlinearity, low range | 0.27 | 0.42 | 0.61 | 0.62 | 0.26 | % FS |
| gain k over nominal, high range | 1.017 | 1.179 | 0.935 | 1.036 | 0.828 | |
| k_low/k_high against 5 | -0.007 | -0.014 | 0.025 | -0.017 | 0.073 | % |
| Io/Iin bandwidth, high range | 2.89 | 3.04 | 2.33 | 3.40 | 2.56 | MHz |
| Io/Iin bandwidth, low range | 2.65 | 2.82 | 2.14 | 3.10 | 2.31 | MHz |
| OTA2 loop phase margin, worse range | 70.7 | 74.1 | 73.0 | 68.0 | 67.6 | deg |
| tail mirror loops, phase margin, worse loop and range | 68.9 | 69.0 | 69.8 | 67.6 | 69.8 | deg |
| whole-channel error | 0.35 | 0.37 | 0.56 | 0.61 | 0.43 | % FS |

The nonlinearity is the worst deviation of Io from the least-squares k·Iin·IB over a 21 × 17 grid of Iin and IB (5 % steps), in % of the range's FS, with Iin and Io taken as the currents measured at the pins. The whole-channel error is the same figure on a 1 ms transient with Iin a full-wave rectified 5 kHz sine of 100 uA peak and FB driven so that IB is a 1 kHz triangle from 20 to 100 uA.

| quantity | value | run |
|---|---|---|
| output offset at Iin = 0 and full-scale IB, \|mean\| + 3σ, high range | 5.10 % FS | 300 samples at tt, `signoff sim signoff/multiplier.toml offset --corner tt --samples 300` |
| the same, low range | 5.45 % FS | same run |
| the same over the 30 samples of the offset row, worse range | 4.27 % FS | `signoff run` |
| supply current, high range, full-scale Iin and IB, tt | 0.730 mA | `signoff run` |
| largest settled supply current while RANGE is stepped from 0 to VDD and back | 0.612 mA | `signoff run`, ff_cold |

## Transconductor

IB = I_mid + B·(i_REF − i_FB), with I_mid = 65 uA and B·T = 50 uA in the high range and 1/5 of both in the low range. The input pair is built from five slices, and the low range keeps one, so the FB span is the same in both ranges.

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| floor margin under 20 uA (4 uA), worse range | 21.7 | 22.0 | 22.3 | 20.8 | 21.3 | % |
| clamp margin over 100 uA (20 uA), worse range | 13.4 | 13.1 | 13.0 | 13.7 | 13.8 | % |
| FB span, low range over high range | 0.985 | 0.987 | 0.982 | 0.987 | 0.981 | |

The FB span from IB = 100 uA to 20 uA is 0.42 V at tt and moves from 0.37 V (ff_cold) to 0.52 V (ss_hot), as the transfer bench prints. A PFC voltage loop that you design around this block sees that change of gain.

## Curves

![Io against Iin, and the deviation from the fit at full-scale Iin](plots/linearity.png)

![IB against FB in both ranges](plots/transconductor.png)

![The whole channel at tt](plots/channel.png)

The plots are drawn by `make plots` from the data of the last `make check`.

## Range pin

RANGE passes through a Schmitt trigger, so every pin voltage selects exactly one range. The staircase bench steps RANGE through its 1 kohm from 0 to VDD and back, and RH switches on the way up at 65.6 to 68.7 % of VDD and on the way down at 31.3 to 34.4 % of VDD over the five corners (schematic of the bias block, doc/notes/range-pin.md). Hold RANGE at a rail in operation. Between the thresholds the trigger draws 5 to 20 uA more.

## Area

The three-OTA core is drawn in common centroid (doc/notes/core-layout.md). Its cell is 186.36 × 142.40 um, 26538 um² (core.area_um2 of `signoff run signoff/core.toml`). The other blocks are schematics only, and no area is given for them yet.

![Layout of the core](plots/core_layout.png)
