* Input resistors, gain-trim taps and range switches

* Junction areas are left at zero, so the kit's models compute them from w and ng.
.subckt input_network VDD VSS IIN IT M Y YB RH RL TEN TC6 TC5 TC4 TC3 TC2 TC1 TC0

* R_H fine unit F on M, with its divider
xfh fh M VSS rppd w=20u l=0.869u $ 14.8 ohm, every unit alike
xdh1 dh1 M VSS rppd w=10u l=0.798u $ 27.7 ohm
xdh2 dh2 dh1 VSS rppd w=10u l=0.798u $ segment
xdh3 dh3 dh2 VSS rppd w=10u l=0.798u $ segment
xdh4 dh4 dh3 VSS rppd w=10u l=0.798u $ segment
xdh5 dh5 dh4 VSS rppd w=10u l=0.798u $ segment
xdh6 dh6 dh5 VSS rppd w=10u l=0.798u $ segment
xdh7 dh7 dh6 VSS rppd w=10u l=0.798u $ segment
xdh8 dh8 dh7 VSS rppd w=10u l=0.798u $ segment
xdh9 dh9 dh8 VSS rppd w=10u l=0.798u $ segment
xdh10 dh10 dh9 VSS rppd w=10u l=0.798u $ segment
xdh11 dh11 dh10 VSS rppd w=10u l=0.798u $ segment
xdh12 dh12 dh11 VSS rppd w=10u l=0.798u $ segment
xdh13 dh13 dh12 VSS rppd w=10u l=0.798u $ segment
xdh14 dh14 dh13 VSS rppd w=10u l=0.798u $ segment
xdh15 dh15 dh14 VSS rppd w=10u l=0.798u $ segment
xdh16 fh dh15 VSS rppd w=10u l=0.798u $ segment

* R_H base
xbh kh0 fh VSS rppd w=4u l=5.403u $ 367.7 ohm, sets k at the mid-range code

* R_H coarse units, each shunted like F
xch1 kh1 kh0 VSS rppd w=20u l=0.869u $ 14.8 ohm
xsh1 kh1 kh0 VSS rppd w=4u l=6.571u $ the divider's total
xch2 kh2 kh1 VSS rppd w=20u l=0.869u $ unit
xsh2 kh2 kh1 VSS rppd w=4u l=6.571u $ shunt
xch3 kh3 kh2 VSS rppd w=20u l=0.869u $ unit
xsh3 kh3 kh2 VSS rppd w=4u l=6.571u $ shunt
xch4 kh4 kh3 VSS rppd w=20u l=0.869u $ unit
xsh4 kh4 kh3 VSS rppd w=4u l=6.571u $ shunt
xch5 kh5 kh4 VSS rppd w=20u l=0.869u $ unit
xsh5 kh5 kh4 VSS rppd w=4u l=6.571u $ shunt
xch6 kh6 kh5 VSS rppd w=20u l=0.869u $ unit
xsh6 kh6 kh5 VSS rppd w=4u l=6.571u $ shunt
xch7 kh7 kh6 VSS rppd w=20u l=0.869u $ unit
xsh7 kh7 kh6 VSS rppd w=4u l=6.571u $ shunt

* R_L fine unit F on M, with its divider
xfl fl M VSS rppd w=4u l=0.869u $ 74 ohm, every unit alike
xdl1 dl1 M VSS rppd w=2u l=0.798u $ 139 ohm
xdl2 dl2 dl1 VSS rppd w=2u l=0.798u $ segment
xdl3 dl3 dl2 VSS rppd w=2u l=0.798u $ segment
xdl4 dl4 dl3 VSS rppd w=2u l=0.798u $ segment
xdl5 dl5 dl4 VSS rppd w=2u l=0.798u $ segment
xdl6 dl6 dl5 VSS rppd w=2u l=0.798u $ segment
xdl7 dl7 dl6 VSS rppd w=2u l=0.798u $ segment
xdl8 dl8 dl7 VSS rppd w=2u l=0.798u $ segment
xdl9 dl9 dl8 VSS rppd w=2u l=0.798u $ segment
xdl10 dl10 dl9 VSS rppd w=2u l=0.798u $ segment
xdl11 dl11 dl10 VSS rppd w=2u l=0.798u $ segment
xdl12 dl12 dl11 VSS rppd w=2u l=0.798u $ segment
xdl13 dl13 dl12 VSS rppd w=2u l=0.798u $ segment
xdl14 dl14 dl13 VSS rppd w=2u l=0.798u $ segment
xdl15 dl15 dl14 VSS rppd w=2u l=0.798u $ segment
xdl16 fl dl15 VSS rppd w=2u l=0.798u $ segment

