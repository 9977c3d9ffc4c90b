# VL0 and the OTA cascode levels

## Failure

The first core put VL0 at 2.2 V and the NMOS cascode gates of OTA1 at 2.4 V and of OTA2 and OTA3 at 2.6 V, all fixed against VSS, with the bias lines taken from ideal sources. At ss_hot (3.0 V) the high-range nonlinearity came out at 2.4 % FS with 0.66 % FS at Iin = 0, against 0.8 % FS at tt. The operating point at full scale showed why: VL sat at 2.1 V, which left the PMOS output cascodes of OTA1 and OTA2 (xm1qa, xm2qb) 0.14 and 0.16 V against a Vdsat of 0.26 V, and the OTA3 pair (xm3b) and its cascode at the edge of saturation.

## Cause

Five devices stack between VSS and VDD on the OTA2 and OTA3 side: tail, pair, NMOS cascode, PMOS cascode and PMOS load. With VL0 at 2.2 V the whole stack was pushed towards VDD, while the OTA3 tail had about 1 V to spare. A level fixed against VSS also cannot follow VMID = VDD/2, on which OTA1's pair and cascodes stack, so at 3.6 V (ff_cold) the OTA1 pair drains fell under its Vdsat once VL0 was lowered.

## Fix

The bias block takes VL0 and VC from an rppd divider, VL0 = 0.567·VDD and VC = 0.733·VDD (1.70 and 2.20 V at 3.0 V). VL0 then tracks VMID, and at 3.0 V it still clears the OTA3 tail's floor at ss_hot. One line VC serves the NMOS cascodes of all three OTAs. `make op` prints the margins that result, all positive at the 115 uA clamp. The lowest is 69 mV, on the OTA1 tail at ss_hot.

The divider later gave way to an rppd string on VMID with the same levels at 3.3 V, because it coupled supply ripple into Io (doc/notes/supply-ripple.md).

To repeat the failure, tie VL0 and VC in circuits/bias.sp to 2.2 V and 2.6 V sources and run `signoff sim signoff/multiplier.toml linearity --corner ss_hot`.
