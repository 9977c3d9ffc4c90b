# RANGE pin buffer

The bias block buffers RANGE through a CMOS Schmitt trigger and two inverters. The trigger drives RH, and RH drives RL, so both lines swing from rail to rail and are always complementary once the trigger has switched. The rising threshold sits near 2/3 VDD and the falling one near 1/3 VDD at every corner, so a pin left at a mid-level keeps the last range it had and never selects both.

## Failure

The bias block used to buffer RANGE through two plain inverters. The range bench ramps RANGE through its 1 kohm from 0 to VDD and back in 64 steps of VDD/64, each held 4 us, on the whole multiplier at Iin = 10 uA and FB = VREF. With the plain inverters, Io left both ranges' values near mid-rail at every corner. The figures below come from `signoff sim signoff/multiplier.toml range --corner CORNER` on the schematic, with the two inverters restored in circuits/bias.sp.

| corner | worst departure | Io there | RANGE there | IDD peak | RH switches up, down |
|---|---|---|---|---|---|
| tt | 305 % FS | 33.9 uA | 1.55 V | 0.739 mA | 1.523 V, 1.520 V |
| ss_cold | 7.4 % FS | 0.0 uA | 1.36 V | 0.665 mA | 1.358 V, 1.354 V |
| ss_hot | 427 % FS | 45.8 uA | 1.45 V | 0.634 mA | 1.436 V, 1.431 V |
| ff_cold | 689 % FS | 72.3 uA | 1.69 V | 0.892 mA | 1.639 V, 1.636 V |
| ff_hot | 612 % FS | 64.0 uA | 1.80 V | 0.766 mA | 1.712 V, 1.709 V |

Both ranges give 2.7 to 3.7 uA at this input, because k·IB is the same in both ranges at FB = VREF. The steps more than 1 % FS away covered up to 0.4 V of RANGE (ff_hot).

## Cause

A plain inverter has no hysteresis, so a pin near its threshold (0.45 to 0.48 VDD here) gives a mid-level output that the second inverter does not restore. RH and RL then sit part-way on together. Every range switch in the tail mirror, the output mirror, the transconductor slices and the input network is a gate driven by RH or RL, so the unit sets of both ranges and the devices that hold the idle units off were all part-way on. Io collapsed to zero on some steps and rose to as much as 21 times its value on others. The rising and falling sweeps switched RH within 5 mV of each other, which shows that the buffer had no hysteresis.

## Fix

A six-device CMOS Schmitt trigger now feeds the two inverters. The thresholds follow from the width of each feedback device over that of the input device below it. A ratio of three puts them near 2/3 and 1/3 VDD, and the PMOS side is three times as wide as the NMOS side, so they sit symmetrically about VDD/2. The input and feedback devices are 10 um long, which limits the current that the trigger draws while RANGE sits between its thresholds. With RANGE at either rail the buffer draws leakage only.

The figures below come from `signoff sim signoff/multiplier.toml range --corner CORNER` on the schematic. A threshold is the RANGE voltage where RH crosses VDD/2, and it is resolved to one step (47 to 56 mV), because the trigger can trip at the end of an edge.

| corner | VDD | range_departure | range_idd | rising threshold | falling threshold |
|---|---|---|---|---|---|
| tt | 3.3 V | 0.003 % FS | 0.539 mA | 2.217 V (67.2 % VDD) | 1.083 V (32.8 % VDD) |
| ss_cold | 3.0 V | 0.001 % FS | 0.525 mA | 2.062 V (68.7 % VDD) | 0.938 V (31.3 % VDD) |
| ss_hot | 3.0 V | 0.033 % FS | 0.527 mA | 2.062 V (68.7 % VDD) | 0.984 V (32.8 % VDD) |
| ff_cold | 3.6 V | 0.001 % FS | 0.556 mA | 2.362 V (65.6 % VDD) | 1.184 V (32.9 % VDD) |
| ff_hot | 3.6 V | 0.008 % FS | 0.550 mA | 2.401 V (66.7 % VDD) | 1.238 V (34.4 % VDD) |

Between its thresholds the trigger adds 5 to 20 uA to IDD, the most at ff_cold. These figures were taken before the tail mirror's regulated drain added its follower's bias of about 45 uA, and the README gives the present range_idd. The bias_block, transfer and linearity benches print the same figures as before the change at tt, ss_cold and ff_hot.

## Reading the range bench

The bench reads Io and IDD at the last sample of every step, so the switching spikes on the edges are left out of both figures. The low-range reading is the first step at 0 V and the high-range reading the step at VDD. Each step's departure is taken from the nearer of the two readings, in % FS of that range (50 uA high, 10 uA low). Because both ranges give nearly the same Io at this input, the departure shows whether Io is a valid value, and the thresholds show which range the pin selects.

The deck sets trtol=1. With the default of 7, the trigger's fast edges on RH and RL stopped 9 of 15 runs (five corners, with 62, 64 and 66 steps) with 'timestep too small', and trtol=1 ran all 15. The staircase is a PWL ramp less a PWL sawtooth, so that every edge corner is a breakpoint. Edges computed from time alone stopped some plain-inverter runs in the same way.
