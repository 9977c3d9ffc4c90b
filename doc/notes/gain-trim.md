# Start-up gain trim

The trim sets k at start-up against k_nom = 1/(20·I_IREF) in the high range and five times that in the low, where I_IREF is the IREF pin's own current. It removes the spread of the process and passives (k within 0.953 to 1.036 of nominal at the corners and crossings) and of mismatch (σ about 1.5 % of k), and runs in the range that the pin selects at start-up, since the range ratio alone spreads by σ 2 % over mismatch.

## Element

The input network senses Iin·R through switches that carry no current, and the trim moves those sense points. Y takes one of eight coarse taps at the boundaries of equal units of the string, and YB, OTA1's M-side gate, takes one of sixteen fine taps on a divider across the unit F next to M. OTA1 reads V(Y) − V(YB), so the code adds coarse and fine steps although each gate sees one tap.

| code bits | selects | high range | low range |
|---|---|---|---|
| TC6 to TC4 | Y's tap, base plus 0 to 7 units | unit 14.8 ohm (w = 20 um) | 74 ohm (w = 4 um) |
| TC3 to TC0 | YB's tap, 15 − (code mod 16) sixteenths of F | divider 16 × 27.7 ohm | 16 × 139 ohm |
| mid-range code 64 | base + 65/16 units | 425.5 ohm | 2127 ohm |

Every unit of a string is the same rppd strip, so a step is a ratio of like strips and holds over temperature whatever the strips' heads. A break of a strip adds two heads of 8.75 ohm at w = 4 um (the kit's model), so a plain tap string on today's R_H could not reach a step of 0.25 % (about 1.1 ohm). The coarse units are short wide strips, whose heads are part of every unit alike. The divider carries about 3 % of Iin and shunts F, so each coarse unit carries a single strip of the divider's total across it, and every unit is then F in parallel with its shunt. The low range's units are the high range's at a fifth of the width and the same length, and its base is five copies of the high range's base, so the ranges' ratio at the mid-range code stays 5 (4.9987, `benches/blocks/input_network.sp` at tt).

Switched copies of OTA2's square-law tail would also keep their law over temperature, but they would trim through IB2, which moves OTA2's expansion against OTA3's compression and with it the second harmonic (doc/notes/hd2.md), and a 0.25 % step would need copies of 1/400 of IB2 with a current DAC's matching. The tap string changes nothing in the core.

Each gate reaches its tap through a tree of NMOS switches, one level a code bit, so the code bits drive the switches with no decoder. Y's path has three levels, an always-on switch and the range switch, and YB's four levels and the range switch, so both paths have five switches. Each fine tap reaches its leaf through a copy of Y's source resistance at the mid-range code, so that both gates lag M alike when VMID moves and both paths take the same charge from their switches' gates (doc/notes/trim-tap-ripple.md). This replaces the twin of the selected resistor that YB used to take (doc/notes/ota1-twin.md).

The input network's block bench (`signoff sim signoff/multiplier.toml input_network_block --corner tt`) sweeps every code: R runs from 0.8655 to 1.1324 of its mid-range value, the largest step is 0.210 % and the smallest step is 0.999 of the mean in the high range.

## Test sources and steering

At the trim the pins are steered away (circuits/input_network.sp, circuits/trim_sources.sp, circuits/trim_integrator.sp). IIN's current returns to VMID, the test line IT takes the string's top, the transconductor's output is parked at VSS and IB_test feeds the tail mirror, and IOUT is disconnected from the conveyor's output. Every current scales by 1/5 in the low range.

| current | value, high range | made of | what sets it |
|---|---|---|---|
| Iin, phase 1 | +It = ITP, about 50 uA | PMOS, always on | cancels |
| Iin, phase 2 | ITP − ITN, about −50 uA | ITN = 10·IREF, NU copies of the NB line | the difference ITN |
| IB_test | 6·IREF | PB units | ratio to IRP |
| IRP (Iref) | 3·IREF | the same PB units | ratio to IB_test |
| ISN | about 1.5·IREF | NMOS, always on while integrating | cancels |

