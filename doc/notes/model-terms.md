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
