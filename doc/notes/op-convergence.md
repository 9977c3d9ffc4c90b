# Operating point of the standalone scripts

## Failure

With the tail servo in place, `make op` stopped at ff_cold: ngspice's operating point failed through gmin and source stepping and then through its transient fallback ('timestep too small', trouble with node iref_n). The same circuit converged in every signoff bench.

## Cause

signoff runs every deck with the options of signoff/multiplier.toml (method=gear reltol=1e-4), and the standalone scripts ran with ngspice's defaults. The same deck with those two options added converges at ff_cold. Which of the two options matters, and why the servo needs it, was not isolated.

## Fix

scripts/kit.py reads the options from signoff/multiplier.toml and writes them into every deck that `make op`, `make tail-ratio` and the other scripts run, so the scripts simulate as the benches do. `make op` converges at all five corners in both ranges.

## Whole-multiplier decks at tt

After the tail mirror's drain regulation replaced the servo on TAIL (doc/notes/tail-servo.md), the startup deck in the high range and the range staircase, both at tt, still reached ngspice's transient operating point, and so did a DC sweep of Iin from 100 to 150 uA with FB at 1.0 V, which holds IB on its clamp (benches/clamp_sweep.sp). With the first circuit's plain inverters in place of the Schmitt trigger on RANGE, the startup deck converged directly, so the trigger was what the homotopy failed on. In the clamp sweep at tt the fallback's first point read 57.752 uA where the line through the next two points gave 57.723 uA, 0.057 % FS off. A fallback that does not settle can land much further off, and nothing in a deck tells you when it does.

### Cause

With RANGE at a rail, the middle node of the trigger's off stack (trip_p with RANGE at VDD, trip_n with RANGE at VSS) connects only to off devices. It was held by leakage alone, so Newton, gmin stepping and source stepping all failed on it.

### Fix

A long PMOS on PB feeds about 40 nA into trip_p and a long NMOS on the NB line draws about 60 nA from trip_n, some thousand times less than the switching currents, so the trigger's thresholds stay at 2.22 and 1.08 V at tt. The clamp sweep then converges directly, and its first point lies 0.002 to 0.015 % FS from the line over the five corners and both ranges (`signoff sim signoff/multiplier.toml clamp_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at high_range=1,0`). No deck of signoff/multiplier.toml, of the five block configurations or of signoff/core.toml reaches the fallback at any corner in either range, in the last whole run of each. signoff notes a fallback for decks only, so benches/runs.py fails a command bench (channel, supply, model, thd) whose ngspice log shows one.

## Mismatch samples after the four-quadrant sizes

Once OTA1's pair was grown and its M-side gate moved onto the gate twin (doc/notes/ota1-twin.md), a few mismatch samples of the offset decks reached the transient operating point: 1 of 60 in the one-quadrant offset row with the core extracted, and 2 to 3 of 60 in the four-quadrant offset row on the schematic. Each log named the same kind of node as singular before gmin stepping failed: an inner node of an rppd strip in the twin's R_L chain (xrlt3, xrlt4) and the node vcc between xcc and its lead resistor. Each of those nodes is reached by rppd strips alone. The kit's rppd is the three-terminal r3_cmc model, whose depletion term can take a strip's conductance towards zero when Newton's first steps put its ends far from the body, and such a node then has no other path.

Rerunning one failing sample with each change alone, over the 30 seeds of its deck, gave these counts of samples on the fallback.

| change | four-quadrant deck, high range | low range | one-quadrant deck |
|---|---|---|---|
| none, lead resistor 12.5 kohm | 2 | 1 | 1 |
| lead resistor 8.4 kohm (32 um) | 0 | 0 | 0 |
| lead resistor as two 24 um strips | 0 | | |
| OTA1's pair back at 500 um² | 0 | | |
| rshunt = 1e12 in the options | 0 | | |

The 8.4 kohm lead took the count to zero on the schematic, but the whole run with the core extracted still put one one-quadrant sample (sample 22 in the high range) on the fallback, with the same two nodes named. Every configuration now sets `rshunt=1e12` in its [spice] options, which puts 1 Tohm from every node to ground. It draws 1.7 pA from a node at mid-rail, which no figure shows to its fourth digit, and that sample then converged directly to the offset that its fallback had found (1.4906 % FS). The lead resistor stays at 8.4 kohm.