The trimmed gain is IRP/(ITN·IB_test) = 1/(20·I_IREF), raised by half a step of the code. The search keeps the largest code whose gain is under the target, so a target at k_nom would leave the final gain half a step, about 0.1 %, under k_nom on average; IRP's units are 15 nm wider than IB_test's (14.415 against 14.4 um, 0.10 % of current), which centres the final gain on k_nom. IRP and IB_test come from the same PMOS units, so the turn from NMOS to PMOS cancels in their ratio, and the difference of the test Iin is ITN alone, so ITP's error cancels. The NB diode's own mismatch stays in ITN.

Over 300 samples at tt the block's ratio IRP/(ITN·IB_test)·20·I_IREF spreads by σ 0.390 % in the high range and 0.478 % in the low (`signoff sim signoff/multiplier.toml trim_sources_block --corner tt --samples 300`, schematic). With the mismatch of chosen devices turned off in copies of that bench, the bias block's NB diode alone gives 0.352 %, ITN's units 0.136 % (high) and 0.277 % (low, four NU units), and the PMOS units about 0.1 %. The diode is shared by every NB mirror, so a larger one means new NB mirrors of its geometry, and at the NU density a copy of a longer device differs by up to 3.4 % (ff_hot) from a copy at the NU length.

## Integration

Io is integrated on a capacitor that is flipped between the phases. In phase 1 the summing node takes Io(+It) − ISN, and in phase 2 Io(−It) + IRP − ISN, so after phase 2 the output holds (Io(+It) − Io(−It) − IRP)·T/C. The offset of Io and ISN cancel, and TCMP is high when the gain is under k_nom. The capacitor is 20 pF in the high range and 4 pF in the low, so one step of the code leaves about 20 mV in both ranges.

The integrator's block bench (`signoff sim signoff/multiplier.toml trim_integrator_block --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, schematic, at the block's first commit) drives it with bench currents for Io, IRP and ISN. Every case decided right at every corner, with 19.0 to 23.3 mV at the output for one step of the code. A phase-1 offset of ±2 uA (high) or ±0.4 uA (low) leaves a residual of up to 0.10 and 0.18 of a step. The residual comes from plate B's parasitic, which charges to the phase-1 output and joins X at the flip, so the drawn block must keep B's wiring short. The comparator's threshold sits 0.8 to 1.4 mV above VR, and switch charge leaves at most 0.006 of a step. Over the 9 samples of a mismatch run that finished, the decision's offset stayed within −0.09 to +0.13 of a step; the 30-sample run was not completed. The block draws 40 to 67 uA while it runs and under 20 nA with TEN low.

At second order, about one run in 15 to 60 of that bench stopped with a timestep too small when several of the block's gates switched together, at the TINT and TPH edges or at the flip delay's crossing. First-order integration finished every run at about three times the cost, and the search bench instead runs such a comparison again at a finer step.

One comparison takes 20 us:

| time | TRST | TINT | TPH |
|---|---|---|---|
| 0 to 2 us | high, reset; the code changes to the trial code at 10 ns | low | low |
| 2 to 9 us | low | high, phase 1 | low |
| 9.1 us | low | low | rises, the capacitor flips |
| 10.5 to 17.5 us | low | high, phase 2 | high |
| 19.5 us | | | TCMP is read |

The code buffers regenerate the bits from a filtered rail (doc/notes/trim-tap-ripple.md). A code change takes the gate charge of the trees' switches from that rail, which then recovers with a time constant of about 0.76 us, and while it recovers the switches' channels couple the change into Y and YB. The search's bench changes the code 10 ns into each comparison's reset, as the logic will, so the 2 us of reset let the rail settle inside the simulated comparison, and every comparison starts from the operating point at the code held before the search. The sweep of every code reads Io 3 us and 4 us after each code change. Read 1 us and 2 us after it, at tt in the low range, the steps at the coarse joins came to 0.32 %, and 2 us and 3 us after it to 0.249 %, though the static steps are 0.21 %.

## Results

Each figure below names its run. Every block is its schematic except the core, which is extracted.

