# Drain servo of the tail mirror

## Failure

At ss_hot the high-range gain fell by about 1 % between IB = 80 and 100 uA, and nl_high on the 21 × 17 grid read 1.31 % FS on the schematic. `make tail-ratio` (scripts/tail_ratio.py) compares the five OTA1 tail units with the five unit diodes of the tail mirror at Iin = 100 uA. On the circuit with diode-connected units it gave:

| corner | tail over diodes at IB 20 uA | at 100 uA | drift | IB pin - t1 |
|---|---|---|---|---|
| tt | +0.44 % | -1.85 % | -2.29 % | -55 to +256 mV |
| ss_cold | -2.36 % | -4.63 % | -2.27 % | +228 to +511 mV |
| ss_hot | -0.09 % | -2.89 % | -2.80 % | +14 to +388 mV |
| ff_cold | +1.86 % | -0.66 % | -2.52 % | -191 to +84 mV |
| ff_hot | +2.43 % | +0.20 % | -2.23 % | -400 to -34 mV |

## Cause

The diodes sit at their Vgs while the OTA1 tail node t1 falls as IB rises, so the tail's Vds - Vdsat shrinks from about 0.55 to 0.30 V over the span (0.40 to 0.11 V at ss_hot) and channel-length modulation tilts gm1 against IB. A cascode on the diodes cannot follow t1, which lies from 0.5 V below to 0.4 V above the diodes' gate, and the tail itself has no room for a cascode.

## Fix

The unit diodes become a regulated mirror. Their gates are the TAIL line and their drains the IB pin, and a small PMOS-input amplifier in the tail mirror compares the IB pin with t1, which the core brings out as the gate-only port T1, and drives TAIL. A 1 pF cmim from TAIL to the IB pin closes the units as diodes at high frequency, so the loop crosses on the amplifier's gm over that capacitor. The amplifier's output leaves the block on its own port (SERVO), which the conveyor joins to TAIL, so the stability bench can open the loop there.

With the servo the tail follows the diodes within 0.01 % at every corner, and the IB pin sits 1 to 5 mV below t1 (`make tail-ratio`, schematic). nl_high on the 21 × 17 grid fell to 0.25 % FS at tt and 0.70 % FS at ss_hot (`signoff sim signoff/multiplier.toml linearity --corner C`, schematic, before the OTA2 and OTA3 pairs were grown).

## Loop sizing

A first cut of the amplifier pair at w=4u l=8u gave a phase margin of 53 to 58° in the low range at the bottom of the IB span, where one unit carries 5 uA and the second pole, gm of that unit over the TAIL line's 4 pF of gates, is lowest (`signoff sim signoff/multiplier.toml stability --corner C`, schematic). The pair is now w=2u l=16u, which halves its gm. The loop crosses at 0.4 to 0.7 MHz with 70° or more at every corner in both ranges, far above the 1 kHz of the IB triangle.

## Start-up

The startup bench ramps the supply and VMID from zero in 10 us with every node at zero and compares Io after 190 us with the operating point. A high IB pin drives SERVO up, and a low one drives it down until IB charges the pin, so the loop has no stuck state. Io settles within 1 % FS about 0.2 us after the ramp ends at every corner. An earlier version held VMID at VDD/2 from the first instant; at ss_hot the pin junctions then forward-biased while VDD was near zero and ngspice stopped with 'timestep too small', so VMID now ramps with the supply, as a mid-rail reference made from it would.

## Benches without a core

The transfer bench, the twin of the channel bench and the transconductor block bench load the transconductor with a tail mirror but have no core to sense. They tie T1 to TAIL, so the servo holds their IB pin at the units' own Vgs, as the diodes did. The transconductor's output is cascoded, and the transconductor_block bench moves the IB pin of a twin held at the floor from 0.45 to 0.9 V for a change of 0.0002 uA at ff_hot (schematic). The pin voltage was not swept at other IB levels.
