# VMID ripple

## Failure

The resistor string that stands VL0 and VC on VMID (doc/notes/supply-ripple.md) made VMID the core's signal ground: Y returns to it through R, M is the pin itself, and OTA2's and OTA3's reference VL0 stands on it. Ripple on VMID should then move the whole core together and leave Io alone. It did not. The ripple bench (benches/ripple.sp) now puts 1 V of AC on the VMID source alone with VDD held, and then 1 V on VDD with 0.5 V in phase on VMID, which is what a VMID made as VDD/2 by a buffered divider gives. On the circuit as it was, with the core extracted, at tt, Iin at mid-scale and FB at VREF, Io moved by 1.35 (high range) and 1.23 (low) % FS per 100 mV of VMID at 100 kHz and by 12.7 and 11.5 at 1 MHz. With VMID made as VDD/2 it moved by 0.69 and 0.65 % FS per 100 mV of VDD at 100 kHz and by 6.4 and 6.1 at 1 MHz, against the rows supply_mid_100k (0.1) and supply_mid_1m (1). At 1 kHz the VMID coupling was already 0.077 % FS per 100 mV, so part of it reached down to DC.

## Cause

OTA3 converts VL − VL0 into Io, so anything that lets VL lag VL0 when both should follow VMID appears at the output. Three paths were found.

1. OTA2's compensation (xcc with its lead resistor xrcc) returned to VSS. At 1 MHz its 2 pF drew current from VL that OTA2 could supply only through an error on VL. With xrcc's foot on M the VMID coupling at tt in the high range (schematic) fell from 1.35 to 0.34 % FS per 100 mV at 100 kHz and from 12.7 to 3.2 at 1 MHz, and OTA2's phase margin stayed at 71.7 deg.
2. The rest of the AC path is the gate capacitance of xm3a and xm2b on VL. Their sources follow the gates at about 0.81, not 1, because of the body effect, so each gate draws the current of about 0.35 pF when VMID moves. Sense sources in a copy of the run (tt, high range, schematic, foot on M) read 0.44 uA/V into those gates at 100 kHz, about 0.7 pF, and OTA2's output had to supply 0.39 uA/V of it.
3. The DC part came from OTA2's tail. Its drain t2 follows VL0 at about 0.8, and its output conductance moved IB2 by 2.03 uA/V of its 44.7 uA at 1 kHz, 4.5 % per volt. gm2 then moved by 2.3 % per volt, and so did VL − VL0 and k.

The hold tests below were made on copies of the ripple runs (schematic, tt, high range, foot on M), each with 1 uF added from one node of the core to the node it should follow. Holding VL to VL0 removed nearly all of the coupling, DC included, so every path found acts through VL − VL0. Holding VL to M made it worse, because VL0 itself lags M by 1.3 % at 100 kHz and 13 % at 1 MHz through the string's 22 kohm, which OTA3 rejects as common mode only while VL follows VL0. TAIL and TAIL2 held to VSS changed nothing.

| node held | to | VMID alone, 1 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| none | | 0.076 | 0.338 | 3.19 |
| VL | VL0 | 0.010 | 0.022 | 0.111 |
| VL | M | 0.062 | 1.17 | 11.1 |
| TAIL | VSS | 0.076 | 0.375 | 3.23 |
| TAIL2 | VSS | 0.076 | 0.338 | 3.19 |

Figures are Io in % FS per 100 mV of VMID.

## Attempts

Each attempt was run with `signoff sim signoff/multiplier.toml ripple --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at high_range=1,0`, on the schematic (`--schematic`) unless it says extracted. Figures are the worst over the corners and ranges, in % FS per 100 mV of VDD with VMID made as VDD/2.

| attempt | supply_mid_100k | supply_mid_1m | outcome |
|---|---|---|---|
| 0. As found, foot on VSS, extracted, tt only | 0.69 | 6.4 | Missed. |
| 1. xrcc's foot on M | 0.24 | 2.16 | Missed. The supply rows moved too, supply_1m to 0.98 at ss_hot in the low range. |
| 2. Attempt 1, and an ideal 0.8 pF from d1b to VSS, added to copies of the attempt 1 runs | 0.11 | 0.48 | 100 kHz missed at ss_cold, where the DC part (0.138 % FS per 100 mV of VMID at 1 kHz) dominated. 0.5 to 1.1 pF on s1b changed almost nothing, because the source node's current divides between both halves of OTA1. |
| 3. Attempt 2 with OTA2's tail cascoded on the NB line and 0.68 pF (21 um cmim) on d1b | 0.083 | 0.70 | Met. The VMID coupling at 1 kHz fell to 0.010 to 0.040. |
| 3, extracted | 0.086 | 0.78 | Met. The extraction adds wiring on VL, so the high range was now under-compensated (0.175 % FS per 100 mV of VMID at 100 kHz, ff_hot). |
| 4. 0.85 pF (23.5 um cmim) on d1b, extracted | 0.058 | 0.43 | The design. 22.5 um gave 0.070 and 0.57. |

