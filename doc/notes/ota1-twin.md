# OTA1's gate twin

## Failure

The four-quadrant version needs a smaller offset from each core (doc/notes/offset.md), and OTA1's pair is the largest single share of it. With the pair grown from 500 to 2000 um² a device, the degeneration resistors grown with it and the output mirror's NMOS units at twice their area, the rows on VMID ripple failed. At ss_cold in the low range Io moved by 0.24 % FS per 100 mV of VDD at 100 kHz and by 2.4 at 1 MHz with VMID made as VDD/2, against 0.1 and 1 (supply_mid_100k, supply_mid_1m). The supply rows with VMID held stayed within their limits.

## Cause

Y returns to M through the selected resistor (R_H, 425 ohm, or R_L, 2125 ohm), while the M-side gate of the pair sits on M itself. When VMID moves, the Y-side gate draws its charging current through that resistor, so Y lags M by the drop. OTA1 reads the lag as an input current, as it reads the IIN net's own capacitance (G12 of the design review). Four times the gate area gave four times the current. The capacitor xcn on OTA1's diode side, which feeds VL the current that VL's gates draw, could not cancel it. The two currents follow the corners differently, so each size of xcn that helped one corner hurt another.

Without the larger degeneration resistors the coupling stayed the same, so the pair's gates alone carry it.

## Fix

The M-side gate now takes YB, the top of a twin of the selected resistor. The twin (xrht and xrlt1 to xrlt5 in circuits/input_network.sp) is a copy of R_H and the five R_L units with their own sense switches and a copy of the steering switches whose pin side is left on the twin. It carries only OTA1's gate current, so YB lags M as Y does, and the lag appears as common mode. The copy of the steering switches couples the RH and RL lines into the twin as the real switches couple them into the string, which took 0.04 % FS off the supply row at 1 MHz. xcn was then sized again, to 30 um (about 1.4 pF).

The twin costs six rppd strips, eight small switches and one port on the core and the input network. It carries no DC current, so it adds no offset.

## Attempts

Each line comes from `signoff sim signoff/multiplier.toml ripple --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at high_range=1,0 --schematic`, with the grown OTA1 pair. Figures are the worst over the corners and ranges run, in % FS per 100 mV of VDD. Lines that name no corners ran tt, ss_cold and ff_hot only, and the one at 19 um ran ss_cold and ff_hot.

| circuit | xcn side | supply_1m | supply_mid_100k | supply_mid_1m |
|---|---|---|---|---|
| no twin | 23.5 um | 0.73 | 0.242 | 2.41 |
| no twin | 19 um | 0.77 | 0.178 | 1.80 |
| no twin | 15 um | 0.79 | 0.133 | 1.36 |
| no twin | 11 um | 0.81 | 0.100 | 1.03 |
| no twin, five corners | 7 um | 0.93 | 0.131 | 1.19 |
| no twin, five corners | none | 0.94 | 0.147 | 1.31 |
| twin, five corners | 23.5 um | 1.06 | 0.077 | 1.21 |
| twin, five corners | 28 um | 0.99 | 0.054 | 0.87 |
| twin with steering copies, five corners | 28 um | 0.95 | 0.054 | 0.87 |
| twin with steering copies, five corners | 32 um | 0.88 | 0.149 | 1.34 |
| twin with steering copies, OTA2 grown, lead 12.5 kohm, five corners | 30 um | 0.98 | 0.054 | 0.91 |

The last line is the circuit before its lead resistor went to 8.4 kohm (doc/notes/op-convergence.md), on its schematic. The present circuit, core extracted, reads 0.86, 0.050 and 0.97 in `make check`. Growing OTA1's load and OTA3's pair as well brought supply_1m to 1.29 and supply_mid_1m to 1.99 at xcn of 28 um, and no size of xcn from 28 to 42 um met every row, so those two stay at their one-quadrant sizes (doc/notes/offset.md).

## Since the gain trim

The gain trim's taps replaced the twin (doc/notes/gain-trim.md). YB now takes a fine tap on the divider next to M, and each fine tap reaches YB's switches through its own copy of Y's source resistance at the mid-range code, which keeps the lag of the two gates alike as the twin did (doc/notes/trim-tap-ripple.md).

