# zamar-mult

zamar-mult is the current-reference multiplier of a boost power-factor-correction controller, in IHP SG13G2 with sg13_hv devices, for a 3.0 to 3.6 V supply from -40 to 125 °C. It multiplies the rectified-line sense current Iin by the voltage-loop current IB and delivers Io = k·Iin·IB into a next stage held at 1.5 V. A voltage-error transconductor makes IB from the FB pin, and an electronically tunable second-generation current conveyor (ECCCII) forms the product with three OTAs, gmT = gm1·gm3/gm2 = 2·KT·IB, so that Io = 2·KT·R·IB·Iin.

```
 FB ───►┌────────────────┐ IBG ┌──────────────┐ IB ┌─────────────┐ TAIL ┌──────────────────────┐ GA, GB ┌───────────────┐ IO ┌──────────────────┐
 VREF ─►│ transconductor │────►│ trim_sources │───►│ tail_mirror │─────►│ core                 │───────►│ output_mirror │───►│ trim_integrator  │──► IOUT
        │ 5 switched     │     │ IB_test, It, │    │ 5 units, I0 │      │ OTA1 ─► VL ─► OTA3   │        │ 5 unit        │    │ switch to IOUT,  │    (1.5 V)
        │ slices         │     │ IRP, ISN     │    │ drain at T1 │◄─────│   OTA2 = 1/gm2 on VL │        │ branches      │    │ integrator, TCMP │──► TCMP
        └────────────────┘     └──────────────┘    └─────────────┘      └──────────────────────┘        └───────────────┘    └──────────────────┘
                                      │ IT                                   ▲ Y, YB     ▲ M                           TEN, TPH, TINT, TRST ──┘
 IIN ──►┌──────────────────────────┐◄─┘                                      │           │
        │ input_network            │──────────────────────────────────────────┘           │
        │ R_H or 5 R_H with taps,  │── M ──► VMID pin ──────────────────────────────────────┘
        │ TC6..TC0 pick Y and YB   │◄── TEN, TC6..TC0
        └──────────────────────────┘
 IREF ─►┌──────┐  PB, VCN, VCP, VCPL, TAIL2, VL0, VC, RH, RL to every block, NB to the core and the trim
 RANGE ►│ bias │  RANGE through a Schmitt trigger
 VMID ─►│      │  VL0 and VC on a resistor string from VMID
        └──────┘
```

Iin flows through an rppd string to M, which the VMID pin holds at mid-rail, and OTA1's gates sense two taps of it through switches that carry no current, Y a coarse tap and YB a fine tap next to M, so OTA1 sees Iin·R whatever the impedance of the mid-rail reference. The start-up gain trim's code picks the taps (see Gain trim below). Each fine tap reaches YB through a copy of Y's source resistance, so both gates lag M alike when VMID moves. OTA2 is diode-connected through VL and VLFB and turns OTA1's output current into a voltage on VL. OTA3 converts it back into a current, which it returns to M and which the output mirror copies to IOUT. Every OTA output is cascoded. The tail mirror's units feed the OTA1 and OTA3 tails through the TAIL line, and their common drain is held at OTA1's tail node, which the core brings out as T1, so the tails copy IB at the same drain voltage over the whole span. The range pin switches unit devices only, so the core runs at the same operating point in both ranges, and a Schmitt trigger gives every RANGE voltage exactly one range. OTA2's tail current TAIL2 is mostly a square-law current of IREF, so that gm2 follows the mobility as gm1·gm3 does and k holds over temperature. One sixteenth of it is a fixed copy of IREF, which narrows its spread over the corners and with it the second harmonic of Io. The cascode levels VL0 and VC stand on VMID through a resistor string, which keeps supply ripple off the OTA inputs and makes VMID the core's signal ground. The core therefore follows VMID: OTA2's compensation returns to M, OTA2's tail is cascoded on the NB line so that IB2 does not move with VMID, and a capacitor on OTA1's diode side feeds VL the current that its gates draw when VMID moves. The devices that set the offset are sized for the four-quadrant version, which adds two cores' offsets (see below).

| range | RANGE | Iin | IB | full scale (FS) | k |
|---|---|---|---|---|---|
| high | VDD | 0 to 100 uA | 20 to 100 uA | 50 uA | 5000 1/A |
| low | VSS | 0 to 20 uA | 4 to 20 uA | 10 uA | 25000 1/A |

## Results

