Design review
=============

The plan of the multiplier was reviewed before any circuit was designed, by working concrete cases through it at the worst corner. A second review of the plan and the specification added one case on the low range. The first circuit was then measured at its corners, at crossing corners and in abuse cases, and the plan for the layout, the model and the faults was reviewed again, which gave H1 to H6. Building the model gave H7. The design with the core drawn was then measured past the specification, at ten crossing corners, in abuse cases and on its supply paths, which gave G1 to G3. The plan past the specification was reviewed with decks of its own, which gave G4 to G8. G4, G5 and G8 are the four-quadrant version's and stand below with it, and G6 and G7 wait for the blocks to be drawn. The same design was measured again on its signal ground, and its benches and measurements were read for figures printed without being measured, which gave G9 to G13. The plan of the start-up gain trim was reviewed against the landed schematics, which gave G14 to G17. The table keeps each finding with its failing case, the fix that the design carries, and the test or run that covers it. Figures in the test column come from ``signoff run signoff/multiplier.toml``, or ``signoff/multiplier4q.toml`` for G4, G5 and G8, with the core drawn and extracted, unless the entry names another run or says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 22 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - At ss with 125 °C and 3.0 V, VMID is 1.5 V and a pair sized for the cold drive leaves about 0.09 V for OTA1's tail at IB = 100 uA, so the tail leaves saturation and the gain falls at the top of the span.
     - serious
     - ss_hot and ff_cold are locked corners. OTA1's pair is w/l 5 at l = 20 um with 250 ohm of degeneration, and its tail is five TU units of w/l 20.
     - Linearity and channel rows at ss_hot (0.34 and 0.57 % FS). ``make op`` prints Vds - Vdsat of every tail and cascode at the 115 uA clamp (schematic), and the lowest is 57 mV, the tail mirror's units at ss_hot.
     - yes
   * - R2
     - Uncascoded OTA outputs put 0.4 to 0.9 V between the diode and output sides of each load, which leaves an offset proportional to IB of 3 to 7 % FS at Iin = 0 that no fit removes.
     - serious
     - Every OTA has NMOS cascodes on its pair drains (VC) and cascoded PMOS loads (VCPL), so each matched pair sees drain voltages within tens of millivolts.
     - The linearity bench prints io_zero_pct_fs at every corner (−0.02 to −0.16 % FS). The offset row's mean at tt is −0.13 % FS (high) and −0.23 % FS (low) over 30 samples, and within 0.03 % FS in both ranges over 300.
     - yes
   * - R3
     - A 10 Mohm IIN source impedance to ground draws 0.18 uA from a pin at mid-rail, which the fit would book as 0.9 % FS of nonlinearity and a −0.95 % ratio error in the low range.
     - serious
     - The IIN source impedance (10 Mohm and 2 pF) returns to VMID, and every fit uses the pin current measured by a 0 V source in series with IIN.
     - Every bench senses the pin current. tests/test_measure_fit.py fits a grid with a 0.18 uA input offset both ways.
     - yes
   * - R4
     - In the low range one of five output units carries the output, so the offset budget reached 8.7 to 8.9 % FS, and 30 samples scatter the 3σ estimate by about 1 % FS.
     - serious
     - Each range is budgeted on its own, and one output unit alone is sized for the low-range share. Since the four-quadrant sizes its PMOS copies are 200 um² and its NMOS mirror 355 um² a device.
     - Offset row in both ranges at 30 samples. One 300-sample run on the extracted core is recorded in doc/notes/offset.md.
     - yes
   * - R5
     - Over a 5:1 tail range the pairs leave the square law, and gm1·gm3/IB moves by 3 to 5 %, about twice the gm law's share of the nonlinearity.
     - serious
     - Characterised on PSP at five corners. Long pairs stay in moderate inversion and no opposite slope is available, so both pairs are degenerated and a 5 uA pedestal is added to the tails (1 uA in the low range).
     - ``make gm-law`` and doc/notes/gm-law.md: grid-fit metric 0.16 to 0.56 % FS (first circuit's sizes). nl_high at every corner.
     - yes
   * - R6
     - k follows R·√(μCox) and moves from 0.73 to 1.34 of nominal, so drive levels sized at nominal overdrive OTA3 at the ss_cold full-scale output.
     - serious
     - R_H is 510 ohm, OTA3's tail is 0.6 of OTA1's and N = 3, sized at ss_cold. There the gain is 1.15 of nominal, and OTA3's drive (Io/N over its tail) comes to about 0.30.
     - nl_high at ss_cold (0.41 % FS). The gain stretch row is printed at every corner (0.83 to 1.18 with R_H at 497 ohm and a fixed OTA2 tail, 0.999 to 1.015 now).
     - yes
   * - R7
     - With IB = I_mid + B·(i_FB − i_REF) a rising FB raises IB, which is positive feedback around a PFC voltage loop, and the channel bench's calibration would hide it.
     - serious
     - IB = I_mid + B·(i_REF − i_FB), with the floor at high FB and the clamp at low FB.
     - The channel bench prints the floor, the clamp and the sign of dIB/dFB and fails on a positive sign. The project's row ib_sign holds the sign in both ranges.
     - yes
   * - R8
     - Every offset scales with a tail current, so a constant model offset fitted over y = 0.2 to 1 leaves up to 1.4 % FS at Iin = 0.
     - serious
     - The model's offset is Ios(y) = a·y + b·√y, fitted at each corner by the model bench.
     - Model row, 0.123 to 0.150 % FS over the corners. tests/test_measure_model.py fits a 2 % FS c·y offset beside a cubic that the surface cannot follow, within 0.05 % FS.
     - yes
   * - m1
     - The nonlinearity split added its systematic terms and came to 1.3 % against a 1.0 % target.
     - minor
     - The split adds to 1.2 %.
     - nl_high and nl_low at every corner.
     - yes
   * - m2
     - A single R_L strip differs from 5·R_H by about 4 % through its contact resistance.
     - minor
     - R_L is five R_H units in series.
     - The ratio row, 0.063 % at worst.
     - yes
   * - m3
     - OTA1's tail Vds swings over the IB span and adds 0.1 to 0.3 % FS through its output conductance.
     - minor
     - Carried in the gm-law share, with a TU of l = 2 um.
     - ``make op`` prints the tail's margin. The drop of the gain at the top of the span at ss_hot came from the tail mirror and is H2.
     - yes
   * - S1
     - In the low range the plan ran the input pair on T/5, so its overdrive fell by about √5 and the FB span shrank from 0.4 to about 0.18 V, while no bench swept FB in the low range.
     - serious
     - The pair is five slices, each with its own tail, and the low range keeps one, so the span is the same in both ranges.
     - The transfer bench sweeps FB in both ranges at every corner. The project's rows ib_floor, ib_clamp, ib_sign and fb_span_match hold the low range to 4 to 20 uA (floor margin 20.8 %, clamp margin 13.0 %, span ratio 0.98 or more).
     - yes
   * - H1
     - At ss_hot the linearity bench's 11 × 5 grid read 1.03 % FS (high) and 1.03 % FS (low) where a 21 × 17 grid of the same circuit read 1.31 and 1.32 % FS, because the gain bent between two of its IB levels.
     - serious
     - The linearity and ratio benches sweep 21 × 17 points, Iin and IB in 5 % steps.
     - nl_high and nl_low at every corner on the finer grid. doc/notes/grid.md has both grids' figures of the first circuit.
     - yes
   * - H2
     - OTA1's tail copied its mirror 2.3 to 2.8 % less at IB = 100 uA than at 20 uA, because the tail's Vds fell with IB while the unit diodes sat at their Vgs.
     - serious
     - The units' common drain is held at t1 (the core's gate-only port T1) by a cascode whose gate a small amplifier drives, and a follower from the IB pin drives TAIL. A first cut that drove TAIL from the amplifier left no operating point for Newton iteration and was replaced.
     - ``make tail-ratio``: drift 0.02 % at worst (schematic). nl_high 0.59 % FS at worst (ff_cold). servo_stability row, 66.9° or more on both loops; startup row. doc/notes/tail-servo.md.
     - yes
   * - H3
     - RANGE held at VDD/2 through its 1 kohm left RH and RL both part-way on, so Io was 70 uA where the high range gives 14 uA (ff_hot) and IDD reached 0.9 mA.
     - serious
     - A CMOS Schmitt trigger on RANGE in the bias block, with thresholds near 2/3 and 1/3 of VDD, drives full-swing RH and RL.
     - The range bench ramps RANGE as a staircase from 0 to VDD and back; rows range_departure (0.079 % FS at worst, ss_hot) and range_idd (0.65 mA at worst). doc/notes/range-pin.md.
     - yes
   * - H4
     - A fresh draw of the 30 offset samples could fail the met offset row, because the OTA2 and OTA3 pairs took 4.7 % FS of the 3σ where the plan gave them 2.
     - serious
     - OTA2's pair is w=40u l=10u and OTA3's w=64u l=6.4u, about 400 um² a device at the same W/L. The larger gate capacitance on VL cost the OTA2 loop its margin, which a lead resistor in series with the VL cmim restores. Since the four-quadrant sizes OTA2's pair is w=48u l=12u (576 um²) and the lead resistor 8.4 kohm.
     - Offset row at 30 samples; one 300-sample run on the extracted core in doc/notes/offset.md. Stability and bandwidth rows (doc/notes/ota2-phase-margin.md).
     - yes
   * - H5
     - A fault patched into circuits/core.sp alone changes nothing that is simulated once every bench uses the extracted core.
     - serious
     - The circuit faults sit in blocks that stay schematic: R_L from four R_H units (input network) and FB and VREF swapped (transconductor).
     - signoff's faults check in signoff/multiplier.toml: the ratio and ib_sign rows catch them. The R_L fault is also aimed at the model_gain_ratio row, because the model bench refits whatever circuit it is given and its error row does not move (4.00 with the fault at tt, schematic of the input network).
     - yes
   * - H6
     - No realistic layout slip moves a figure of a short bench, because the extraction is capacitance only and the mismatch models have no gradient.
     - serious
     - The layout fault leaves out the tie rows between the NMOS rows, which DRC sees as LU.b errors.
     - signoff's faults check in signoff/core.toml (11 LU.b errors; farthest N+ point 80.35 um from a tie against 14.06 um as drawn, doc/notes/core-layout.md).
     - yes
   * - H7
     - The five-term surface Iin·IB·(c0 + c1·x + c2·y) + a·y + b·√y met the model row at every corner, but its THD at full-scale IB was -58.7 to -60.2 dBc, while the transistors' quasi-static THD was -67.1 to -78.7 dBc.
     - minor
     - The surface gained an x·y term and a fixed current dIB beside IB, Io = k·Iin·(IB·(1 + p1·x + p2·y + p3·x·y) + dIB) + a·y + b·√y.
     - THD bench, which prints the model's THD and the transistors' quasi-static THD (within 5.3 dB at every corner, 4.4 dB now). doc/notes/model-terms.md.
     - yes
   * - G1
     - With OTA2's tail a fixed copy of IREF, k at tt and full-scale IB was 1.093 of its 27 °C value at -40 °C and 0.866 at 125 °C, a 13.4 % drift on the gain drift bench, and the untrimmed gain left its window at two crossing corners. A start-up trim cannot follow the temperature after start-up.
     - serious
     - OTA2's tail follows the mobility. A square-law device biased IREF·R_b/2 above a threshold replica sets IB2, 20 uA at tt and 27 °C. In transistors that current alone holds k, where the plan had expected to blend it with a fixed copy (doc/notes/gain-drift.md).
     - Row gain_drift, 0.75 to 1.77 % over the corners and both ranges (limit 3 %), 2.97 % at the worst crossing. Gain stretch row 0.999 to 1.015. Sensitivity bench: k -0.98 to -1.10 % per % of IREF. The square-law IB2 spread left the second harmonic at -56.6 dBc (ff_hot), so one sixteenth of IB2 is now fixed and R_H is 425 ohm; ``make thd-stages`` shows the balance of OTA2 against OTA3 at each corner, and the THD row reads -58.8 dBc at worst, the transistors' quasi-static THD -60.0 dBc (doc/notes/hd2.md).
     - yes
   * - G2
     - With 1 V of AC on VDD, Iin at mid-scale and FB at VREF, Io moved by 0.80 % FS per 100 mV at 100 kHz and 7.6 % FS at 1 MHz at tt, through the VDD divider that made VL0 and VC.
     - serious
     - VL0 and VC come from a current into an rppd string on VMID, fed from a short local diode line. The tail mirror's follower drains into a cascode on VC (doc/notes/supply-ripple.md, five attempts).
     - Rows supply_100k, 0.028 to 0.043 % FS (limit 0.1), and supply_1m, 0.089 to 0.86 % FS (limit 1), from the ripple bench in both ranges. doc/plots/ripple.png.
     - yes
   * - G3
     - With RANGE at a rail, the operating point of the whole multiplier at tt was found only by ngspice's transient fallback, which gives no sign when it lands wrong. A sweep of Iin with IB on its clamp read its first point 0.057 % FS off the line through the next two.
     - serious
     - Long devices on PB and NB give the Schmitt trigger's idle stack nodes about 50 nA, which leaves the thresholds in place (doc/notes/op-convergence.md).
     - No deck of any configuration reaches the fallback at any corner, so signoff's run notes list none. benches/runs.py fails a command bench on a fallback in its log (tests/test_bench_runs.py). benches/clamp_sweep.sp reads its first point 0.0002 to 0.013 % FS from the line over the five corners and both ranges, all without the fallback (``signoff sim signoff/multiplier.toml clamp_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at high_range=1,0``, outside ``make check``).
     - yes
   * - G4
     - With I_mid = 65 uA and each IB held within 20 to 100 uA, IBP − IBN of the four-quadrant version reaches only ±70 uA, so its full scale is 35 uA, not the 40 uA that the plan first gave.
     - serious
     - FS4 = 5000 · 100 uA · 70 uA = 35 uA in the high range and 7 uA in the low range, at the transconductor's own I_mid of 64.4 to 64.8 uA. I_mid stays where it is, because re-centring it moves the transconductor's floor and clamp (doc/notes/four-quadrant.md).
     - Every row of signoff/multiplier4q.toml is in % FS4, and the grid bench prints the FS4 it used (full_scale_ua, 35 and 7).
     - yes
   * - G5
     - Two independent cores add their offsets in quadrature. With the one-quadrant devices the four-quadrant output at Iin = 0 and IBP = IBN read 9.27 % FS4 at 3σ over 30 samples in the low range (core extracted), against 8 %, and the feedthroughs under mismatch reached 4 to 5 % FS4.
     - serious
     - OTA1's pair grows to 2000 um² a device with its degeneration strips 4 times as large, OTA2's pair to 576 um², OTA2's load to 143 um² and the output mirror's NMOS units to 355 um². OTA1's load, OTA3's pair and loads and the output mirror's PMOS copies keep their sizes, because growing them broke the rows on supply ripple at 1 MHz or the bandwidth. OTA1's M-side gate takes a twin of the input resistor, which keeps VMID ripple off the larger pair (doc/notes/offset.md, doc/notes/ota1-twin.md).
     - Row offset4q, 4.81 % FS4 (high) and 5.14 % FS4 (low) at 3σ over 30 samples. The feedthroughs over the same samples are stretch rows with a window of ±2 % FS4, and read 2.82 and 4.35 % FS4 at worst, over it. The one-quadrant offset row reads 3.93 % FS. Over 300 samples (outside CI, doc/notes/offset.md) offset4q reads 6.60 and 7.11 % FS4, within the limit and over the design target of 6.5 % FS4, and the one-quadrant offset 4.45 and 4.70 % FS.
     - yes
   * - G8
     - Two bias blocks would give the two conveyors two Schmitt triggers whose thresholds differ by mismatch, and between them the two cores would sit in ranges whose gains differ fivefold.
     - serious
     - One bias block drives RH and RL of both conveyors in circuits/multiplier4q.sp, and the second transconductor's output is IBN.
     - Row range_departure4q over a RANGE staircase of the whole four-quadrant multiplier with IBP − IBN near +35 uA, 0.0031 % FS4 at worst (limit 1 %). Its steps are 8 us, because at ss_hot Io settles for about 2 us after the trigger switches (doc/notes/four-quadrant.md).
     - yes
   * - G9
     - VMID became the core's signal ground when VL0 and VC moved onto a string from it, but 1 V of AC on VMID alone moved Io by 1.35 % FS per 100 mV at 100 kHz and 12.7 at 1 MHz (tt, high range), and VMID made as VDD/2 moved it by 0.69 and 6.4 % FS per 100 mV of VDD. Even at 1 kHz it moved by 0.077.
     - serious
     - OTA2's compensation returns to M. A cmim on d1b feeds VL, through OTA1's load, the current that VL's gates draw when VMID moves. OTA2's tail is cascoded on the NB line, so IB2 no longer follows t2 (doc/notes/vmid-ripple.md, four attempts). When OTA1's pair grew for the four-quadrant version, its M-side gate moved onto a twin of the input resistor, so both gates lag M alike, and the cmim grew to 1.4 pF (doc/notes/ota1-twin.md). Since the gain trim the M-side gate takes a fine tap through a copy of Y's source resistance (doc/notes/trim-tap-ripple.md).
     - Rows supply_mid_100k, 0.018 to 0.050 % FS (limit 0.1), and supply_mid_1m, 0.091 to 0.97 % FS (limit 1), from the ripple bench in both ranges, which also prints the VMID-alone coupling, 0.017 to 0.062 % FS per 100 mV at 100 kHz. The supply rows hold (0.028 to 0.043 and 0.089 to 0.86 % FS). doc/plots/ripple.png.
     - yes
   * - G10
     - On a real die the offset enters the nonlinearity: over 30 samples at tt the specification's fit k·Iin·IB read up to 3.11 % FS (high) and 4.56 % FS (low), nearly all of it an offset of Iin that scales with IB, and k spread by σ 1.5 %, the range ratio by σ 2.0 %. A trim that read k through that offset, or one code for both ranges, could not hold k.
     - serious
     - The gain trim integrates Io at +It and at −It on one capacitor flipped between the phases, so the offset cancels, and it runs in the range that the pin selects (doc/notes/gain-trim.md). An offset trim stays past the specification.
     - Rows trim_gain_mismatch, k_trim/k_nom − 1 over 30 samples at tt at each die's own final code as mean ± 3σ (limit ±1.5 %), and trim_code_margin_mismatch. In the run of `.ci/run` that the README gives, the high range reads a mean of −0.018 % and σ 0.422 % (−1.29 to +1.25 %) and the low range a mean of −0.144 % and σ 0.551 % (−1.80 to +1.51 %), so trim_gain_mismatch stands in signoff/pending with two attempts recorded. The trim's test sources alone spread by σ 0.39 % (high) and 0.48 % (low) over 300 samples.
     - yes
   * - G11
     - The stability bench broke OTA2's loop while a second loop stayed closed through M and the string, so the broken loop read ±180° at DC, and its fold printed 406.5° for a loop with 46.5° (compensation returned to VL0, schematic, tt).
     - serious
     - measure/loop.py reads each margin as the distance of the phase at unity gain from ±180°, refuses a loop that never crosses unity and a locus that turns clockwise around -1, and reads a closed-loop step into VL beside it (doc/notes/ota2-phase-margin.md).
     - tests/test_measure_loop.py: -A/((1 - s/p1)(1 + s/p2)) read at its exact margin, the latch -A/((1 + s/p1)(1 + s/p2)) refused, a loop that never crosses unity and truncated tables refused. Rows stability (63.8° at worst) and the new ota2_step, step undershoot 2.8 to 12.8 % (limit 15 %).
     - yes
   * - G12
     - The ripple rows return the IIN source's 2 pF to VMID, but on a die the IIN net's pad and wiring capacitance goes to VSS and turns VMID ripple into input current, whatever the core does.
     - serious
     - None in the circuit. The rows keep the source returned to VMID and say so, and the datasheet gives the IIN net's share per pF as the integrator's.
     - The ripple bench adds 1 pF from IIN to VSS in a last run and prints the difference: 0.041 (high range) and 0.20 (low range) % FS per pF per 100 mV of VMID at 100 kHz.
     - yes
   * - G13
     - Three measurements accepted input that they did not get: a linearity grid cut to 60 rows exited 0 with 0.172 % FS for 0.260, the transconductor's floor and clamp were the least and largest IB of the sweep whether or not IB had flattened, and the bandwidth took its reference at 10 kHz.
     - serious
     - The linearity and ratio commands check the grid's size and that Iin and IB reach full scale. Floor and clamp are reported only where the slope at the sweep's end is at most 10 % of the mid-swing slope. The bandwidth and the model's pole take their reference at 100 Hz, with the decade under it flat within 0.1 dB (doc/notes/grid.md, doc/notes/transconductor.md).
     - tests/test_measure_fit.py (truncated grid, short span), tests/test_measure_transfer.py (no clamp, no floor), tests/test_measure_model.py (droop under the reference). The present figures are unchanged to the fourth digit.
     - yes
   * - G14
     - The trim sets the chord slope at ±It and IB_test, while the k-only grid fit lies 0.1 to 0.56 % from it at the corners and moves by σ 1.6 to 2.6 % with the untrimmed offset, so rows on the grid fit would fail a perfect trim.
     - serious
     - The trim's rows read k_trim = (Io(+It) − Io(−It))/((It+ − It−)·IB_test) at the final code from the currents measured on the test lines (benches/trim.py), and the slope of the fit k·Iin·IB + a·IB + c has a row of its own.
     - Rows trim_gain, trim_gain_low, trim_gain_mismatch and trim_grid. In the run of `.ci/run` that the README gives, trim_gain reads at most 0.093 % (tt) and trim_gain_low 0.074 % (ff_hot), with final codes from 60 to 70, and trim_grid at most 0.601 % (ss_hot, low range). The fault tests/faults/iref_unit_missing.patch (one Iref unit left out) must fail trim_gain: in the same run it drove the high range's search to code 0, 13 to 14 % under k_nom, and was caught.
     - yes
   * - G15
     - The bench's IREF pin takes 9.89 to 9.90 uA of its 10 uA source, so a k_nom of 5000 1/A would have set the trimmed k about 1 % off.
     - serious
     - k_nom = 1/(20·I_IREF) with the pin's measured current, five times that in the low range.
     - Rows trim_gain (high range) and trim_gain_low at every corner.
     - yes
   * - G16
     - R_H is one rppd strip of about 1.6 squares, a step of 0.25 % of k is about 1.1 ohm, and each break of a strip adds two heads of 8.75 ohm at w = 4 um, so a tap string on R_H could not reach the step.
     - serious
     - Y takes eight coarse taps between equal units of the string, and YB sixteen fine taps on a divider across the unit next to M, every unit the same strip with a shunt like the divider's (circuits/input_network.sp).
     - Rows trim_step (limit 0.25 %) and trim_monotonic (limit 0.2), from benches/trim.py --sweep over every code at each corner. In the run of `.ci/run` that the README gives, trim_step reads at most 0.228 % (ff_cold, low range) and trim_monotonic at least 0.91 (ff_hot, low range). The block bench of the input network reads a step of 0.210 % and a smallest step of 0.999 of the mean at tt.
     - yes
   * - G17
     - No row held the trim's range or step, so a range of ±4 % or a coarse-to-fine join that reverses would have passed, while the crossings with 3σ mismatch need about ±9 %.
     - serious
     - A 7-bit code, coarse steps of 16 fine steps of about 0.21 % of k, from 0.866 to 1.13 of the mid-range code's k.
     - Rows trim_range_down (limit 0.88), trim_range_up (limit 1.12), trim_step, trim_monotonic, and the code margin at every corner and over the samples. In the same run the code of least gain gives 0.862 to 0.870 and the code of most gain 1.128 to 1.136 of the mid-range code's k_trim over the corners, and the final codes lie 57 or more steps from either end, 48 or more over the samples. The input network's block bench reads R from 0.8655 to 1.1324 of its value at code 64 at tt.
     - yes
