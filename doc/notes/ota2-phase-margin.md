# OTA2 loop phase margin

## Failure

The first stability run gave a phase margin of 42.8 degrees at tt, with the loop crossing unity at 18.8 MHz, against a limit of 60 degrees. Ideal capacitors of 0.5, 1 and 2 pF on VL raised it only to 47, 52 and 60 degrees.

## Cause

OTA2's PMOS loads were w=40u l=5u, about 0.6 pF of gate each, at 20 uA. Their mirror pole sat near 15 MHz, and half of OTA2's signal current passes through it, so the pole-zero pair took its phase near the loop's crossing.

## Fix

The OTA2 loads are now w=24u l=3u at the same w/l, which moves the mirror pole to about 30 MHz, and a 2 pF cmim (36 x 36 um) sits on VL. The loop crosses at 7.3 MHz with 67.8 degrees at tt, and the worst corner is ff_cold with 65.4 degrees. The cap lowers the Io/Iin bandwidth from 3.0 to 2.8 MHz at tt in the low range. The smaller loads add to OTA2's offset, which the offset row includes.

## Bench

The first version of the stability bench started its sweep at 1 kHz and took the phase there as its reference. The loop's dominant pole lies near 1 kHz, so that reference was already -30 degrees and the margin read 98 degrees. The sweep now starts at 1 Hz.

Breaking the loop between VL and VLFB leaves a second loop closed, through OTA3's return into M, the VMID source's resistance and the string to VL0. The broken loop then has a pole in the right half-plane, and its phase reads ±180° at DC. The bench used to take the margin against the multiple of 360° nearest to that DC phase. With the compensation's foot on VL0 (a scratch copy of the core, schematic, tt, high range) the DC phase came out at +180° and that reading printed 406.5°, for a loop that had 46.5°.

The deck now writes each loop gain to a table, and `python3 -m measure loop` reads the margin as the distance of the phase at unity gain from ±180°, with the phase wrapped into (-180°, 180°]. It fails on a loop that never crosses unity. It also counts the turns of the loop gain around -1 and refuses a clockwise turn, because that leaves a closed-loop pole in the right half-plane whatever the open loop holds. A latch that reads a good margin by phase alone is refused this way. The counter-clockwise turn of the OTA2 loop is taken to stand for exactly one open-loop pole in the right half-plane.

A closed-loop step stands beside the margin, because it does not depend on the sign in which the loop is read. The deck steps 1 % of full-scale Iin into VL with every loop closed, at mid-scale Iin and full-scale IB. The undershoot is the largest excursion past the settled value on the far side from the peak excursion, in % of that peak. For a response that rises to its final value, this is the overshoot in % of the step. The ota2_step row holds it to 15 %.

| circuit | margin | crossing | step undershoot | settling to 1 % |
|---|---|---|---|---|
| core with the foot on VSS, extracted, tt, high range | 73.8° | 5.11 MHz | 6.4 % | 175 ns |
| core with the foot on VSS, schematic, tt, high range | 73.8° | 5.39 MHz | 6.7 % | 165 ns |
| foot on VL0, schematic, tt, high range | 46.5° | 8.60 MHz | 53 % | 168 ns |
| the design, foot on M, extracted, tt, high range | 71.3° | 5.10 MHz | 6.1 % | 163 ns |

The compensation's foot now returns to M (doc/notes/vmid-ripple.md). Over the five corners and both ranges in `make check`, with the core extracted, the margin was then 68.2° or more (ff_cold, low range), and the step undershoot at most 9.2 % (ff_cold, high range), settling within 196 ns. The present figures follow the four-quadrant sizes, below.

## Larger OTA2 and OTA3 pairs

Growing the OTA2 pair from w=20u l=5u to w=40u l=10u and the OTA3 pair from w=40u l=4u to w=64u l=6.4u for the offset (doc/notes/offset.md) kept gm2 but lowered the pair's fT about fourfold. The loop then crossed at 5.7 MHz with 59.7° at ff_cold in the low range, under the 60° limit (`signoff sim signoff/multiplier.toml stability --corner ff_cold`, schematic). A larger cmim alone needed about 48 × 48 um for 64° and took the low-range bandwidth at ss_hot from 2.29 to 1.99 MHz.

The 2 pF cmim then returned to VSS through about 4.2 kohm of rppd (w=1u l=16u), which put a zero near 19 MHz against the pair's phase lag. The worst margin was 67.0° (ff_hot, low range) and the low-range bandwidth at ss_hot 2.14 MHz, both on the schematic from the same benches.

## Four-quadrant sizes

For the four-quadrant version OTA2's pair grew to w=48u l=12u (576 um²) and its load to 143 um² (doc/notes/offset.md). The lead resistor is now 8.4 kohm (w=1u l=32u), which puts the zero near 9.5 MHz, and its foot returns to M. In `make check` with the core extracted the margin is 63.8° or more (ff_cold, high range), and the step undershoot is at most 12.8 % (ff_cold, high range), settling within 199 ns. At the crossing ff_3v6_cold_wcs the undershoot reaches 16.2 %, over the ota2_step row's 15 % (doc/notes/crossings.md).