Every figure below comes from one whole run of `.ci/run` (`make check`) on a clean clone with an empty HOME, on commit 6feda1b on 2026-12-26, in which trim_gain held both ranges in one row, with the gain trim built, the core drawn and extracted (capacitance only) and every other block as its schematic, unless the row says otherwise. Every row but the trim's is measured at the mid-range code 64 with the trim idle. Figures are the worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless the row names fewer. In that run signoff/multiplier4q.toml and signoff/core.toml are SIGNOFF PASS. signoff/multiplier.toml ended SIGNOFF FAIL: its rows failed only where signoff/pending lists them (the trim's spread over mismatch in the low range), but the patch of the two planted faults on R_L no longer applied to the input network, which the trim had changed. That patch is regenerated since, and applied to a copy it took the ratio row at tt to −17.26 % (`signoff sim signoff/multiplier.toml ratio --corner tt`); the whole run has not been repeated. The five configurations of the blocks that are still schematics are SIGNOFF OPEN, each with one row that the block's own capacitance moves once it is drawn, and signoff/pending lists those five rows, the trim's spread, the gain trim's logic, which is not built yet, and two of the project's own rows that miss at some crossing corners (below).

| row | limit | figure | where | netlist |
|---|---|---|---|---|
| nl_high, high-range nonlinearity, 21 × 17 grid | ≤ 1.5 % FS (extracted) | 0.595 % FS | ff_cold | core extracted |
| nl_low, low-range nonlinearity, 21 × 17 grid | ≤ 2 % FS (extracted) | 0.586 % FS | ff_cold | core extracted |
| offset, \|mean\| + 3σ at Iin = 0, 30 samples | ≤ 8 % FS | 5.20 % FS | tt, low range | core extracted |
| offset, the same over 300 samples | ≤ 8 % FS | 4.70 % FS | tt, low range | core extracted, before the gain trim, doc/notes/offset.md |
| ratio, k_low/k_high against 5 | within ±3 % | −0.044 % | ff_cold | core extracted |
| bandwidth, Io/Iin at mid-scale | ≥ 1 MHz (extracted) | 1.70 MHz | ss_hot, low range | core extracted |
| stability, OTA2 loop phase margin | ≥ 60° | 63.8° | ff_cold, high range | core extracted |
| channel_typical, whole channel at tt | ≤ 3 % FS | 0.45 % FS | tt | core extracted |
| channel, whole channel | ≤ 3 % FS | 0.65 % FS | ff_hot | core extracted |
| supply, high range at full scale | ≤ 1.2 mA | 0.771 mA | tt | core extracted |
| gain (stretch), k over 5000 1/A | 0.8 to 1.2 | 0.993 to 1.021 | ss_hot, ff_cold | core extracted |
| model, Verilog-A model against the transistors, 21 × 17 high-range grid | ≤ 0.5 % FS | 0.151 % FS | ff_cold | model fitted at each corner on the core extracted |
| thd (stretch), 50 uA sine on 50 uA at full-scale IB | ≤ -50 dBc | -58.8 dBc | ff_hot | model |
| core's own configuration, nl_high | ≤ 1.5 % FS | 0.595 % FS, DRC clean, LVS match | ff_cold | core extracted |

The project adds rows of its own: four on the transconductor from the transfer bench, which sweeps FB in both ranges, two on the range pin from a staircase of RANGE, one on the tail mirror's two loops, one on a closed-loop step of OTA2's loop, one on power-up, two on the fitted model, so that a circuit fault that the model refits still shows, one on the gain over temperature, four on supply ripple, two with VMID held and two with VMID made as VDD/2, and a stretch row on the range ratio over mismatch.

