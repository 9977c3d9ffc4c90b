* Three-OTA conveyor core

* Junction areas are left at zero, so the kit's models compute them from w and ng.
.subckt core VDD VSS Y YB M VL VLFB VL0 TAIL TAIL2 VC VCPL VCN NB GA GB T1

* OTA1 input pair, Y against YB
* w/l 5 keeps Vgs under VMID at the ss_hot clamp, 2000 um2 a device holds the four-quadrant offset.
* The M-side gate takes YB, the twin of Y, so that both gates lag alike when VMID moves.
xm1a d1a Y s1a VSS sg13_hv_nmos w=100u l=20u ng=4 $ 2000 um2 for the offset share
xm1b d1b YB s1b VSS sg13_hv_nmos w=100u l=20u ng=4 $ matches xm1a

* OTA1 degeneration
* 250 ohm a side flattens the moderate-inversion rise of gm/sqrt(Id)
xr1a s1a T1 VSS rppd w=8u l=7.47u $ 250 ohm, 8 um wide for matching
xr1b s1b T1 VSS rppd w=8u l=7.47u $ 250 ohm, 8 um wide for matching

* OTA1 tail, five TU units
xm1t1 T1 TAIL VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU, w/l 20 keeps Vdsat near 0.2 V at the clamp
xm1t2 T1 TAIL VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
xm1t3 T1 TAIL VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
xm1t4 T1 TAIL VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
xm1t5 T1 TAIL VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU

* OTA1 drain cascodes
xm1ca VL VC d1a VSS sg13_hv_nmos w=20u l=1u ng=2 $ narrow enough to hold d1a near VC - 1.1 V
xm1cb x1b VC d1b VSS sg13_hv_nmos w=20u l=1u ng=2 $ matches xm1ca

* VMID follower current for VL
* When VMID moves, VL must follow VL0. The gates of xm3a and xm2b, whose sources follow at about
* 0.8 through the body effect, and the wiring then draw current from VL, which OTA2 could only
* supply through an error on VL. This capacitor draws the same current through the diode side of
* OTA1's load, whose copy supplies VL. It is sized with the gate twin in place (doc/notes/ota1-twin.md).
xcn VSS d1b cap_cmim w=30u l=30u $ about 1.4 pF, bottom plate on d1b

* OTA1 load, diode on the M side
* w/l 12 keeps Vsg near 1.2 V at the 60 uA clamp
xm1pb p1b x1b VDD VDD sg13_hv_pmos w=60u l=5u ng=6 $ 300 um2, Vsg 1.2 V at 60 uA
xm1qb x1b VCPL p1b VDD sg13_hv_pmos w=60u l=1u ng=6 $ short, wide cascode for a small Vsg
xm1pa p1a x1b VDD VDD sg13_hv_pmos w=60u l=5u ng=6 $ matches xm1pb
xm1qa VL VCPL p1a VDD sg13_hv_pmos w=60u l=1u ng=6 $ matches xm1qb

* OTA2 pair, VL0 against VLFB
* w/l 4 at 20 uA a side, strong inversion for a wide input range
xm2a d2a VL0 t2 VSS sg13_hv_nmos w=48u l=12u ng=4 $ 576 um2 for the offset, w/l 4 keeps gm2
xm2b d2b VLFB t2 VSS sg13_hv_nmos w=48u l=12u ng=4 $ matches xm2a

* OTA2 tail, two TU units on TAIL2 for 40 uA
xm2t1 t2c TAIL2 VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
xm2t2 t2c TAIL2 VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU

* OTA2 tail cascode on the NB line
* t2 follows VMID, and the bare tail's output conductance moved IB2, and so k, by 4.5 % per volt
* of VMID. The NB line holds the tail drains about 0.1 V over their Vdsat at every corner.
xm2tc t2 NB t2c VSS sg13_hv_nmos w=60u l=0.5u ng=6 $ w/l 120, a low Vgs leaves the tail its room

* OTA2 drain cascodes
xm2ca x2a VC d2a VSS sg13_hv_nmos w=10u l=1u ng=2 $ w/l 10 at 30 uA
xm2cb VL VC d2b VSS sg13_hv_nmos w=10u l=1u ng=2 $ matches xm2ca

