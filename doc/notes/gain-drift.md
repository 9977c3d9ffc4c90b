# Gain over temperature

## Failure

With OTA2's tail IB2 a fixed copy of IREF, k fell as the temperature rose. The gain drift bench (benches/gain_drift.sp), which sweeps the temperature from -40 to 125 °C inside one run on the conveyor with a bench IB, read k(-40 °C)/k(27 °C) = 1.093 and k(125 °C)/k(27 °C) = 0.866 at tt with full-scale IB, a worst drift of 13.4 % in both ranges and 13.3 to 13.5 % at the other corners (`signoff sim signoff/multiplier.toml gain_drift --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at high_range=1,0`, core extracted, before the fix). At 27 °C the process and rppd corners moved k from 0.955 (ff) to 1.081 (ss) of nominal, and the gain stretch row left its window at two crossing corners (doc/notes/crossings.md, first circuit).

## Cause

k = 2·KT·R with KT following gm1·gm3/(gm2·IB). The degenerated OTA1 and OTA3 pairs make gm1·gm3 follow the mobility only weakly, while gm2, on an undegenerated pair with a fixed tail, follows √(μCox·IB2). As μ falls with temperature, gm2 falls less than gm1·gm3, so k falls.

## Fix

IB2 now follows the mobility. In the bias block, IREF/2 from the quiet PMOS line flows through R_b (60 kohm of rppd) into a wide NMOS diode that replicates a threshold, and the square-law device xmsq, of the same length, has its gate at the top of R_b. Its drain current, about μCox·(IREF·R_b/2)², is mirrored 1:1 onto TAIL2 through the existing VCP cascode. The chain is open from IREF, with no loop, so it needs no start-up circuit, and the startup row shows the power-up settling at every corner.

The plan proposed a blend of about 0.7 square-law current and 0.3 fixed copy, because an ideal square-law current over-corrected in a review deck. In transistors the generator's current falls less than μ does, to 0.77 of its 27 °C value at 125 °C at tt. Tuning runs on the conveyor with a bench IB (scratch decks at tt, ss and ff, 3 V, 3.3 V and 3.6 V, full-scale IB) gave:

| tail law at tt, 27 °C | k(-40)/k(27) | k(125)/k(27) | worst drift, three processes | k at 27 °C over the processes |
|---|---|---|---|---|
| fixed 20 uA (the first circuit) | 1.093 | 0.866 | 13.5 % | ±6.2 % |
| 5 uA fixed + 9 uA square-law | 1.025 | 0.948 | 5.7 % | not taken |
| 14 uA square-law | 0.991 | 1.008 | 0.9 % | ±0.6 % |
| 20 uA square-law, the design | 0.989 | 1.006 | 1.2 % | ±0.4 % |

The square-law current alone is therefore the design, at 20 uA so that k at tt and 27 °C stays at its nominal. R_b is rppd like the input network's R, and a high resistance raises IB2, which works against the rise of k with R.

## Result

From `signoff run signoff/multiplier.toml` with the core extracted, gain_drift is 1.30 to 1.60 % over the five corners and both ranges (limit 3 %), the worst at ss in the low range at 20 % IB, and the gain stretch row is 0.994 to 1.016. k now falls as IREF rises, by 1.00 to 1.11 % per % of IREF, while IB rises by 0.99 % per %, so Io at mid-scale falls by only 0.003 to 0.038 % FS per % of IREF (sensitivity bench at the five corners, both ranges).

IB2, the current of the TAIL2 diode, now spans 14.0 uA (ff_hot) to 26.5 uA (ss_cold) in the tuning decks. OTA2's phase margin stays 71.0° or more, and the bandwidth, offset and nonlinearity rows hold. The THD stretch row's worst moved from -67.1 dBc (ss_cold) to -56.6 dBc at ff_hot, where IB2 is lowest, and still meets its -50 dBc. The quasi-static THD on transistors there is -57.6 dBc, almost all of it HD2 (doc/notes/model-terms.md). doc/notes/hd2.md isolates the cause. One sixteenth of IB2 is now a fixed copy of IREF, and OTA2's tail is cascoded (doc/notes/vmid-ripple.md), which together move the worst gain drift to 1.75 % at the corners (ff, low range) and 2.95 % at the worst crossing (ss, 3.0 V, bcs passives). With the four-quadrant sizes (doc/notes/offset.md) it is 1.77 % at the corners in `make check` and 2.97 % at the same crossing in `make crossings`.
