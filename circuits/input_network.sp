* Input resistors and range switches

* Junction areas are left at zero, so the kit's models compute them from w and ng.
.subckt input_network VDD VSS IIN M Y YB RH RL

* R_H, one unit of 425 ohm
* Vy reaches about 43 mV at 100 uA, which holds down the swing on VL and so the curvatures of OTA2
* and OTA3; w=4u for matching, one strip
xrh a M VSS rppd w=4u l=6.3u $ 425 ohm, with the output ratio N it centres k across the corners

* R_L, five R_H units in series
* a single 5x strip would differ from 5 R_H by its contact resistance
xrl1 b b1 VSS rppd w=4u l=6.3u $ R_H unit
xrl2 b1 b2 VSS rppd w=4u l=6.3u $ R_H unit
xrl3 b2 b3 VSS rppd w=4u l=6.3u $ R_H unit
xrl4 b3 b4 VSS rppd w=4u l=6.3u $ R_H unit
xrl5 b4 M VSS rppd w=4u l=6.3u $ R_H unit

* Steering switches, IIN to the selected resistor
xsha a RH IIN VSS sg13_hv_nmos w=10u l=0.45u $ carries Iin, its drop lands on the pin
xshb a RL IIN VDD sg13_hv_pmos w=20u l=0.4u $ carries Iin, its drop lands on the pin
xsla b RL IIN VSS sg13_hv_nmos w=10u l=0.45u $ carries Iin, its drop lands on the pin
xslb b RH IIN VDD sg13_hv_pmos w=20u l=0.4u $ carries Iin, its drop lands on the pin

* Sense switches, top of the selected resistor to Y
xyha Y RH a VSS sg13_hv_nmos w=2u l=0.45u $ gate node, no current
xyhb Y RL a VDD sg13_hv_pmos w=4u l=0.4u $ gate node, no current
xyla Y RL b VSS sg13_hv_nmos w=2u l=0.45u $ gate node, no current
xylb Y RH b VDD sg13_hv_pmos w=4u l=0.4u $ gate node, no current

* Twin of the selected resistor for the M-side gate
* It carries only OTA1's gate current, so YB lags M as Y does when VMID moves.
xrht at M VSS rppd w=4u l=6.3u $ R_H unit
xrlt1 bt bt1 VSS rppd w=4u l=6.3u $ R_H unit
xrlt2 bt1 bt2 VSS rppd w=4u l=6.3u $ R_H unit
xrlt3 bt2 bt3 VSS rppd w=4u l=6.3u $ R_H unit
xrlt4 bt3 bt4 VSS rppd w=4u l=6.3u $ R_H unit
xrlt5 bt4 M VSS rppd w=4u l=6.3u $ R_H unit
xtha at RH it VSS sg13_hv_nmos w=10u l=0.45u $ matches xsha, its pin side left on the twin alone
xthb at RL it VDD sg13_hv_pmos w=20u l=0.4u $ matches xshb
xtla bt RL it VSS sg13_hv_nmos w=10u l=0.45u $ matches xsla
xtlb bt RH it VDD sg13_hv_pmos w=20u l=0.4u $ matches xslb
xytha YB RH at VSS sg13_hv_nmos w=2u l=0.45u $ matches xyha
xythb YB RL at VDD sg13_hv_pmos w=4u l=0.4u $ matches xyhb
xytla YB RL bt VSS sg13_hv_nmos w=2u l=0.45u $ matches xyla
xytlb YB RH bt VDD sg13_hv_pmos w=4u l=0.4u $ matches xylb

* Wire load estimates
cw_iin IIN VSS 50f
cw_y Y VSS 20f
cw_yb YB VSS 20f
.ends input_network