* R_L base
xbl1 ql1 fl VSS rppd w=4u l=5.403u $ five R_H bases, so the ranges' ratio holds
xbl2 ql2 ql1 VSS rppd w=4u l=5.403u $ R_H base
xbl3 ql3 ql2 VSS rppd w=4u l=5.403u $ R_H base
xbl4 ql4 ql3 VSS rppd w=4u l=5.403u $ R_H base
xbl5 kl0 ql4 VSS rppd w=4u l=5.403u $ R_H base

* R_L coarse units, each shunted like F
xcl1 kl1 kl0 VSS rppd w=4u l=0.869u $ 74 ohm
xsl1 kl1 kl0 VSS rppd w=1u l=8.31u $ the divider's total
xcl2 kl2 kl1 VSS rppd w=4u l=0.869u $ unit
xsl2 kl2 kl1 VSS rppd w=1u l=8.31u $ shunt
xcl3 kl3 kl2 VSS rppd w=4u l=0.869u $ unit
xsl3 kl3 kl2 VSS rppd w=1u l=8.31u $ shunt
xcl4 kl4 kl3 VSS rppd w=4u l=0.869u $ unit
xsl4 kl4 kl3 VSS rppd w=1u l=8.31u $ shunt
xcl5 kl5 kl4 VSS rppd w=4u l=0.869u $ unit
xsl5 kl5 kl4 VSS rppd w=1u l=8.31u $ shunt
xcl6 kl6 kl5 VSS rppd w=4u l=0.869u $ unit
xsl6 kl6 kl5 VSS rppd w=1u l=8.31u $ shunt
xcl7 kl7 kl6 VSS rppd w=4u l=0.869u $ unit
xsl7 kl7 kl6 VSS rppd w=1u l=8.31u $ shunt

* Source selection, the pin or the trim's test line
xpin s TENB IIN VSS sg13_hv_nmos w=10u l=0.45u $ carries Iin, its drop lands on the pin
xpinp s TENT IIN VDD sg13_hv_pmos w=20u l=0.4u
xtst s TENT IT VSS sg13_hv_nmos w=10u l=0.45u $ carries It, its drop lands on the test source
xtstp s TENB IT VDD sg13_hv_pmos w=20u l=0.4u
xpark M TENT IIN VSS sg13_hv_nmos w=10u l=0.45u $ the pin's current returns to VMID while trimming
xparkp M TENB IIN VDD sg13_hv_pmos w=20u l=0.4u

* Steering switches, the source to the top of the selected string
xsha kh7 RH s VSS sg13_hv_nmos w=10u l=0.45u $ carries Iin, its drop lands on the pin
xshb kh7 RL s VDD sg13_hv_pmos w=20u l=0.4u
xsla kl7 RL s VSS sg13_hv_nmos w=10u l=0.45u
xslb kl7 RH s VDD sg13_hv_pmos w=20u l=0.4u

* H coarse tree to Y, one level a code bit, TC4T at the taps
xyha0 yh1_0 TC4B kh0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyha1 yh1_0 TC4T kh1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyha2 yh1_1 TC4B kh2 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyha3 yh1_1 TC4T kh3 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyha4 yh1_2 TC4B kh4 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyha5 yh1_2 TC4T kh5 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyha6 yh1_3 TC4B kh6 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyha7 yh1_3 TC4T kh7 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyhb0 yh2_0 TC5B yh1_0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyhb1 yh2_0 TC5T yh1_1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyhb2 yh2_1 TC5B yh1_2 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyhb3 yh2_1 TC5T yh1_3 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyhc0 yh3 TC6B yh2_0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyhc1 yh3 TC6T yh2_1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyhd yh4 VG yh3 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyhr Y RH yh4 VSS sg13_hv_nmos w=20u l=0.45u ng=2

* R_H fine taps, each through a copy of Y's source resistance
xmdh15 dh15m dh15 VSS rppd w=4u l=5.90u $ Y's source resistance at the mid-range code, ahead of the switches as on Y
xmdh14 dh14m dh14 VSS rppd w=4u l=5.90u
xmdh13 dh13m dh13 VSS rppd w=4u l=5.90u
xmdh12 dh12m dh12 VSS rppd w=4u l=5.90u
xmdh11 dh11m dh11 VSS rppd w=4u l=5.90u
xmdh10 dh10m dh10 VSS rppd w=4u l=5.90u
xmdh9 dh9m dh9 VSS rppd w=4u l=5.90u
xmdh8 dh8m dh8 VSS rppd w=4u l=5.90u
xmdh7 dh7m dh7 VSS rppd w=4u l=5.90u
xmdh6 dh6m dh6 VSS rppd w=4u l=5.90u
xmdh5 dh5m dh5 VSS rppd w=4u l=5.90u
xmdh4 dh4m dh4 VSS rppd w=4u l=5.90u
xmdh3 dh3m dh3 VSS rppd w=4u l=5.90u
xmdh2 dh2m dh2 VSS rppd w=4u l=5.90u
xmdh1 dh1m dh1 VSS rppd w=4u l=5.90u
xmdh0 dh0m M VSS rppd w=4u l=5.90u

