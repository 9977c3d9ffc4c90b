# Operating point of the standalone scripts

## Failure

With the tail servo in place, `make op` stopped at ff_cold: ngspice's operating point failed through gmin and source stepping and then through its transient fallback ('timestep too small', trouble with node iref_n). The same circuit converged in every signoff bench.

## Cause

signoff runs every deck with the options of signoff/multiplier.toml (method=gear reltol=1e-4), and the standalone scripts ran with ngspice's defaults. The same deck with those two options added converges at ff_cold. Which of the two options matters, and why the servo needs it, was not isolated.

## Fix

scripts/kit.py reads the options from signoff/multiplier.toml and writes them into every deck that `make op`, `make tail-ratio` and the other scripts run, so the scripts simulate as the benches do. `make op` converges at all five corners in both ranges.

## Whole-multiplier decks at tt

After the tail mirror's drain regulation replaced the servo on TAIL (doc/notes/tail-servo.md), the only decks that still reach ngspice's transient operating point are the startup deck in the high range and the range staircase, both at tt. With the first circuit's plain inverters in place of the Schmitt trigger on RANGE, the startup deck converges directly, so the trigger's positive feedback is what the homotopy fails on. RANGE sits at a rail in both decks, where the trigger has one stable state. The startup bench compares that operating point with the end of a 190 us power-up transient and finds it within 0.0003 % FS, and the staircase reads every figure from settled steps of its transient, so neither figure rests on an unsettled fallback.
