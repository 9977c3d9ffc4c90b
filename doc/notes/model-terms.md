# Model surface terms

## Failure

The first model used the five-term surface Io = k·Iin·IB·(1 + p1·x + p2·y) + a·y + b·√y. It met the model row at every corner, but its THD did not track the transistors. At full-scale IB the transistors' DC curve is nearly straight, and its quasi-static THD is -67 to -79 dBc. The fitted p1·x term is a single curvature in x for every IB, which gave the model about -59 dBc at every corner, 7 to 19 dB worse than the circuit it stands for.

## Cause

The residual of the transistors from the best-fit product bows in x by about 0.1 % FS at y = 0.2 to 0.8 and by almost nothing at y = 1 (ss_hot). A curvature that varies with IB needs an x·y term. The gain part also holds an Iin term that does not scale with IB. It acts as a fixed current added to IB in the OTA tails, and the fit puts it between -0.02 % (ff_hot) and 0.99 % (ss_cold) of full-scale IB. With the x·y term alone, the model's THD moved to between -61.6 and -73.9 dBc. With the dIB term alone, it did not move at all.

## Fix

The model now writes

Io = k·Iin·(IB·(1 + p1·x + p2·y + p3·x·y) + dIB) + a·y + b·√y

and fits seven terms on the 11 × 5 grid. The table below compares both surfaces. They were refitted with numpy on the tables from `signoff sim signoff/multiplier.toml model` and `thd` at each corner (core extracted, high range). The error is the model row's figure on the 21 × 17 grid, and the THD is that of the fitted surface at full-scale IB with a 50 uA sine on a 50 uA offset.

| corner | five terms, error | five terms, THD | seven terms, error | seven terms, THD | transistors, quasi-static THD |
|---|---|---|---|---|---|
| tt | 0.191 % FS | -58.8 dBc | 0.148 % FS | -81.2 dBc | -76.2 dBc |
| ss_cold | 0.350 % FS | -59.7 dBc | 0.165 % FS | -67.1 dBc | -67.2 dBc |
| ss_hot | 0.174 % FS | -60.2 dBc | 0.129 % FS | -79.5 dBc | -78.7 dBc |
| ff_cold | 0.299 % FS | -58.7 dBc | 0.153 % FS | -79.3 dBc | -75.4 dBc |
| ff_hot | 0.167 % FS | -59.7 dBc | 0.121 % FS | -72.3 dBc | -67.1 dBc |

The seven-term model follows the transistors' THD within 5.3 dB and halves the worst model error. It is 5 dB optimistic at tt and ff_hot, and the transistors' distortion there is mostly second harmonic. The THD bench therefore prints the transistors' quasi-static THD beside the model's.

## After the square-law OTA2 tail

With OTA2's tail following the mobility (doc/notes/gain-drift.md), the refit by the model bench in `signoff run signoff/multiplier.toml` (core extracted) gives:

| corner | seven terms, error | seven terms, THD | transistors, quasi-static THD |
|---|---|---|---|
| tt | 0.150 % FS | -75.8 dBc | -72.7 dBc |
| ss_cold | 0.144 % FS | -59.7 dBc | -59.2 dBc |
| ss_hot | 0.131 % FS | -69.1 dBc | -71.0 dBc |
| ff_cold | 0.149 % FS | -69.9 dBc | -68.0 dBc |
| ff_hot | 0.157 % FS | -56.6 dBc | -57.6 dBc |

The model follows the transistors' THD within 3.1 dB at every corner. The transistors' distortion grew at ss_cold and ff_hot and is almost all second harmonic there (HD2 -59.2 and -57.6 dBc). The THD stretch row of -50 dBc still holds.

## After the core follows VMID

With OTA2's tail cascoded, one sixteenth of IB2 fixed and R_H at 425 ohm (doc/notes/vmid-ripple.md, doc/notes/hd2.md), the refit in `make check` (core extracted) gives:

| corner | seven terms, error | seven terms, THD | transistors, quasi-static THD |
|---|---|---|---|
| tt | 0.144 % FS | -78.0 dBc | -74.5 dBc |
| ss_cold | 0.138 % FS | -60.8 dBc | -60.3 dBc |
| ss_hot | 0.122 % FS | -76.4 dBc | -77.9 dBc |
| ff_cold | 0.149 % FS | -74.7 dBc | -72.2 dBc |
| ff_hot | 0.147 % FS | -59.1 dBc | -60.5 dBc |

