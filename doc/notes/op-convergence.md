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