The searches at the corners in the run of `.ci/run` that the README gives (`make check`, rows trim_gain, trim_gain_low, trim_grid and trim_nl_high and trim_nl_low):

| corner | final code, high / low | k_trim/k_nom − 1, high / low | grid slope/k_nom − 1, high / low |
|---|---|---|---|
| tt | 64 / 64 | +0.093 / +0.057 % | −0.176 / −0.210 % |
| ss_cold | 68 / 68 | −0.011 / −0.053 % | −0.443 / −0.482 % |
| ss_hot | 70 / 70 | +0.005 / −0.026 % | −0.556 / −0.601 % |
| ff_cold | 60 / 60 | +0.058 / +0.007 % | +0.225 / +0.194 % |
| ff_hot | 68 / 69 | −0.080 / +0.074 % | −0.094 / +0.066 % |

With IRP's units half a step wider the final gain lies on both sides of k_nom; before that the search at tt ended on code 63 at −0.116 % (high) and −0.152 % (low), half a step under (`signoff sim signoff/multiplier.toml trim --corner tt --at high_range=0,1`). The sweep of every code in the same run reads the code of least gain at 0.862 to 0.870 and that of most gain at 1.128 to 1.136 of the mid-range code's k_trim, steps of at most 0.228 % (ff_cold, low range) and a smallest step of at least 0.91 of the mean (ff_hot, low range).

| run | range | final code | k_trim against k_nom |
|---|---|---|---|
| integrator's Iref at 0.9 of its own (`trim_skew_low`, tt), before the IOUT and IB switches became single PMOS devices and before IRP's half step | high | 16 | −9.98 % |
| integrator's Iref at 1.1 of its own (`trim_skew_high`, tt), the same circuit | high | 111 | +9.96 % |

With Iref skewed by 10 % the search follows it to within 0.04 % of the skewed target, 48 codes from the mid-range code, so the range and the search hold toward both ends.

Before the last revision of the integrator's phase logic, the search read at the five corners −0.01 to −0.21 % (worst at ff_cold, low range) with final codes from 59 to 70 (`signoff sim signoff/multiplier.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at high_range=1,0`), and the sweep of every code, read 1 us and 2 us after each code change, from 0.864 to 1.132 of k at code 64 at tt and ss_hot.

Over 30 mismatch samples at tt (rows trim_gain_mismatch and trim_code_margin_mismatch of `make check` in the run of `.ci/run` that the README gives, with IRP's units half a step wider), the high range's searches ended on codes 53 to 70 with k_trim/k_nom − 1 from −0.86 to +0.75 %, mean −0.018 % and σ 0.422 %, so that mean ± 3σ stays within −1.29 and +1.25 %. The low range's ended on codes 48 to 74 with −1.50 to +0.73 %, mean −0.144 % and σ 0.551 %, so mean − 3σ reaches −1.80 % against −1.5, and trim_gain_mismatch stands in signoff/pending. A design run of the same samples, with twenty-two of the low range's at reltol 3e-4 (doc/notes/trim-ci-time.md), read the same figures. Before the centring, the first nine low-range samples had read a mean of −0.26 % and σ 0.43 %. The test sources alone spread by σ 0.48 % in the low range, 0.35 % of it the NB diode and 0.28 % ITN's four NU units, so larger NU units for the low range's ITN and a larger NB diode with NB mirrors of its own geometry are the fixes that they point to; the integrator's and comparator's share is not split yet. Every sample's search ran through: samples 12 and 14 of the high range had failed at their operating point with the bench as it was before (doc/notes/trim-ci-time.md).

A search takes one operating point of the whole multiplier (two for a mismatch sample), seven transients of 20 us and one of 11 us for the test currents at the final code, five to six minutes of one core with eight runs at once (doc/notes/trim-ci-time.md). The transients run at a 40 ns step with trtol=3; one that still stops with a timestep too small is run again at 25, 15 and then 10 ns, and the bench prints the count as search_retries. At the corners the grid at the final code follows as one DC sweep in a run of its own.
