# NMOS cascode level across temperature

## Failure

`make op` showed the wide-swing cascodes of the output mirror's NMOS diodes (xndc1 to xndc5) in triode at the hot corners, -51 mV at ss_hot and -99 mV at ff_hot, while they had 110 to 240 mV at tt and at the cold corners.

## Cause

VCN came from a single NMOS diode of NU/5 on 5 uA. Its large overdrive rises with temperature faster than the threshold falls, so VCN rose by 0.21 V from tt to ss_hot. The mirror devices run near unit density, where Vgs barely moves with temperature, so the cascodes' sources rose while the diodes' gates did not.

## Fix

VCN is now an NU-density diode on 10 uA plus 0.5 V across an rppd resistor. The diode follows the mirror devices' Vgs, and the resistor sets the mirror's Vds. The bias_block bench gives VCN from 1.43 V (ff_hot) to 1.65 V (ss_cold), against 1.50 to 1.84 V before, and what moves it now is the process, which moves the mirror devices' Vgs the same way. `make op` showed the output mirror's diode cascodes at 97 mV or more. With the mirror's NMOS units grown to 355 um² for the four-quadrant version it shows 87 mV or more, the least at ff_hot. The return mirror of the core (xm3ndc and xm3noc) was widened to 20 um for the lower level.
