# gm law of OTA1 and OTA3

The product gm1·gm3 must grow in proportion to IB for Io = k·Iin·IB to hold, which needs gm ∝ √Id in both tailed pairs. The hv NMOS pairs do not give that. At the sizes that the offset and the headroom allow, both pairs run in moderate inversion over the whole 20 to 100 uA span, so gm/√Id rises with the tail current at every corner.

## Bench

`make gm-law` runs doc/notes/gm_law.py. It simulates each pair at the sizes of the first circuit (OTA1 w=50u l=10u ng=5 with its gates at VMID, OTA3 w=40u l=4u ng=4 with its gates at VL0 = 0.567·VDD) on PSP at the five corners, with an ideal tail swept from 5 to 130 uA. It reads gm from a ±0.5 mV differential step, with and without the rppd degeneration of the core. The grid-fit metric is the nonlinearity figure of the linearity row (measure/fit.py) applied to Io ∝ gm1(IB + I0)·gm3(0.6·(IB + I0))·Iin over the 11 × 5 grid. The table below is the script's output, from the schematic devices alone, with no mirrors or loads.

gm/√Id against its value at full-scale IB, at IB of 20, 40, 60 and 100 uA:

| corner | OTA1 plain | OTA1 degenerated | OTA3 degenerated, tail 0.6 IB | short OTA3 plain, tail 0.6 IB |
|---|---|---|---|---|
| tt | 0.860 0.923 0.958 1.000 | 0.897 0.949 0.975 1.000 | 0.916 0.973 0.991 1.000 | 0.991 1.015 1.015 1.000 |
| ss_cold | 0.845 0.910 0.950 1.000 | 0.889 0.942 0.970 1.000 | 0.939 0.983 0.996 1.000 | 1.019 1.033 1.026 1.000 |
| ss_hot | 0.880 0.940 0.969 1.000 | 0.913 0.964 0.984 1.000 | 0.908 0.971 0.991 1.000 | 0.990 1.016 1.016 1.000 |
| ff_cold | 0.844 0.909 0.949 1.000 | 0.881 0.936 0.966 1.000 | 0.922 0.972 0.989 1.000 | 0.997 1.018 1.016 1.000 |
| ff_hot | 0.875 0.935 0.966 1.000 | 0.903 0.956 0.979 1.000 | 0.890 0.959 0.984 1.000 | 0.973 1.004 1.008 1.000 |

Grid-fit metric in % FS:

| corner | OTA1 alone | OTA1 with short OTA3 | OTA1 and OTA3 plain | both degenerated | degenerated, 5 uA pedestal |
|---|---|---|---|---|---|
| tt | 2.41 | 2.67 | 4.96 | 3.22 | 0.34 |
| ss_cold | 2.63 | 2.52 | 5.12 | 2.97 | 0.55 |
| ss_hot | 2.12 | 2.41 | 4.80 | 3.15 | 0.56 |
| ff_cold | 2.67 | 2.82 | 5.16 | 3.32 | 0.40 |
| ff_hot | 2.19 | 2.71 | 4.92 | 3.53 | 0.16 |

## Result

The plan placed OTA1 and OTA3 on opposite slopes of gm/√Id, with OTA3 at high overdrive where mobility reduction makes the slope fall. That slope is not available here. The thick-oxide hv devices show little mobility reduction, and an OTA3 long enough for its offset share still rises with Id. A short OTA3 (w=1.5u l=0.7u) is nearly flat at VL0, which still leaves OTA1's own rise of about 14 % uncorrected (2.4 to 2.8 % FS), and its 1 um² gate would put several mV of offset on VL.

The core therefore takes three steps together, each visible in the table:

1. Both pairs are degenerated with rppd, 250 ohm a side on OTA1 and 700 ohm a side on OTA3. This lowers the rise of gm/√Id but cannot remove it.
2. OTA3 carries 0.6 of the OTA1 tail (three TU units against five), so its drive stays under 0.35 at the ss_cold full-scale output.
3. A pedestal I0 of 5 uA is added to the tail mirror's input (1 uA in the low range, where one unit diode carries the current), so the tails are 1·(IB + I0) and 0.6·(IB + I0). The pedestal turns the remaining power-law rise into a product that fits k·Iin·IB within 0.16 to 0.56 % FS.

The sizes were chosen by this metric, first with ideal loads and then with the whole core at the five corners. The transistor figures of the full channel are in the README. The first circuit still showed a 1 % drop of the gain at IB = 100 uA at ss_hot, beyond what this bench predicts. Its cause was the OTA1 tail, whose Vds fell from about 0.5 to 0.3 V over the IB span while the unit diodes of the tail mirror stayed at their Vgs. doc/notes/tail-servo.md measures that drift and describes the regulated drain that removes it. The OTA2 and OTA3 pairs were later grown for the offset (w=40u l=10u and w=64u l=6.4u), and this bench was not rerun with those sizes. For the four-quadrant version OTA1's pair grew to w=100u l=20u and OTA2's to w=48u l=12u (doc/notes/offset.md), and the bench was not rerun with those either.