| row | limit | figure | where |
|---|---|---|---|
| ib_floor, floor under 20 uA (4 uA low) | ≥ 0 % | 20.8 % | ff_cold |
| ib_clamp, clamp over 100 uA (20 uA low) | ≥ 0 % | 13.0 % | ss_hot |
| ib_sign, sign of dIB/dFB | ≤ -0.5 | -1 | every corner |
| fb_span_match, low-range FB span over high-range | 0.9 to 1.1 | 0.981 | ff_hot |
| range_departure, worst settled Io over the RANGE staircase from the nearer range | ≤ 1 % FS | 0.021 % FS | ss_hot |
| range_idd, largest settled IDD over the staircase | ≤ 1.2 mA | 0.650 mA | ss_cold |
| servo_stability, phase margin of the tail mirror's follower and drain loops | ≥ 60° | 66.9° | ff_cold, high range |
| ota2_step, undershoot of VL after a closed-loop current step into VL | ≤ 15 % | 12.8 % | ff_cold, high range |
| startup, Io after power-up against the operating point | ≤ 0.5 % FS | 0.0004 % FS | ff_hot, low range |
| model_gain_ratio, low-to-high gain ratio of the fitted model | 4.85 to 5.15 | 4.9977 | ff_hot |
| model_pole, dominant pole of the fitted model, lower range | ≥ 1 MHz | 1.70 MHz | ss_hot |
| gain_drift, worst \|k(T)/k(27 °C) − 1\| from -40 to 125 °C, IB at 20, 60 and 100 % | ≤ 3 % | 2.14 % | ff_hot, low range |
| supply_100k, Io per 100 mV of VDD ripple at 100 kHz, VMID held | ≤ 0.1 % FS | 0.064 % FS | ff_cold, low range |
| supply_1m, the same at 1 MHz | ≤ 1 % FS | 0.93 % FS | ss_hot, low range |
| supply_mid_100k, Io per 100 mV of VDD ripple at 100 kHz, VMID made as VDD/2 | ≤ 0.1 % FS | 0.038 % FS | ss_cold, high range |
| supply_mid_1m, the same at 1 MHz | ≤ 1 % FS | 0.98 % FS | ff_hot, low range |
| ratio_mismatch (stretch), k_low/k_high against 5, \|mean\| + 3σ over 30 samples | within ±3 % | 11.67 %, missed | tt |

The stability bench reads OTA2's margin as the distance of the phase from ±180° at unity gain, and refuses a loop gain that turns clockwise around -1 (doc/notes/ota2-phase-margin.md).

The THD figure comes from the model, not from a transient of the transistors. The THD bench also reads the transistors' DC curve at full-scale IB along the same sine. That quasi-static THD is -60.1 to -76.6 dBc over the corners, nearly all of it second harmonic, and the model stays within 4.0 dB of it at every corner (doc/notes/hd2.md, doc/notes/model-terms.md).
k holds over temperature, because OTA2's tail current follows the mobility. The gain_drift row sweeps -40 to 125 °C inside one run at each corner's process, supply and passives and reads at most 2.14 % from k at 27 °C (doc/notes/gain-drift.md). Supply ripple on VDD moves Io by at most 0.064 % FS per 100 mV at 100 kHz and 0.93 % FS at 1 MHz with VMID held, and by 0.038 and 0.98 % FS with VMID made as VDD/2 (doc/notes/supply-ripple.md, doc/notes/vmid-ripple.md, doc/notes/ota1-twin.md). The margins at 1 MHz are thin, 7 and 2 % of the limits, because the offset-setting devices grew for the four-quadrant version and the trim's switches and code buffers load the input network. No deck of any configuration reaches ngspice's transient operating point at any corner in either range, and the command benches fail if one does (doc/notes/op-convergence.md). The plots below are from the same run, core extracted.

![k against temperature](doc/plots/drift.png)

![Io per 100 mV of ripple on VDD, on VMID, and on VDD with VMID as VDD/2, against frequency](doc/plots/ripple.png)

The drawn core is 228.12 × 163.84 um, 37375 um² (core.area_um2 of `signoff run signoff/core.toml`). Its floorplan is in doc/notes/core-layout.md.

![Layout of the core](doc/plots/core_layout.png)

The row benches were also run at nine crossing corners outside CI (`make crossings`, doc/notes/crossings.md), before the gain trim changed the input network, and have not been run there since. Every locked row holds there, and the untrimmed gain stays within 0.975 to 1.035 of nominal. Two of the project's own rows miss at some crossings since the four-quadrant sizes: ota2_step reads up to 16.2 % (limit 15) at ff_3v6_cold_wcs, and supply_mid_1m up to 1.40 % FS (limit 1) at ss_3v0_hot_bcs, ss_3v0_cold_bcs and ff_3v0_hot_bcs. Both stand in signoff/pending, and gain_drift reads 2.97 % (limit 3) at ss_3v0_hot_bcs.

## Gain trim

At start-up the gain trim sets k to k_nom = 1/(20·I_IREF), five times that in the low range, with I_IREF the IREF pin's own current, in the range that RANGE selects. Y takes one of eight coarse taps of the input string and YB one of sixteen fine taps on a divider next to M, so the 7-bit code TC6..TC0 moves k in steps of about 0.21 % from 0.87 to 1.13 of its mid-range value. While TEN is high, test currents made from IREF take the pins' places (circuits/trim_sources.sp), and the conveyor's output is integrated on a capacitor flipped between +It and −It against Iref (circuits/trim_integrator.sp), so the offset cancels and TCMP says whether k is under k_nom. A successive approximation takes one 20 us comparison a bit. Its logic is not built yet: benches/trim.py drives the trim's inputs and runs the search on the transistors, at every corner and over 30 mismatch samples (doc/notes/gain-trim.md). Every other row is measured at the mid-range code 64 with the trim idle.