* H fine tree to YB, leaf g on tap 15 - g
xbha0 bh1_0 TC0B dh15m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha1 bh1_0 TC0T dh14m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha2 bh1_1 TC0B dh13m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha3 bh1_1 TC0T dh12m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha4 bh1_2 TC0B dh11m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha5 bh1_2 TC0T dh10m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha6 bh1_3 TC0B dh9m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha7 bh1_3 TC0T dh8m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha8 bh1_4 TC0B dh7m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha9 bh1_4 TC0T dh6m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha10 bh1_5 TC0B dh5m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha11 bh1_5 TC0T dh4m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha12 bh1_6 TC0B dh3m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha13 bh1_6 TC0T dh2m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha14 bh1_7 TC0B dh1m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbha15 bh1_7 TC0T dh0m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhb0 bh2_0 TC1B bh1_0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhb1 bh2_0 TC1T bh1_1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhb2 bh2_1 TC1B bh1_2 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhb3 bh2_1 TC1T bh1_3 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhb4 bh2_2 TC1B bh1_4 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhb5 bh2_2 TC1T bh1_5 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhb6 bh2_3 TC1B bh1_6 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhb7 bh2_3 TC1T bh1_7 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhc0 bh3_0 TC2B bh2_0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhc1 bh3_0 TC2T bh2_1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhc2 bh3_1 TC2B bh2_2 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhc3 bh3_1 TC2T bh2_3 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhd0 bh4 TC3B bh3_0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhd1 bh4 TC3T bh3_1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbhr YB RH bh4 VSS sg13_hv_nmos w=20u l=0.45u ng=2

* L coarse tree to Y, one level a code bit, TC4T at the taps
xyla0 yl1_0 TC4B kl0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyla1 yl1_0 TC4T kl1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyla2 yl1_1 TC4B kl2 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyla3 yl1_1 TC4T kl3 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyla4 yl1_2 TC4B kl4 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyla5 yl1_2 TC4T kl5 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyla6 yl1_3 TC4B kl6 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyla7 yl1_3 TC4T kl7 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xylb0 yl2_0 TC5B yl1_0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xylb1 yl2_0 TC5T yl1_1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xylb2 yl2_1 TC5B yl1_2 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xylb3 yl2_1 TC5T yl1_3 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xylc0 yl3 TC6B yl2_0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xylc1 yl3 TC6T yl2_1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xyld yl4 VG yl3 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xylr Y RL yl4 VSS sg13_hv_nmos w=20u l=0.45u ng=2

* R_L fine taps, each through a copy of Y's source resistance
xmdl15 dl15m dl15 VSS rppd w=4u l=30.57u $ Y's source resistance at the mid-range code, ahead of the switches as on Y
xmdl14 dl14m dl14 VSS rppd w=4u l=30.57u
xmdl13 dl13m dl13 VSS rppd w=4u l=30.57u
xmdl12 dl12m dl12 VSS rppd w=4u l=30.57u
xmdl11 dl11m dl11 VSS rppd w=4u l=30.57u
xmdl10 dl10m dl10 VSS rppd w=4u l=30.57u
xmdl9 dl9m dl9 VSS rppd w=4u l=30.57u
xmdl8 dl8m dl8 VSS rppd w=4u l=30.57u
xmdl7 dl7m dl7 VSS rppd w=4u l=30.57u
xmdl6 dl6m dl6 VSS rppd w=4u l=30.57u
xmdl5 dl5m dl5 VSS rppd w=4u l=30.57u
xmdl4 dl4m dl4 VSS rppd w=4u l=30.57u
xmdl3 dl3m dl3 VSS rppd w=4u l=30.57u
xmdl2 dl2m dl2 VSS rppd w=4u l=30.57u
xmdl1 dl1m dl1 VSS rppd w=4u l=30.57u
xmdl0 dl0m M VSS rppd w=4u l=30.57u