The model follows the transistors' THD within 3.5 dB at every corner, optimistic at tt and 1.4 dB pessimistic at ff_hot.

## After the four-quadrant sizes

With OTA1's pair at 2000 um², OTA2's pair and load grown, the gate twin and the 8.4 kohm lead resistor (doc/notes/offset.md, doc/notes/ota1-twin.md), the refit in `make check` (core extracted) gives:

| corner | seven terms, error | seven terms, THD | transistors, quasi-static THD |
|---|---|---|---|
| tt | 0.144 % FS | -80.3 dBc | -75.9 dBc |
| ss_cold | 0.138 % FS | -61.1 dBc | -60.5 dBc |
| ss_hot | 0.123 % FS | -74.2 dBc | -75.6 dBc |
| ff_cold | 0.150 % FS | -75.8 dBc | -72.9 dBc |
| ff_hot | 0.149 % FS | -58.8 dBc | -60.0 dBc |

The model follows the transistors' THD within 4.4 dB at every corner, 4.4 dB optimistic at tt and 1.2 dB pessimistic at ff_hot.

## Four-quadrant version

The four-quadrant model writes Io = f(Iin, IBP) − f(Iin, IBN) with one core's output

f(Iin, IB) = k·Iin·IB·(1 + px·x + pxx·x² + pyy·y²) + a·y + b·√y

where x is signed. The two cores share k, px, pxx and pyy, and each has its own a and b, because the swap at the second output mirror negates the signal and not the quiescent offset. The benches hold IBP + IBN at 2·I_mid, so the one-quadrant terms in y and x·y cannot be told apart from k and px on the grid, and the model leaves them out. Note that the model is therefore fitted only along IBP + IBN = 2·I_mid, which the two transconductors keep.

Two terms are needed that the one-quadrant surface lacks. The term pxx·x² in the core makes the product odd-symmetric cubic in Iin, the compression that a one-sided Iin partly fitted out with px. The term pyy·y² gives IBP³ − IBN³ = (IBP − IBN)·(3·I_mid² + d²), so it follows a cubic bow in d = (IBP − IBN)/2. The table below gives the worst difference on the 21 × 17 grid for each set of terms, refitted with numpy on the 11 × 5 fit table of the transistors and compared on their 21 × 17 table. Both tables come from `signoff sim signoff/multiplier4q.toml model4q --corner CORNER` (core extracted, the other blocks schematic), high range. The low range differs by less than 0.01 % FS4.

| corner | k, px, offsets | with pxx | with pyy | with pxx and pyy |
|---|---|---|---|---|
| tt | 0.243 % FS4 | 0.171 % FS4 | 0.126 % FS4 | 0.011 % FS4 |
| ss_cold | 0.206 % FS4 | 0.155 % FS4 | 0.089 % FS4 | 0.007 % FS4 |
| ss_hot | 0.202 % FS4 | 0.112 % FS4 | 0.154 % FS4 | 0.016 % FS4 |
| ff_cold | 0.250 % FS4 | 0.183 % FS4 | 0.115 % FS4 | 0.007 % FS4 |
| ff_hot | 0.304 % FS4 | 0.212 % FS4 | 0.194 % FS4 | 0.051 % FS4 |

Further terms gain little against the 0.5 % FS4 of the model row. An Iin feedthrough (Iin and Iin·x, a gain difference of the two cores) lowers the worst difference by at most 0.021 % FS4 (ff_hot, to 0.031 % FS4), and a term in Iin·(IBP − IBN)·x·d to 0.021 % FS4 there, so the model has neither.

The model4q bench itself, which compares the compiled model with the transistors, gives these figures in the same runs:

| corner | model4q, worse range | pole, high range | pole, low range |
|---|---|---|---|
| tt | 0.018 % FS4 | 3.88 MHz | 3.55 MHz |
| ss_cold | 0.010 % FS4 | 4.36 MHz | 3.98 MHz |
| ss_hot | 0.017 % FS4 | 3.01 MHz | 2.78 MHz |
| ff_cold | 0.014 % FS4 | 4.59 MHz | 4.18 MHz |
| ff_hot | 0.053 % FS4 | 3.20 MHz | 2.94 MHz |

The poles are read at Iin = +50 uA and IBP − IBN = +35 uA (one fifth of both in the low range).