The best capacitor differs between the ranges: the high range wants more than the low range, for a cause that was not isolated. The value is the one that balances the two ranges on the extracted core. The kit's cmim PCell fails its own TopVia1 enclosure at some sizes (24 um), so the size is one that the PCell draws cleanly.

## Fix

- xrcc returns to M, so the compensation capacitor moves with the core.
- xcn, a 0.85 pF cmim from d1b to VSS (1.4 pF since OTA1's pair grew, doc/notes/ota1-twin.md), draws through the diode side of OTA1's load the current that VL's gates draw when VMID moves, and the load's copy delivers it into VL. d1b follows VC, and VC follows VMID through the string, so the capacitor sees the same step as VL.
- xm2tc, an NMOS cascode of w/l 120 on the NB line (the IREF pin's diode line), holds OTA2's tail drains 109 mV or more over their Vdsat at every corner, with the cascode itself 120 mV or more over its own (`make op`), so IB2 no longer follows t2. The cascode lowered IB2 for a given TAIL2 line by about 4.5 %, because the tail drains now sit under the TAIL2 diode's Vgs, and the IB2 generator was tuned again with the second-harmonic work (doc/notes/hd2.md).

The core's layout carries all three. The cascode sits at the right end of the OTA2 row, its gate on a new NB port, and xcn sits above xcc with its bottom plate on d1b and its top plate on the ring.

## Result

From `make check` with the core extracted, after the second-harmonic work had lowered R_H to 425 ohm (doc/notes/hd2.md), in % FS per 100 mV, worst over the corners and both ranges:

| run | 1 kHz | 100 kHz | 1 MHz |
|---|---|---|---|
| VDD alone, VMID held (rows supply_100k and supply_1m) | | 0.050 | 0.76 |
| VMID alone, VDD held (printed) | 0.037 | 0.121 | 1.38 |
| VMID made as VDD/2 (rows supply_mid_100k and supply_mid_1m) | | 0.058 | 0.49 |

With the four-quadrant sizes and OTA1's gate twin (doc/notes/ota1-twin.md), the same rows read 0.043 and 0.86 with VMID held and 0.050 and 0.97 with VMID made as VDD/2, and VMID alone moves Io by 0.036, 0.062 and 0.66 at 1 kHz, 100 kHz and 1 MHz. The README gives the rows, the datasheet the figures at each corner, and doc/plots/ripple.png the curves.

One DC path is left. At ff_hot the VMID coupling at 1 kHz was 0.039 % FS per 100 mV (0.037 in the run above, 0.036 with the four-quadrant sizes), and holding VL to VL0 left 0.032 of it (schematic). Sense sources at ff_hot in the high range put it in OTA3's tail, whose current falls by 1.0 % per volt of VMID. The tail mirror holds its units' drains at T1, which follows VMID as t3 does, but the two tails sit at different voltages (0.53 and 0.82 V at tt), where their output conductances differ. It was not mended, because the tail row's common centroid and OTA1's headroom fix the tails' length and leave no room for a cascode on OTA1's tail, and the rows hold with margin.

## What VMID must be

OTA2's loop closes partly through VMID's source: the stability bench's broken-loop DC gain is 81 dB with 1 ohm, 35 dB with 100 ohm and 16 dB with 1 kohm (tt, high range). The closed loop hardly depends on it: the phase margin is 67.7, 67.4 and 64.6° and the step undershoot 9.3, 8.1 and 0.0 %, and the VMID coupling at 100 kHz moves by 1.4 % (high range) and 3.1 % (low range) between 1 ohm and 1 kohm (`signoff sim signoff/multiplier.toml stability ripple --corner tt --at high_range=1,0 --at rmid=1,100,1000 --out build/rmid`, extracted, with the four-quadrant sizes). The datasheet gives the requirement.
