# Supply ripple

## Failure

The ripple bench (benches/ripple.sp) puts 1 V of AC on VDD of the whole multiplier, with every pin source held, Iin at mid-scale and FB at VREF, and reads Io. On the first circuit at tt in the high range Io moved by 3.99 uA/V at 100 kHz and 37.9 uA/V at 1 MHz, which is 0.80 and 7.6 % FS per 100 mV against the rows' 0.1 and 1 % FS. The coupling rose at 20 dB a decade from about 1 kHz.

## Cause

VL0 and VC came from an rppd divider of VDD. VL follows VL0 only within OTA2's loop bandwidth, so above a few kHz OTA3's input saw the ripple on VL0 directly. Attempt 1 below, which took VL0 off the divider, cut the coupling at tt to 0.10 uA/V at 100 kHz and 0.75 uA/V at 1 MHz. Below that level several smaller paths add, and each fix uncovered the next.

## Attempts

Each attempt was run with `signoff sim signoff/multiplier.toml ripple --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at high_range=1,0` on the extracted core. Figures are the worst over the corners and ranges, in % FS per 100 mV.

| attempt | 100 kHz | 1 MHz | outcome |
|---|---|---|---|
| 1. VL0 = VMID + 0.22 V from a current into an rppd string on VMID, VC still on the divider | 0.104 (ss_hot, high) | not reached | Holding VC at ss_hot took the 10 kHz coupling from 0.568 to 0.004 uA/V, because the cascodes pass VC's ripple on when hot. |
| 2. VC = VMID + 0.77 V on the same string, the string's PMOS source cascoded on VCP | 0.044 | 1.15 (ss_hot, low) | The cascode sat in triode at the ss corners. At 1 MHz PB lags VDD by 16 mV per volt, because one PU diode's 1/gm drives the line's wiring, and the string's source carried that. |
| 3. Four PU diodes on PB, string source uncascoded | 0.03 | 0.79 (ss_hot, low) | Met, but the operating point then needed ngspice's transient fallback in many decks (28 of 60 offset runs at ss_cold), the startup deck at ss_cold settled 0.10 % FS away from its operating point, and the stability row failed at ss_cold. Not kept. |
| 4. PB back to one diode, the string fed from a short local diode line (vsp) of two PU units | 0.044 | 0.82 (ss_hot, low) | Met, with no fallback. |
| 4, after the square-law OTA2 tail (doc/notes/gain-drift.md) | 0.065 | 0.97 (ss_hot, low) | Met with 3 % to spare. IB2, and so OTA2's loop bandwidth, is lowest at hot corners. |
| 5. Attempt 4 with the tail mirror's follower drain cascoded onto VC | 0.057 | 0.83 (ss_hot, low) | The design. |

Hold tests on the circuit of attempt 4 with the new tail, at ss_hot in the low range at 1 MHz, placed 1 uF from a node to VDD (PMOS gate lines) or to VSS (other nodes). They took the 0.97 uA/V on Io down to 0.34 when the IB node was held, 0.47 with TAIL held and 0.73 with PB held. The transconductor's output current alone carried 0.98 uA/V, and with PB held that fell to 0.04 uA/V, so it comes from the I_mid sources on PB. The tail mirror's follower, whose drain sat on VDD, passed the ripple into TAILF through its output conductance. With its drain on an ideal source the coupling fell to 0.81 uA/V, and a 5 kohm and 10 pF filter in the drain, whose pole is at 3.2 MHz, left it at 0.96 uA/V. Four PB diodes again gave 0.88 uA/V and brought back the transient fallback in the ripple deck at tt, ss_cold and ff_cold.

## Fix

The bias block makes VL0 and VC from 10 uA into an rppd string on VMID, 22 kohm to VL0 and 55 kohm more to VC, which keeps the levels that the divider gave at 3.3 V and follows VMID as the divider did. The string and the OTA2 tail generator take their current from a short local diode line, vsp, of two PU units, whose wire load estimate is 10 fF against PB's 50 fF. The tail mirror's follower has its drain on an NMOS cascode whose gate is VC. `make op` shows the margins that result.

## Result

From `signoff run signoff/multiplier.toml` with the core extracted, supply_100k is 0.030 to 0.057 % FS per 100 mV and supply_1m 0.13 to 0.83 % FS per 100 mV over the five corners and both ranges, both worst in the low range. The largest path left at 1 MHz is PB's lag through the transconductor's I_mid sources, which matters most in the low range, where one 13 uA source carries I_mid. doc/plots/ripple.png gives the coupling against frequency.

Returning OTA2's compensation to M moved supply_1m to 0.98 % FS at ss_hot in the low range, and the changes that made the core follow VMID brought it back to 0.76 % FS (doc/notes/vmid-ripple.md, which also gives the present figures with VMID made as VDD/2). With the four-quadrant sizes `make check` reads 0.86 % FS there.