The trim's rows are in signoff/multiplier.toml, and the figures below come from the same run of `.ci/run`, with every block but the core on its schematic. The search runs in benches/trim.py: seven comparisons of 20 us on the transistors, then the test currents at the final code, from which k_trim = (Io(+It) − Io(−It))/((It+ − It−)·IB_test) is read against k_nom from the IREF pin's own current. The sweep of every code is a transient staircase with the trim idle.

| row | limit | figure | where |
|---|---|---|---|
| trim_gain, abs(k_trim/k_nom − 1) at the final code, high range | ≤ 0.5 % | 0.093 % | tt |
| trim_gain_low, the same in the low range | ≤ 0.5 % | 0.074 % | ff_hot |
| trim_gain_mismatch, mean ± 3σ of k_trim/k_nom − 1 over 30 samples | within ±1.5 % | −1.29 to +1.25 % (high), −1.80 to +1.51 % (low), missed, in signoff/pending | tt |
| trim_grid, abs(slope of k·Iin·IB + a·IB + c at the final code over k_nom − 1) | ≤ 1 % | 0.601 % | ss_hot, low range |
| trim_nl_high, nonlinearity at the final code, 21 × 17 grid | ≤ 1.5 % FS | 0.591 % FS | ff_cold |
| trim_nl_low, the same in the low range | ≤ 2 % FS | 0.590 % FS | ff_cold |
| trim_range_down, k_trim at the code of least gain over the mid-range code's | ≤ 0.88 | 0.8699 | ss_hot, low range |
| trim_range_up, k_trim at the code of most gain over the mid-range code's | ≥ 1.12 | 1.1277 | ss_hot, low range |
| trim_step, largest change of k_trim between adjacent codes | ≤ 0.25 % | 0.228 % | ff_cold, low range |
| trim_monotonic, smallest change between adjacent codes over the mean | ≥ 0.2 | 0.910 | ff_hot, low range |
| trim_code_margin, steps from the final code to the nearer end | ≥ 8 | 57 | ss_hot, both ranges |
| trim_code_margin_mismatch, the same over the 30 samples | ≥ 8 | 48 | tt, low range |
| bandwidth_code_ends, the bandwidth row at codes 0 and 127 | ≥ 1 MHz | 1.69 MHz | ss_hot, low range, code 127 |

The searches ended on codes 60 to 70 at the five corners, within 0.093 % of k_nom in both ranges, 139.5 us after the first comparison began, while the supply drew 0.77 to 0.82 mA (high range) and 0.44 to 0.49 mA (low range). Over the 30 samples the high range stays within ±1.5 %, and the low range's mean −3σ reaches −1.80 %, so trim_gain_mismatch stands in signoff/pending; its test sources alone spread by σ 0.48 % (doc/notes/gain-trim.md). Over every code k_trim runs from 0.870 or less to 1.128 or more of its mid-range value at every corner, in steps of at most 0.228 %, and at the mid-range code the untrimmed k lies within 0.988 to 1.009 of k_nom over the corners. The planted fault tests/faults/iref_unit_missing.patch leaves one of Iref's high-range units out; it drives the high range's search to code 0, 13 to 14 % under k_nom, and trim_gain catches it.

![k_trim against the code at tt, with the spread of the mid-range code over the corners](doc/plots/trim_codes.png)

## Four-quadrant version

circuits/multiplier4q.sp is the four-quadrant version, for a bridgeless or totem-pole PFC that senses the line unrectified, and for power metering. It has the same pins and delivers Io = k·Iin·(IBP − IBN) with Iin signed. It is built from the same leaf blocks: one bias block, so one trigger selects the range of both conveyors, two transconductors, the second with FB and VREF swapped, one input network whose Y and YB drive both cores, and two tail mirrors, cores and output mirrors, the second output mirror with GA and GB swapped so that it sinks what the first sources.