* L fine tree to YB, leaf g on tap 15 - g
xbla0 bl1_0 TC0B dl15m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla1 bl1_0 TC0T dl14m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla2 bl1_1 TC0B dl13m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla3 bl1_1 TC0T dl12m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla4 bl1_2 TC0B dl11m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla5 bl1_2 TC0T dl10m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla6 bl1_3 TC0B dl9m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla7 bl1_3 TC0T dl8m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla8 bl1_4 TC0B dl7m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla9 bl1_4 TC0T dl6m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla10 bl1_5 TC0B dl5m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla11 bl1_5 TC0T dl4m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla12 bl1_6 TC0B dl3m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla13 bl1_6 TC0T dl2m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla14 bl1_7 TC0B dl1m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbla15 bl1_7 TC0T dl0m VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblb0 bl2_0 TC1B bl1_0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblb1 bl2_0 TC1T bl1_1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblb2 bl2_1 TC1B bl1_2 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblb3 bl2_1 TC1T bl1_3 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblb4 bl2_2 TC1B bl1_4 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblb5 bl2_2 TC1T bl1_5 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblb6 bl2_3 TC1B bl1_6 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblb7 bl2_3 TC1T bl1_7 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblc0 bl3_0 TC2B bl2_0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblc1 bl3_0 TC2T bl2_1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblc2 bl3_1 TC2B bl2_2 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblc3 bl3_1 TC2T bl2_3 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbld0 bl4 TC3B bl3_0 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xbld1 bl4 TC3T bl3_1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xblr YB RL bl4 VSS sg13_hv_nmos w=20u l=0.45u ng=2


* Code and enable buffers on a filtered rail
* An on switch couples its gate's ripple into Y or YB through its channel, and the two paths do not
* take it alike. Both polarities are regenerated from VG, whose RC filter cuts supply ripple about
* fivefold at 1 MHz; the code is static, so the rail carries no DC current.
xrg VDD VG VSS rppd w=1u l=387u $ 100 kohm
xcg VG VSS cap_cmim w=70u l=70u $ about 7.6 pF, a pole near 0.2 MHz
xitenn TENB TEN VSS VSS sg13_hv_nmos w=2u l=0.45u
xitenp TENB TEN VG VG sg13_hv_pmos w=4u l=0.4u
xttenn TENT TENB VSS VSS sg13_hv_nmos w=2u l=0.45u
xttenp TENT TENB VG VG sg13_hv_pmos w=4u l=0.4u
xitc6n TC6B TC6 VSS VSS sg13_hv_nmos w=2u l=0.45u
xitc6p TC6B TC6 VG VG sg13_hv_pmos w=4u l=0.4u
xttc6n TC6T TC6B VSS VSS sg13_hv_nmos w=2u l=0.45u
xttc6p TC6T TC6B VG VG sg13_hv_pmos w=4u l=0.4u
xitc5n TC5B TC5 VSS VSS sg13_hv_nmos w=2u l=0.45u
xitc5p TC5B TC5 VG VG sg13_hv_pmos w=4u l=0.4u
xttc5n TC5T TC5B VSS VSS sg13_hv_nmos w=2u l=0.45u
xttc5p TC5T TC5B VG VG sg13_hv_pmos w=4u l=0.4u
xitc4n TC4B TC4 VSS VSS sg13_hv_nmos w=2u l=0.45u
xitc4p TC4B TC4 VG VG sg13_hv_pmos w=4u l=0.4u
xttc4n TC4T TC4B VSS VSS sg13_hv_nmos w=2u l=0.45u
xttc4p TC4T TC4B VG VG sg13_hv_pmos w=4u l=0.4u
xitc3n TC3B TC3 VSS VSS sg13_hv_nmos w=2u l=0.45u
xitc3p TC3B TC3 VG VG sg13_hv_pmos w=4u l=0.4u
xttc3n TC3T TC3B VSS VSS sg13_hv_nmos w=2u l=0.45u
xttc3p TC3T TC3B VG VG sg13_hv_pmos w=4u l=0.4u
xitc2n TC2B TC2 VSS VSS sg13_hv_nmos w=2u l=0.45u
xitc2p TC2B TC2 VG VG sg13_hv_pmos w=4u l=0.4u
xttc2n TC2T TC2B VSS VSS sg13_hv_nmos w=2u l=0.45u
xttc2p TC2T TC2B VG VG sg13_hv_pmos w=4u l=0.4u
xitc1n TC1B TC1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xitc1p TC1B TC1 VG VG sg13_hv_pmos w=4u l=0.4u
xttc1n TC1T TC1B VSS VSS sg13_hv_nmos w=2u l=0.45u
xttc1p TC1T TC1B VG VG sg13_hv_pmos w=4u l=0.4u
xitc0n TC0B TC0 VSS VSS sg13_hv_nmos w=2u l=0.45u
xitc0p TC0B TC0 VG VG sg13_hv_pmos w=4u l=0.4u
xttc0n TC0T TC0B VSS VSS sg13_hv_nmos w=2u l=0.45u
xttc0p TC0T TC0B VG VG sg13_hv_pmos w=4u l=0.4u

* Wire load estimates
cw_iin IIN VSS 50f
cw_s s VSS 50f
cw_y Y VSS 20f
cw_yb YB VSS 20f
.ends input_network
