# Regulated drain of the tail mirror

## Failure

At ss_hot the high-range gain fell by about 1 % between IB = 80 and 100 uA, and nl_high on the 21 × 17 grid read 1.31 % FS on the schematic. `make tail-ratio` (scripts/tail_ratio.py) compares the five OTA1 tail units with the five unit diodes of the tail mirror at Iin = 100 uA. On the circuit with diode-connected units it gave:

| corner | tail over diodes at IB 20 uA | at 100 uA | drift | diodes' drain - t1 |
|---|---|---|---|---|
| tt | +0.44 % | -1.85 % | -2.29 % | -55 to +256 mV |
| ss_cold | -2.36 % | -4.63 % | -2.27 % | +228 to +511 mV |
| ss_hot | -0.09 % | -2.89 % | -2.80 % | +14 to +388 mV |
| ff_cold | +1.86 % | -0.66 % | -2.52 % | -191 to +84 mV |
| ff_hot | +2.43 % | +0.20 % | -2.23 % | -400 to -34 mV |

## Cause

The diodes sit at their Vgs while the OTA1 tail node t1 falls as IB rises, so the tail's Vds - Vdsat shrinks from about 0.55 to 0.30 V over the span (0.40 to 0.11 V at ss_hot) and channel-length modulation tilts gm1 against IB. A cascode on the diodes cannot follow t1, which lies from 0.5 V below to 0.4 V above the diodes' gate, and the tail itself has no room for a cascode.

## Fix

The units' common drain d is regulated at t1, which the core brings out as the gate-only port T1. IB enters at the top of an NMOS cascode (xcas) whose source is d. A small PMOS-input amplifier compares T1 with d and drives the cascode's gate. An NMOS follower from the IB pin drives the TAIL line, so the units are still closed as diodes, but through the follower's level shift, and d can sit above TAIL. A 6 pF cmim from the IB pin to the follower's output closes the units as plain diodes above the follower's bandwidth, and 1 pF on the amplifier's output sets that loop's crossing near 0.5 MHz. Both loops leave the block on port pairs (TAILF to TAIL, SERVO to CASC), which the conveyor joins, so the stability bench opens each of them there.

With the regulated drain the tail follows the units within 0.05 % at every corner and d sits 2 to 6 mV below t1 (`make tail-ratio`, schematic). The IB pin now sits at 1.3 to 1.9 V. The transconductor's cascoded output was swept at ss_cold and ss_hot from 0.5 to 2.1 V at IB near 100 uA and moved by 0.015 % at most (transconductor_block bench with its pin sweep widened, schematic, not kept). nl_high on the 21 × 17 grid was 0.27 % FS at tt and 0.63 % FS at the worst corner, ff_cold (`signoff sim signoff/multiplier.toml linearity --corner C`, extracted core), and with the four-quadrant sizes `make check` reads 0.23 and 0.59 % FS.

## First cut: a servo on TAIL

The first cut drove TAIL itself from an amplifier that compared the IB pin (the units' drain) with T1, with 1 pF from TAIL to the pin. It held the drain within 5 mV of t1 and gave the same nonlinearity, and its loop had 70° or more once the amplifier pair was made w=2u l=16u (53° at w=4u l=8u). But ngspice found no operating point for it by Newton iteration, gmin stepping or source stepping in the offset, linearity, bandwidth and stability decks at tt, ss_cold and ff_cold, and fell back to its transient operating point. In 425 of the 600 runs of a 300-sample offset run the fallback was used, and one sample came out at -8.1 % FS where a 300 us transient from the same state settled at -2.4 % FS. The cause was a second path around the loop: TAIL also sets the OTA1 tail, so a rise of TAIL lowers t1, which raised the amplifier's output further. Its gain of about one is small against the main loop's at the circuit's real impedances, but not under the conductances that gmin stepping adds, and the deck converged at once with T1 held by a source. In the regulated-drain circuit, TAIL reaches the amplifier only through the units' output conductance, so that path is gone.

## Loop sizing

With 3 pF from the IB pin to the follower's output the follower loop had 40 to 53° in the high range at ff_cold, ss_cold and tt, because the drain node's pole lies inside that loop, and the amplifier's loop crossed at 10 MHz with 32 to 48°. The present 6 pF and 1 pF give 66.9° or more for both loops at every corner, in both ranges, at the bottom and the top of the IB span (`make check`, extracted core, row servo_stability).

## Start-up

The startup bench ramps the supply and VMID from zero in 10 us with every node at zero and compares Io after 190 us with the operating point. Io settles within 1 % FS by 0.4 us after the ramp ends at every corner in both ranges (`make check`). An earlier version held VMID at VDD/2 from the first instant; at ss_hot the pin junctions then forward-biased while VDD was near zero and ngspice stopped with 'timestep too small', so VMID now ramps with the supply, as a mid-rail reference made from it would.

## Benches without a core

The transfer bench, the twin of the channel bench and the transconductor block bench load the transconductor with a tail mirror but have no core to sense. They tie T1 to TAIL, so the regulated drain sits at the units' own Vgs, as the diodes' did.
