# zamar-mult

zamar-mult is the current-reference multiplier of a boost power-factor-correction controller, in IHP SG13G2 with sg13_hv devices, for a 3.0 to 3.6 V supply from -40 to 125 °C. It multiplies the rectified-line sense current Iin by the voltage-loop current IB and delivers Io = k·Iin·IB into a next stage held at 1.5 V. A voltage-error transconductor makes IB from the FB pin, and an electronically tunable second-generation current conveyor (ECCCII) forms the product with three OTAs, gmT = gm1·gm3/gm2 = 2·KT·IB, so that Io = 2·KT·R·IB·Iin.

```
 FB ───►┌────────────────┐ IB ┌─────────────┐ TAIL ┌────────────────────────┐ GA, GB ┌───────────────┐
 VREF ─►│ transconductor │───►│ tail_mirror │─────►│ core                   │───────►│ output_mirror │──► IOUT
        │ 5 switched     │    │ 5 units, I0 │      │ OTA1 ─► VL ─► OTA3     │        │ 5 unit        │    (1.5 V)
        │ slices         │    │ drain at T1 │◄─────│   OTA2 = 1/gm2 on VL   │        │ branches      │
        └────────────────┘    └─────────────┘      └────────────────────────┘        └───────────────┘
 IIN ──►┌───────────────┐  Y (gate of OTA1)                  ▲ M
        │ input_network │──────────────────────────────────────┤
        │ R_H or 5 R_H  │── M ──► VMID pin ────────────────────┘
        └───────────────┘
 IREF ─►┌──────┐  PB, VCN, VCP, VCPL, TAIL2, VL0, VC, RH, RL to every block, NB to the core
 RANGE ►│ bias │  RANGE through a Schmitt trigger
 VMID ─►│      │  VL0 and VC on a resistor string from VMID
        └──────┘
```

Iin flows through an rppd resistor from Y to M, which the VMID pin holds at mid-rail, so OTA1 sees Iin·R whatever the impedance of the mid-rail reference. OTA2 is diode-connected through VL and VLFB and turns OTA1's output current into a voltage on VL. OTA3 converts it back into a current, which it returns to M and which the output mirror copies to IOUT. Every OTA output is cascoded. The tail mirror's units feed the OTA1 and OTA3 tails through the TAIL line, and their common drain is held at OTA1's tail node, which the core brings out as T1, so the tails copy IB at the same drain voltage over the whole span. The range pin switches unit devices only, so the core runs at the same operating point in both ranges, and a Schmitt trigger gives every RANGE voltage exactly one range. OTA2's tail current TAIL2 is mostly a square-law current of IREF, so that gm2 follows the mobility as gm1·gm3 does and k holds over temperature. One sixteenth of it is a fixed copy of IREF, which narrows its spread over the corners and with it the second harmonic of Io. The cascode levels VL0 and VC stand on VMID through a resistor string, which keeps supply ripple off the OTA inputs and makes VMID the core's signal ground. The core therefore follows VMID: OTA2's compensation returns to M, OTA2's tail is cascoded on the NB line so that IB2 does not move with VMID, and a capacitor on OTA1's diode side feeds VL the current that its gates draw when VMID moves.

| range | RANGE | Iin | IB | full scale (FS) | k |
|---|---|---|---|---|---|
| high | VDD | 0 to 100 uA | 20 to 100 uA | 50 uA | 5000 1/A |
| low | VSS | 0 to 20 uA | 4 to 20 uA | 10 uA | 25000 1/A |

## Results

Every figure below comes from one whole run of `.ci/run` (`make check`) on a clean clone with an empty HOME, with the core drawn and extracted (capacitance only) and every other block as its schematic, unless the row says otherwise. Figures are the worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless the row names fewer. In that run signoff/multiplier.toml and signoff/core.toml are SIGNOFF PASS. The five configurations of the blocks that are still schematics are SIGNOFF OPEN, each with one row that the block's own capacitance moves once it is drawn, and signoff/pending lists those five rows and the two parts of the later work.

