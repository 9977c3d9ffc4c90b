# Core layout

The three-OTA core is drawn by layout/core.py with klayout.db and the kit's SG13_dev PCells (nmosHV, pmosHV, rppd, cmim, ptap1, ntap1, via_stack). `make layout` runs it in `klayout -zz` with KLAYOUT_PATH set from PDK_ROOT and writes build/layout/core.gds, and `make check` builds it before any sign-off run. The cell holds exactly the devices and nets of circuits/core.sp, whose wire-load capacitors were removed once the extraction replaced them.

![Core layout](../plots/core_layout.png)

To redraw the picture after `make layout`, run `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/layout_png.py`.

## Floorplan

Five NMOS rows are stacked above the bottom of the substrate ring, and four PMOS rows above them in one n-well. Each row starts at the same x, so the cascode groups at the left of the rows line up under the VC and VCPL columns. The rows from the bottom are listed below.

| row | devices, left to right | pattern |
|---|---|---|
| OTA3 return mirror | xm3ndc/xm3noc, xm3nd/xm3no | cascodes ABBA, mirror in one instance with its drains alternating (ABBAABBA) |
| OTA1 pair | xm1ca/xm1cb, dummy, xm1a/xm1b, dummy | ABBAABBA, one instance per run of fingers, so s1a and s1b share no diffusion |
| tails | dummy, xm1t1 to xm1t5 and xm3t1 to xm3t3, dummy, xr1a xr3a xr1b xr3b | 32 fingers in one instance, drains in the order ABAABABA ABABAABA (A on T1, B on t3) |
| OTA3 pair | xm3ca/xm3cb, dummy, xm3a/xm3b, dummy | as OTA1 |
| OTA2 pair | xm2ca/xm2cb, dummy, xm2a/xm2b, dummy, xm2t1/xm2t2, xm2tc | pair in one instance on t2, ABBAABBA; the tail cascode's six fingers at the row's right end |
| OTA2 load | xm2qa/xm2qb, dummy, xm2pa/xm2pb, dummy | ABBA |
| OTA1 load | xm1qa/xm1qb, dummy, xm1pa/xm1pb, dummy | ABBAABBAABBA, loads in one instance on VDD |
| OTA3 load | xm3qa/xm3qb, dummy, xm3pa/xm3pb, dummy | as OTA1 load |
| OTA3 return | xm3rac/xm3rbc, dummy, xm3ra/xm3rb, dummy | as OTA1 load |

The tail drain order is symmetric about the centre of the row, so the 20 OTA1 fingers and the 12 OTA3 fingers share one centroid. The OTA1 pair's eight fingers are 25 um wide and 20 um long, and with its dummies and cascodes the row is 220 um long, which sets the width of the core. The four degeneration strips stand side by side at the right end of the tail row, interleaved, with their source ends at the top. The OTA3 strips are 10.55 um long and reach above the 10 um tail fingers, so the height of the tail row follows the tallest strip. The cmim xcc is placed right of the OTA2 row, beyond the OTA2 tail and away from the pairs. Its 32 um lead resistor xrcc stands upright beside it and reaches down to the level of the OTA3 pair row. The follower capacitor xcn, a second cmim 30 um square, stands above xcc, clear of the n-well. Each dummy is one finger of the size of the fingers beside it, with gate, source and drain tied to the row's rail, so LVS drops it.

A ptap1 ring 1 um wide surrounds the core, and a ptap1 tie row 1 um wide runs between every two NMOS rows and ends just past the longer of the two. The farthest N+ point lies in the middle of the OTA1 pair's fingers. Each PMOS row is ringed by ntap1 lines 1 um wide, shared between neighbouring rows, and the n-well encloses them by 0.7 um. One ThickGateOx rectangle covers the whole cell.

## Wiring

Each row carries one horizontal Metal2 track per net over its Activ, in the order given in the row table of layout/core.py, and every source and drain strip has a via onto its own track. The gates of the nets listed as top nets are strapped in poly above the row and those of the other nets below it, each net on one Metal1 bar. Nets that leave a row run on vertical Metal3 columns, each at one x, which meet their own tracks and bars with vias and cross everything else. The four degeneration nets have their columns over the resistor strips, and the NB and TAIL2 columns run down the middle of their gate bars. Y and YB run side by side, 1 um apart, up the middle of the OTA1 pair. YB's column goes on past its bar under the row to the top of the row, as high as Y's, so that both gate lines cross the same tracks. VL reaches the cmim's top plate on Metal4 and TopMetal1, and the bottom plate meets xrcc on Metal5. xrcc's foot runs down on Metal4 to the tie row between the tail and OTA3 pair rows, and along it to the M column. d1b leaves the OTA1 row on its track to a column beside the capacitors and reaches xcn's bottom plate on Metal5, and xcn's top plate reaches the ring on TopMetal1 and Metal4. Metal2 tracks and Metal3 columns are 0.3 um wide, under the wide-line widths of the kit.

Every port is a Metal3 pin (30/2) with its label (30/25) at the end of its column, at the core's edge.

| edge | ports |
|---|---|
| bottom | VSS, VC, VCN, TAIL, T1, Y, YB, VL, VL0, M, VLFB, TAIL2, NB |
| top | VDD, VCPL, GA, GB |

## Results

All figures below come from the extracted layout unless the row says schematic. The schematic is circuits/core.sp as it now stands, with no wire-load capacitors.