* OTA2 load, diode on the VL0 side
* 143 um2 a device for the offset still leaves the mirror pole above the loop's crossing
xm2pa p2a x2a VDD VDD sg13_hv_pmos w=34u l=4.2u ng=2 $ w/l 8 like the OTA1 loads at half the current
xm2qa x2a VCPL p2a VDD sg13_hv_pmos w=24u l=1u ng=2 $ short cascode
xm2pb p2b x2a VDD VDD sg13_hv_pmos w=34u l=4.2u ng=2 $ matches xm2pa
xm2qb VL VCPL p2b VDD sg13_hv_pmos w=24u l=1u ng=2 $ matches xm2qa

* OTA3 pair, VL against VL0
* w/l 10 with 700 ohm a side: the degeneration takes up the rest of the gm-law slope
xm3a d3a VL s3a VSS sg13_hv_nmos w=64u l=6.4u ng=4 $ 410 um2 for the offset, w/l 10
xm3b d3b VL0 s3b VSS sg13_hv_nmos w=64u l=6.4u ng=4 $ matches xm3a
xr3a s3a t3 VSS rppd w=4u l=10.55u $ 700 ohm, 4 um wide for matching
xr3b s3b t3 VSS rppd w=4u l=10.55u $ 700 ohm, 4 um wide for matching

* OTA3 tail, three TU units
xm3t1 t3 TAIL VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
xm3t2 t3 TAIL VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
xm3t3 t3 TAIL VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU

* OTA3 drain cascodes
xm3ca GA VC d3a VSS sg13_hv_nmos w=10u l=1u ng=2 $ w/l 10 at 45 uA
xm3cb GB VC d3b VSS sg13_hv_nmos w=10u l=1u ng=2 $ matches xm3ca

* OTA3 loads, a diode on each side
* an output unit of 36 um copies 0.6 of a side;
* w/l 12 holds GA and GB near VDD - 1.2 V, above the VC cascodes' floor
xm3pa p3a GA VDD VDD sg13_hv_pmos w=60u l=5u ng=6 $ six 10 um fingers
xm3qa GA VCPL p3a VDD sg13_hv_pmos w=60u l=1u ng=6 $ short cascode
xm3pb p3b GB VDD VDD sg13_hv_pmos w=60u l=5u ng=6 $ matches xm3pa
xm3qb GB VCPL p3b VDD sg13_hv_pmos w=60u l=1u ng=6 $ matches xm3qa

* OTA3 return to M, the A side sourced and the B side sunk
xm3ra r3a GA VDD VDD sg13_hv_pmos w=60u l=5u ng=6 $ 1x copy of the A side
xm3rac M VCPL r3a VDD sg13_hv_pmos w=60u l=1u ng=6 $ short cascode
xm3rb r3b GB VDD VDD sg13_hv_pmos w=60u l=5u ng=6 $ 1x copy of the B side
xm3rbc x3n VCPL r3b VDD sg13_hv_pmos w=60u l=1u ng=6 $ short cascode

* OTA3 return mirror, w/l 3.5 at the NU density
xm3nd n3d x3n VSS VSS sg13_hv_nmos w=28u l=8u ng=4 $ w/l 3.5, 224 um2
xm3ndc x3n VCN n3d VSS sg13_hv_nmos w=20u l=1u ng=2 $ w/l 20 keeps n3d above the mirror's Vdsat at VCN
xm3no n3o x3n VSS VSS sg13_hv_nmos w=28u l=8u ng=4 $ matches xm3nd
xm3noc M VCN n3o VSS sg13_hv_nmos w=20u l=1u ng=2 $ matches xm3ndc

* OTA2 loop compensation
* the lead resistor puts a zero near 9.5 MHz, against the low fT of the 576 um2 OTA2 pair and the
* slower mirror of its larger load.
* It returns to M, because VL must follow VMID: returned to VSS it made Io follow VMID ripple.
xcc VL vcc cap_cmim w=36u l=36u $ about 2 pF
xrcc vcc M VSS rppd w=1u l=32u $ about 8.4 kohm
.ends core