| row | limit | figure | where | netlist |
|---|---|---|---|---|
| nl_high, high-range nonlinearity, 21 × 17 grid | ≤ 1.5 % FS (extracted) | 0.572 % FS | ff_cold | core extracted |
| nl_low, low-range nonlinearity, 21 × 17 grid | ≤ 2 % FS (extracted) | 0.563 % FS | ff_cold | core extracted |
| offset, \|mean\| + 3σ at Iin = 0, 30 samples | ≤ 8 % FS | 6.58 % FS | tt, low range | core extracted |
| offset, the same over 300 samples | ≤ 8 % FS | 6.18 % FS | tt, low range | core extracted, doc/notes/offset.md |
| ratio, k_low/k_high against 5 | within ±3 % | 0.066 % | ff_hot | core extracted |
| bandwidth, Io/Iin at mid-scale | ≥ 1 MHz (extracted) | 1.93 MHz | ss_hot, low range | core extracted |
| stability, OTA2 loop phase margin | ≥ 60° | 68.2° | ff_cold, low range | core extracted |
| channel_typical, whole channel at tt | ≤ 3 % FS | 0.37 % FS | tt | core extracted |
| channel, whole channel | ≤ 3 % FS | 0.58 % FS | ff_hot | core extracted |
| supply, high range at full scale | ≤ 1.2 mA | 0.771 mA | tt | core extracted |
| gain (stretch), k over 5000 1/A | 0.8 to 1.2 | 0.997 to 1.012 | ff_hot, ff_cold | core extracted |
| model, Verilog-A model against the transistors, 21 × 17 high-range grid | ≤ 0.5 % FS | 0.149 % FS | ff_cold | model fitted at each corner on the core extracted |
| thd (stretch), 50 uA sine on 50 uA at full-scale IB | ≤ -50 dBc | -59.1 dBc | ff_hot | model |
| core's own configuration, nl_high | ≤ 1.5 % FS | 0.572 % FS, DRC clean, LVS match | ff_cold | core extracted |

The project adds rows of its own: four on the transconductor from the transfer bench, which sweeps FB in both ranges, two on the range pin from a staircase of RANGE, one on the tail mirror's two loops, one on a closed-loop step of OTA2's loop, one on power-up, two on the fitted model, so that a circuit fault that the model refits still shows, one on the gain over temperature and four on supply ripple, two with VMID held and two with VMID made as VDD/2.

| row | limit | figure | where |
|---|---|---|---|
| ib_floor, floor under 20 uA (4 uA low) | ≥ 0 % | 20.8 % | ff_cold |
| ib_clamp, clamp over 100 uA (20 uA low) | ≥ 0 % | 13.0 % | ss_hot |
| ib_sign, sign of dIB/dFB | ≤ -0.5 | -1 | every corner |
| fb_span_match, low-range FB span over high-range | 0.9 to 1.1 | 0.981 | ff_hot |
| range_departure, worst settled Io over the RANGE staircase from the nearer range | ≤ 1 % FS | 0.012 % FS | ss_hot |
| range_idd, largest settled IDD over the staircase | ≤ 1.2 mA | 0.650 mA | ss_cold |
| servo_stability, phase margin of the tail mirror's follower and drain loops | ≥ 60° | 67.7° | ff_cold, high range |
| ota2_step, undershoot of VL after a closed-loop current step into VL | ≤ 15 % | 9.2 % | ff_cold, high range |
| startup, Io after power-up against the operating point | ≤ 0.5 % FS | 0.00001 % FS | ff_cold, high range |
| model_gain_ratio, low-to-high gain ratio of the fitted model | 4.85 to 5.15 | 4.9991 | ff_hot |
| model_pole, dominant pole of the fitted model, lower range | ≥ 1 MHz | 1.93 MHz | ss_hot |
| gain_drift, worst \|k(T)/k(27 °C) − 1\| from -40 to 125 °C, IB at 20, 60 and 100 % | ≤ 3 % | 1.75 % | ff, low range |
| supply_100k, Io per 100 mV of VDD ripple at 100 kHz, VMID held | ≤ 0.1 % FS | 0.050 % FS | ss_cold, low range |
| supply_1m, the same at 1 MHz | ≤ 1 % FS | 0.76 % FS | ss_hot, low range |
| supply_mid_100k, Io per 100 mV of VDD ripple at 100 kHz, VMID made as VDD/2 | ≤ 0.1 % FS | 0.058 % FS | ff_cold, high range |
| supply_mid_1m, the same at 1 MHz | ≤ 1 % FS | 0.49 % FS | ff_hot, low range |

The stability bench reads OTA2's margin as the distance of the phase from ±180° at unity gain, and refuses a loop gain that turns clockwise around -1 (doc/notes/ota2-phase-margin.md).