| figure | value | run |
|---|---|---|
| DRC errors | 0 | `signoff run signoff/core.toml` |
| LVS | 50 devices and 17 ports match | `signoff run signoff/core.toml` |
| core.area_um2 | 37375 um² (228.12 x 163.84 um) | `signoff run signoff/core.toml` |
| core.wiring_fF | 1956 fF | `signoff run signoff/core.toml` |

The high-range nonlinearity (nl_high, at most 1.5 % FS) from `signoff run signoff/core.toml`, which `make check` also runs, is listed below. The capacitance-only extraction leaves every DC figure as on the schematic, and `signoff sim signoff/core.toml linearity --schematic` gives the same values to four digits.

| corner | nl_high, extracted |
|---|---|
| tt | 0.226 % FS |
| ss_cold | 0.413 % FS |
| ss_hot | 0.337 % FS |
| ff_cold | 0.591 % FS |
| ff_hot | 0.338 % FS |

In signoff/multiplier.toml the core has its own [[cell]] entry with layout and parasitics "c", so every bench of the channel simulates the extracted core (each run folder's cells.spice says "extracted by Magic"). The figures below come from `signoff sim signoff/multiplier.toml BENCH --corner CORNER`, with `--schematic` for the schematic column.

| bench | corner | figure | extracted | schematic |
|---|---|---|---|---|
| linearity | ss_hot | nl_high | 0.3372 % FS | 0.3372 % FS |
| linearity | ss_hot | nl_low | 0.3524 % FS | 0.3524 % FS |
| stability | ff_cold | phase margin, worse range | 66.23° | 65.57° |
| stability | ff_cold | loop crossing, high range | 6.03 MHz | 6.52 MHz |
| bandwidth | ss_hot | Io/Iin, low range | 1.629 MHz | 1.658 MHz |
| bandwidth | ss_hot | Io/Iin, high range | 1.841 MHz | 1.874 MHz |
| offset, 30 samples | tt | \|mean\| + 3σ, worse range | 3.90 % FS (high) | 5.95 % FS (low) |

The table was made with circuits/core.sp and the layout as they stood with a 12.5 kohm lead resistor (48 um), before it was shortened to 8.4 kohm (doc/notes/op-convergence.md). With the present core, `make check` reads a phase margin of 63.8° at ff_cold and a low-range bandwidth of 1.68 MHz at ss_hot, extracted (datasheet, Characteristics). In the schematic offset run, one high-range sample took its operating point from ngspice's transient fallback after gmin and source stepping had failed. The extraction draws mismatch for each finger, so its offset samples differ from the schematic's. An earlier draft of the layout, with the same devices and wiring placed a fraction of a micrometre differently, gave 4.94 % FS from the same command, so a redraw of the layout can move the offset figure by about 2 % FS.

## Latch-up distance and wide lines

`make layout-rules` runs scripts/layout_rules.py on the drawn core. It measures the largest distance from any N+ active outside a well to a substrate tie (LU.b allows 20 um) and the least space beside the wide lines that the kit's wide-line rules name, on Metal1 to Metal5 and TopMetal2. On the core as drawn the farthest N+ point lies 14.06 um from a tie. No wide shape has any metal within twice its rule's space (0.44 um on Metal1, 0.48 um on Metal4 and Metal5, 1.2 um beside the two Metal5 shapes wider than 10 um, the capacitors' bottom plates), and Metal2, Metal3 and TopMetal2 carry no line wide enough for their rules. With tests/faults/no_tie_rows.patch applied, the script gives 80.35 um.

## Planted fault

tests/faults/no_tie_rows.patch leaves out the tie rows between the NMOS rows and keeps the ring. signoff/core.toml lists it with `build = "make layout"` and `fails = "drc"`. In the patched layout 11 of the 35 N+ areas lie wholly more than 20 um from a tie, so DRC reports 11 LU.b errors. LVS still matches, because the ties are wires and the VSS column still reaches every row.

## Failures met

### Integer PCell parameters

The first run of layout/core.py grew to 24 GB and was stopped. The PCells read an integer w or l (l=10) as metres, not as a string with its unit. place() now passes every w and l as a string such as "10u".

### Mirrored ring piece

The first picture showed the left ring piece drawn below the core. `pya.DTrans(0, 1)` with two integers is a rotation code and a mirror flag, not an offset. Every instance and label is now placed with a DVector.

### NW.e1

DRC reported 4 NW.e1 errors, because the n-well enclosed the ntap1 lines by 0.5 um, against 0.62 um for a tie in N+Activ inside ThickGateOx. The n-well now reaches 0.7 um past the lines.

### Sal.c and Sal.e

DRC reported SalBlock errors at xrcc. The tie row between the OTA3 and OTA2 rows ran the full width of the core and passed under the lead resistor, with Activ and contacts inside its SalBlock. The tie rows now end 1.5 um past the longer of the two rows beside them, short of xcc and xrcc.

### M1.b

DRC reported 20 M1.b errors at the joints of the ring and the tie lines. The ptap1 and ntap1 PCells stop their Metal1 0.08 to 0.16 um inside their Activ, so two abutting pieces leave a gap of 0.1 to 0.16 um. tie() now draws Metal1 over each piece that reaches 0.3 um into the next one.

### Silent exit

With a column moved off its gate bar, layout/core.py stopped with no GDS written, yet `make layout` reported success, because klayout -zz ends with status 0 when a script raises SystemExit with a message. The script's checks now raise RuntimeError, which ends klayout with status 1.