```
 FB ──┬─►┌────────────────┐ IBP ┌─────────────┐ ┌──────┐ GA, GB ┌───────────────┐
 VREF ┼─►│ transconductor │────►│ tail_mirror │►│ core │───────►│ output_mirror │──┐
      │  └────────────────┘     └─────────────┘ └──────┘        └───────────────┘  ├──► IOUT
      │  ┌────────────────┐ IBN ┌─────────────┐ ┌──────┐ GB, GA ┌───────────────┐  │
      └─►│ transconductor │────►│ tail_mirror │►│ core │───────►│ output_mirror │──┘
  (FB and VREF swapped)         └─────────────┘ └──────┘        └───────────────┘
 IIN ─►┌───────────────┐ Y and YB to both OTA1 pairs, M = VMID to both cores
       │ input_network │
       └───────────────┘      one bias block: every bias line and RH, RL to both conveyors
```

IBP = I_mid + B·(i_REF − i_FB) and IBN = I_mid − B·(i_REF − i_FB), so their sum does not move with FB. The transconductor's own I_mid is 64.4 to 64.8 uA at FB = VREF, and with each IB within 20 to 100 uA, IBP − IBN spans ±70 uA. Full scale is therefore FS4 = 35 uA in the high range and 7 uA in the low range, and the version's rows are in % FS4. Each core runs at the one-quadrant operating point. The figures below come from signoff/multiplier4q.toml in the same run, with both cores extracted (doc/notes/four-quadrant.md).

| row | limit | figure | where |
|---|---|---|---|
| nl4q, deviation from the best-fit k·Iin·(IBP − IBN), 21 × 17 signed grid | ≤ 1.5 % FS4 | 0.460 % FS4 | ss_cold, low range |
| quadrants, sign of Io at the four corners of the grid | all four right | 4 of 4 | every corner |
| feedthrough_x, largest change of Io over Iin at IBP = IBN | ≤ 0.5 % FS4 | 0.012 % FS4 | ff_hot, high range |
| feedthrough_y, largest change of Io over IBP − IBN at Iin = 0 | ≤ 0.5 % FS4 | 0.152 % FS4 | ff_hot, high range |
| offset4q, \|mean\| + 3σ at Iin = 0 and IBP = IBN, 30 samples | ≤ 8 % FS4 | 7.65 % FS4 | tt, low range |
| offset4q, the same over 300 samples (outside CI, before the gain trim) | ≤ 8 % FS4 | 7.11 % FS4 | tt, low range |
| bandwidth4q, Io/Iin at Iin = +50 uA, IBP − IBN = +35 uA (1/5 low) | ≥ 1 MHz | 2.06 MHz | ss_hot, low range |
| supply4q, at full-scale Iin and IBP | ≤ 2.4 mA | 1.146 mA | tt |
| range_departure4q, settled Io over a RANGE staircase | ≤ 1 % FS4 | 0.0031 % FS4 | ss_hot |
| model4q, Verilog-A model against the transistors on the nl4q grid | ≤ 0.5 % FS4 | 0.053 % FS4 | ff_hot |
| feedthrough_x_mismatch (stretch), 3σ over 30 samples | within ±2 % FS4 | 5.54 % FS4, missed | tt, low range |
| feedthrough_y_mismatch (stretch), 3σ over 30 samples | within ±2 % FS4 | 2.89 % FS4, missed | tt, low range |

Under mismatch the two cores' gains and offsets differ, and the feedthroughs miss their stretch window of 2 % FS4. Two cores add their offsets in quadrature, so the devices that set the offset grew for this version (doc/notes/offset.md). Over 300 samples the offset meets its limit of 8 % FS4 in both ranges but misses the design target of 6.5 % FS4, by 0.10 (high) and 0.61 (low) % FS4, because growing the devices further broke the one-quadrant rows on supply ripple and bandwidth. The planted fault leaves the second output mirror unswapped, and the quadrants row catches it.