The THD figure comes from the model, not from a transient of the transistors. The THD bench also reads the transistors' DC curve at full-scale IB along the same sine. That quasi-static THD is -60.3 to -77.9 dBc over the corners, nearly all of it second harmonic, and the model stays within 3.5 dB of it at every corner (doc/notes/hd2.md, doc/notes/model-terms.md).
k holds over temperature, because OTA2's tail current follows the mobility. The gain_drift row sweeps -40 to 125 °C inside one run at each corner's process, supply and passives and reads at most 1.75 % from k at 27 °C (doc/notes/gain-drift.md). Supply ripple on VDD moves Io by at most 0.050 % FS per 100 mV at 100 kHz and 0.76 % FS at 1 MHz with VMID held, and by 0.058 and 0.49 % FS with VMID made as VDD/2 (doc/notes/supply-ripple.md, doc/notes/vmid-ripple.md). No deck of any configuration reaches ngspice's transient operating point at any corner in either range, and the command benches fail if one does (doc/notes/op-convergence.md). The plots below are from the same run, core extracted.

![k against temperature](doc/plots/drift.png)

![Io per 100 mV of ripple on VDD, on VMID, and on VDD with VMID as VDD/2, against frequency](doc/plots/ripple.png)

The drawn core is 192.74 × 142.40 um, 27446 um² (core.area_um2 of `signoff run signoff/core.toml`). Its floorplan is in doc/notes/core-layout.md.

![Layout of the core](doc/plots/core_layout.png)

The row benches were also run at nine crossing corners outside CI (`make crossings`, doc/notes/crossings.md). Every row holds there, and the untrimmed gain stays within 0.953 to 1.036 of nominal.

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

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machine (`signoff help`). It runs the benches of signoff/multiplier.toml at every corner and holds each figure to the locked rows of signoff/multiplier.limits.toml. signoff/core.toml, of kind analog, runs DRC and LVS on the drawn core and holds the linearity of its extraction to signoff/core.limits.toml. Each block that is still a schematic has a configuration of kind analog of its own (signoff/bias.toml, transconductor.toml, tail_mirror.toml, input_network.toml and output_mirror.toml), with the one locked row that its capacitance moves once it is drawn. Until then that row runs on the schematic and fails as not drawn, and it stands in signoff/pending. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which `make check` prints at the end.

The models are Verilog-A, and `make model` compiles them with OpenVAF (`openvaf`, installed on the build machine) into build/model. The conveyor's model, build/model/multiplier.osdi, is loaded by the [spice] section of signoff/multiplier.toml, and the four-quadrant version's, build/model/multiplier4q.osdi, by that of signoff/multiplier4q.toml.

To set up and run the checks:

```
export PDK_ROOT=/opt/pdk
python3 -m pip install pytest numpy klayout
```

Then `make check` compiles the model, runs the tests, draws the core with KLayout, runs `signoff run` whole on each configuration in signoff/ (the multiplier, the drawn core and the five undrawn blocks), and prints signoff/pending. The whole of `.ci/run` took 9 minutes 17 seconds on 8 cores.

| target | what it does |
|---|---|
| `make sim` | the whole-channel bench at tt, with its figures |
| `make layout` | draws the core into build/layout/core.gds |
| `make model` | compiles model/multiplier.va and model/multiplier4q.va into build/model |
| `make check` | tests, the layout, every configuration, then the open items |
| `make op` | Vds - Vdsat of every tail, cascode, follower and OTA2 tail source at the 115 uA clamp, five corners, both ranges |
| `make tail-ratio` | OTA1's tail current against the tail mirror's units over the IB span, five corners |
| `make thd-stages` | the second harmonic that each conveyor stage adds along the THD bench's sine, and with OTA2's tail current forced, five corners |
| `make layout-rules` | latch-up distance and wide-line spacing of the drawn core, measured by scripts/layout_rules.py |
| `make crossings` | the row and block benches at the nine crossing corners, outside CI |
| `make gm-law` | gm/√Id of the OTA1 and OTA3 pairs and the grid-fit metric, five corners |
| `make plots` | redraws the datasheet's curves in doc/plots/ from the last `make check` (needs matplotlib) |

While you design, run one bench at one corner, for example `signoff sim signoff/multiplier.toml linearity --corner ss_hot`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits |
| layout/ | the klayout.db script that draws the core |
| model/ | the Verilog-A models of the conveyor and of the four-quadrant version |
| benches/ | the decks and command benches of the rows, and in benches/blocks/ a bench for each block |
| measure/ | the fit, nonlinearity, ratio, transfer, waveform, model-fit, loop-margin and THD code that the benches print through |
| scripts/ | the operating-point, tail-ratio and THD-stage tables, the layout measurements and the plots |
| signoff/ | the configurations, their locked limits and the open items |
| crossings/ | the configuration of the crossing corners, outside CI |
| doc/ | the datasheet, the design review and the design notes |
| tests/ | pytest tests of measure/, scripts/ and the compiled model, their own cases in tests/cases/, and the planted faults in tests/faults/ |
