# Supply ripple through the trim taps' switches

## Failure

The first cut of the gain-trim taps (circuits/input_network.sp) put Y on a three-level tree of NMOS switches over the coarse taps and YB on a four-level tree over the fine taps, with one resistor as long as Y's source resistance between the fine tree and YB's range switch. In the low range at the mid-range code, Io then moved by 1.05 (tt), 1.14 (ss_hot) and 1.05 (ff_hot) % FS per 100 mV of VDD at 1 MHz with VMID held (supply_1m, limit 1), against 0.68, 0.86 and 0.76 with the twin that the taps replaced. At 100 kHz the same row read 0.090 % FS at tt against 0.036 (limit 0.1).

## Cause

Each on switch couples the ripple of its gate into its channel, about 40 fF for a 20 um device, and the current it injects flows out through the resistance between the switch and M. On the Y side that resistance is the string under the tap, about Y's whole source resistance, under every switch of the path. On the YB side the fine taps sit near M, and the matching resistor was above the switches, so the charge of the lower YB switches saw far less resistance than that of the Y switches. The bench's code sources made it worse and code-dependent: a code bit driven high from a ground-referenced source left its switches quiet while the complements, made by inverters on VDD, carried the ripple.

Regenerating both polarities of every bit from VDD made the paths take ripple on every on gate, and supply_1m rose to 1.22 at ss_hot.

## Fix

- Every fine tap reaches its leaf switch through its own copy of Y's source resistance at the mid-range code (xmdh0 to xmdh15, xmdl0 to xmdl15), so the switches of both paths stand above the same resistance.
- The code and enable buffers regenerate both polarities from VG, a rail filtered by 100 kohm and about 7.6 pF (a pole near 0.2 MHz). The code is static while the part runs, so the rail carries no DC current, and the search's 2 us of settling covers its recovery after a code change.

## Runs

Each line is `signoff sim signoff/multiplier.toml ripple --corner tt,ss_hot,ff_hot --at high_range=0` with the core extracted and the other blocks on their schematics, in % FS per 100 mV of VDD.

| taps | supply_1m tt / ss_hot / ff_hot | supply_100k tt | supply_mid_1m worst |
|---|---|---|---|
| twin, before the trim | 0.68 / 0.86 / 0.76 | 0.036 | 0.97 |
| one matching resistor above the fine tree, bits from the bench | 1.05 / 1.14 / 1.05 | 0.090 | 0.98 |
| the same, both polarities buffered from VDD | 1.13 / 1.22 / 1.13 | 0.100 | 1.02 |
| a matching resistor under each fine leaf | 0.88 / 1.02 / 0.91 | 0.068 | 0.97 |
| the same, buffers on the filtered rail | 0.66 / 0.85 / 0.71 | 0.050 | 0.90 |