![Io against signed Iin at five levels of IBP − IBN, both ranges](doc/plots/four_quadrant.png)

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IIN | current in | rectified-line sense current, 0 to 100 uA (high) or 0 to 20 uA (low) |
| FB | voltage in | voltage-loop feedback against VREF; a high FB lowers IB |
| VREF | voltage in | 1.5 V reference of the transconductor |
| VMID | voltage in | mid-rail reference at VDD/2 from a buffer, with 1 kohm or less of source resistance to 10 MHz, and the core's signal ground; it carries the level string's 10 uA less the conveyor's X current, and Iin where the IIN source does not return to it (datasheet, VMID) |
| IREF | current in | 10 uA bias reference |
| RANGE | logic in | VDD for the high range, VSS for the low range; static |
| IOUT | current out | Io into a next stage held at 1.5 V |
| TEN | logic in | trim enable: high while the gain trim runs at start-up, low in operation |
| TPH | logic in | trim phase: low for +It, high for -It and the integrator's flip |
| TINT | logic in | high while the integrator takes Io, low while Io is dumped to VMID |
| TRST | logic in | high to reset the integrator |
| TC6 to TC0 | logic in | trim code, TC6 the most significant bit; 64 is the mid-range code |
| TCMP | logic out | high after a comparison when k is under k_nom |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machine (`signoff help`). It runs the benches of signoff/multiplier.toml at every corner and holds each figure to the locked rows of signoff/multiplier.limits.toml. signoff/multiplier4q.toml, of the same kind, holds the four-quadrant version to rows of its own, which are not locked. signoff/core.toml, of kind analog, runs DRC and LVS on the drawn core and holds the linearity of its extraction to signoff/core.limits.toml. Each block that is still a schematic has a configuration of kind analog of its own (signoff/bias.toml, transconductor.toml, tail_mirror.toml, input_network.toml and output_mirror.toml), with the one locked row that its capacitance moves once it is drawn. Until then that row runs on the schematic and fails as not drawn, and it stands in signoff/pending. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which `make check` prints at the end.

The models are Verilog-A, and `make model` compiles them with OpenVAF (`openvaf`, installed on the build machine) into build/model. The conveyor's model, build/model/multiplier.osdi, is loaded by the [spice] section of signoff/multiplier.toml, and the four-quadrant version's, build/model/multiplier4q.osdi, by that of signoff/multiplier4q.toml.

To set up and run the checks:

```
export PDK_ROOT=/opt/pdk
python3 -m pip install pytest numpy klayout
```

Then `make check` compiles the models, runs the tests, draws the core with KLayout, runs `signoff run` whole on each configuration in signoff/ (the multiplier, its four-quadrant version, the drawn core and the five undrawn blocks), the multiplier's beside the others because its trim searches take the longest, and prints signoff/pending. The whole of `.ci/run` took about two hours on 8 cores in the run that the tables give, in which trim_gain still held both ranges, so that the planted fault on Iref ran ten searches, two at a time, after the configuration's rows had ended. trim_gain now holds the high range and trim_gain_low the low, and the fault runs the five high-range searches alone.

| target | what it does |
|---|---|
| `make sim` | the whole-channel bench at tt, with its figures |
| `make layout` | draws the core into build/layout/core.gds |
| `make model` | compiles model/multiplier.va and model/multiplier4q.va into build/model |
| `make check` | tests, the layout, every configuration, then the open items |
| `make op` | Vds - Vdsat of every tail, cascode, follower and OTA2 tail source at the 115 uA clamp, five corners, both ranges |
| `make tail-ratio` | OTA1's tail current against the tail mirror's units over the IB span, five corners |
| `make offset-budget RUN=folder` | the offset's sigma by device group, from one sample folder of a schematic offset or offset4q run |
| `make thd-stages` | the second harmonic that each conveyor stage adds along the THD bench's sine, and with OTA2's tail current forced, five corners |
| `make layout-rules` | latch-up distance and wide-line spacing of the drawn core, measured by scripts/layout_rules.py |
| `make crossings` | the row and block benches at the nine crossing corners, outside CI |
| `make gm-law` | gm/√Id of the OTA1 and OTA3 pairs and the grid-fit metric, five corners |
| `make plots` | redraws the datasheet's curves in doc/plots/ from the last `make check`, or from RUN= and RUN4Q= spec folders (needs matplotlib) |

While you design, run one bench at one corner, for example `signoff sim signoff/multiplier.toml linearity --corner ss_hot`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits, and the conveyor and multiplier of each version |
| layout/ | the klayout.db script that draws the core |
| model/ | the Verilog-A models of the conveyor and of the four-quadrant version |
| benches/ | the decks and command benches of the rows, and in benches/blocks/ a bench for each block |
| measure/ | the fit, nonlinearity, ratio, transfer, waveform, model-fit, loop-margin and THD code that the benches print through |
| scripts/ | the operating-point, tail-ratio and THD-stage tables, the layout measurements and the plots |
| signoff/ | the configurations, their locked limits and the open items |
| crossings/ | the configuration of the crossing corners, outside CI |
| doc/ | the datasheet, the design review and the design notes |
| tests/ | pytest tests of measure/, scripts/ and the compiled model, their own cases in tests/cases/, and the planted faults in tests/faults/ |
