# Operating point of the standalone scripts

## Failure

With the tail servo in place, `make op` stopped at ff_cold: ngspice's operating point failed through gmin and source stepping and then through its transient fallback ('timestep too small', trouble with node iref_n). The same circuit converged in every signoff bench.

## Cause

signoff runs every deck with the options of signoff/multiplier.toml (method=gear reltol=1e-4), and the standalone scripts ran with ngspice's defaults. The same deck with those two options added converges at ff_cold. Which of the two options matters, and why the servo needs it, was not isolated.

## Fix

scripts/kit.py reads the options from signoff/multiplier.toml and writes them into every deck that `make op`, `make tail-ratio` and the other scripts run, so the scripts simulate as the benches do. `make op` converges at all five corners in both ranges.
