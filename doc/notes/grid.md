# Grid of the linearity bench

## Failure

The linearity bench swept Iin in 11 steps and IB in 5 (an 11 × 5 grid, IB in 20 uA steps). At ss_hot it read 1.03 % FS in the high range, while a 21 × 17 grid (both currents in 5 % steps) of the same circuit read 1.31 % FS, and 1.03 against 1.32 % FS in the low range.

## Cause

The gain of that circuit dropped sharply between IB = 80 and 100 uA at ss_hot (the tail-mirror tilt of doc/notes/tail-servo.md). The coarse grid put only one IB level on the bend, so the least-squares k weighted it little and the worst residual fell between grid lines.

## Fix

The linearity and ratio benches sweep 21 × 17 points (`dc vgrid_x 0 1 0.05 vgrid_y 0.2 1 0.05`), so that no bend of the gain against IB falls between levels. Both grids below come from `signoff sim signoff/multiplier.toml linearity --corner C` on the schematic of the circuit before the tail servo, the 11 × 5 figure with the old deck.

| corner | high, 11 × 5 | high, 21 × 17 | low, 11 × 5 | low, 21 × 17 |
|---|---|---|---|---|
| tt | 0.64 | 0.63 | 0.65 | 0.64 |
| ss_cold | 0.79 | 0.78 | 0.81 | 0.80 |
| ss_hot | 1.03 | 1.31 | 1.03 | 1.32 |
| ff_cold | 0.57 | 0.58 | 0.59 | 0.60 |
| ff_hot | 0.35 | 0.40 | 0.37 | 0.43 |

Figures in % FS. Only ss_hot moved by more than 0.05 % FS, because only there the gain bends inside the span.

## Size and span check

The linearity and ratio commands fit whatever rows a grid file holds, so a cut file once passed with a smaller figure (the first 60 rows of a tt high-range grid read 0.172 % FS and a gain ratio of 1.012, against 0.260 and 1.007 for the whole grid). Both commands now take the sweep's counts from the post line (`--grid 21 17`, and `--grid 11 5` for the core_block bench) and fail unless the file holds exactly that many points, Iin runs from 0 to full scale and IB from the bottom to the top of its span, each within 1 % of the top.
