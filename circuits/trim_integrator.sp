* Trim integrator and comparator

* Junction areas are left at zero, so the kit's models compute them from w and ng.
.subckt trim_integrator VDD VSS IO IOUT VR IRP ISN RH RL TEN TPH TINT TRST TCMP

* Buffer the enable
xenbn enb TEN VSS VSS sg13_hv_nmos w=1u l=0.45u
xenbp enb TEN VDD VDD sg13_hv_pmos w=2u l=0.4u
xenn en enb VSS VSS sg13_hv_nmos w=1u l=0.45u
xenp en enb VDD VDD sg13_hv_pmos w=2u l=0.4u

* Pass IO to the IOUT pin in normal operation
* The drop lands on a current output, so only the mirror's compliance limits it.
xoutp IO en IOUT IO sg13_hv_pmos w=20u l=0.4u $ well on IO, so no supply ripple reaches Io through the switch

* Bias the block from its own resistor
* NL is w=10u l=2u at 5 uA, a low density that leaves 0.15 V of headroom in every sink.
xbsw bt enb VDD VDD sg13_hv_pmos w=2u l=0.4u
xbr bt nl VSS rppd w=0.5u l=880u $ 460 kohm, about 5 uA at tt
xbd nl nl VSS VSS sg13_hv_nmos w=10u l=2u $ NL
xbpd nl enb VSS VSS sg13_hv_nmos w=1u l=0.45u
xbc nl VSS cap_cmim w=20u l=20u $ 0.6 pF, holds the sinks through the switching edges

* Gate the reset, phase and integrate inputs with TEN
xrsn1 rstb TRST VSS VSS sg13_hv_nmos w=1u l=0.45u
xrsn2 rstb enb VSS VSS sg13_hv_nmos w=1u l=0.45u
xrsp1 rsm TRST VDD VDD sg13_hv_pmos w=4u l=0.4u
xrsp2 rstb enb rsm VDD sg13_hv_pmos w=4u l=0.4u
xphn1 phb TPH phs VSS sg13_hv_nmos w=2u l=0.45u
xphn2 phs en VSS VSS sg13_hv_nmos w=2u l=0.45u
xphp1 phb TPH VDD VDD sg13_hv_pmos w=2u l=0.4u
xphp2 phb en VDD VDD sg13_hv_pmos w=2u l=0.4u
xphin ph phb VSS VSS sg13_hv_nmos w=1u l=0.45u
xphip ph phb VDD VDD sg13_hv_pmos w=2u l=0.4u
xinn1 intb TINT ins VSS sg13_hv_nmos w=2u l=0.45u
xinn2 ins en VSS VSS sg13_hv_nmos w=2u l=0.45u
xinp1 intb TINT VDD VDD sg13_hv_pmos w=2u l=0.4u
xinp2 intb en VDD VDD sg13_hv_pmos w=2u l=0.4u
xintn int intb VSS VSS sg13_hv_nmos w=1u l=0.45u
xintp int intb VDD VDD sg13_hv_pmos w=2u l=0.4u

* Delay the phase by ten gates
* TINT falls as TPH rises, so the chain lets the sources leave X before the plates open.
xq1n q1 ph VSS VSS sg13_hv_nmos w=1u l=0.45u
xq1p q1 ph VDD VDD sg13_hv_pmos w=2u l=0.4u
xq2n q2 q1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xq2p q2 q1 VDD VDD sg13_hv_pmos w=2u l=0.4u
xq3n q3 q2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xq3p q3 q2 VDD VDD sg13_hv_pmos w=2u l=0.4u
xq4n q4 q3 VSS VSS sg13_hv_nmos w=1u l=0.45u
xq4p q4 q3 VDD VDD sg13_hv_pmos w=2u l=0.4u
xq5n q5 q4 VSS VSS sg13_hv_nmos w=1u l=0.45u
xq5p q5 q4 VDD VDD sg13_hv_pmos w=2u l=0.4u
xq6n q6 q5 VSS VSS sg13_hv_nmos w=1u l=0.45u
xq6p q6 q5 VDD VDD sg13_hv_pmos w=2u l=0.4u
xq7n q7 q6 VSS VSS sg13_hv_nmos w=1u l=0.45u
xq7p q7 q6 VDD VDD sg13_hv_pmos w=2u l=0.4u
xq8n q8 q7 VSS VSS sg13_hv_nmos w=1u l=0.45u
xq8p q8 q7 VDD VDD sg13_hv_pmos w=2u l=0.4u
xp1n p1 q8 VSS VSS sg13_hv_nmos w=2u l=0.45u
xp1p p1 q8 VDD VDD sg13_hv_pmos w=4u l=0.4u
xphdn phd p1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xphdp phd p1 VDD VDD sg13_hv_pmos w=4u l=0.4u

* Float both plates for about 0.5 us at the flip
* The OTA, tied as a follower, brings its output to VR meanwhile. Without this pause
* X would step by twice the phase 1 swing and forward-bias the switch junctions on it.
* Two inverters square the slow ramp before it branches, since a NAND and an inverter
* read a slow edge at different times.
xdlp ramp phd VDD VDD sg13_hv_pmos w=2u l=0.4u
xdln ramp phd dls VSS sg13_hv_nmos w=1u l=0.45u
xdls dls nl VSS VSS sg13_hv_nmos w=5u l=2u $ NL / 2
xdc ramp VSS cap_cmim w=23u l=23u $ 0.8 pF, discharged by 2.5 uA
xr1n sharp1 ramp VSS VSS sg13_hv_nmos w=1u l=0.45u
xr1p sharp1 ramp VDD VDD sg13_hv_pmos w=2u l=0.4u
xr2n sharp2 sharp1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xr2p sharp2 sharp1 VDD VDD sg13_hv_pmos w=2u l=0.4u
xlan late sharp2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xlap late sharp2 VDD VDD sg13_hv_pmos w=2u l=0.4u
xlbn lateb late VSS VSS sg13_hv_nmos w=1u l=0.45u
xlbp lateb late VDD VDD sg13_hv_pmos w=2u l=0.4u

* Tie the OTA as a follower in reset and while the plates float
xbkn1 brkb phd bks VSS sg13_hv_nmos w=2u l=0.45u
xbkn2 bks lateb VSS VSS sg13_hv_nmos w=2u l=0.45u
xbkp1 brkb phd VDD VDD sg13_hv_pmos w=2u l=0.4u
xbkp2 brkb lateb VDD VDD sg13_hv_pmos w=2u l=0.4u
xtin1 tie0 rstb tis VSS sg13_hv_nmos w=2u l=0.45u
xtin2 tis brkb VSS VSS sg13_hv_nmos w=2u l=0.45u
xtip1 tie0 rstb VDD VDD sg13_hv_pmos w=2u l=0.4u
xtip2 tie0 brkb VDD VDD sg13_hv_pmos w=2u l=0.4u
xt1n tie1 tie0 VSS VSS sg13_hv_nmos w=1u l=0.45u
xt1p tie1 tie0 VDD VDD sg13_hv_pmos w=2u l=0.4u
xt2n tie tie1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xt2p tie tie1 VDD VDD sg13_hv_pmos w=2u l=0.4u
xt3n tieb tie VSS VSS sg13_hv_nmos w=1u l=0.45u
xt3p tieb tie VDD VDD sg13_hv_pmos w=2u l=0.4u

* Close the phase 2 switches only once the tie is open
xd1n ld1 tieb VSS VSS sg13_hv_nmos w=1u l=0.45u
xd1p ld1 tieb VDD VDD sg13_hv_pmos w=2u l=0.4u
xd2n ld2 ld1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xd2p ld2 ld1 VDD VDD sg13_hv_pmos w=2u l=0.4u
xokn1 okb late oks VSS sg13_hv_nmos w=2u l=0.45u
xokn2 oks ld2 VSS VSS sg13_hv_nmos w=2u l=0.45u
xokp1 okb late VDD VDD sg13_hv_pmos w=2u l=0.4u
xokp2 okb ld2 VDD VDD sg13_hv_pmos w=2u l=0.4u
xokin ok okb VSS VSS sg13_hv_nmos w=1u l=0.45u
xokip ok okb VDD VDD sg13_hv_pmos w=2u l=0.4u
xp2n1 p2b phd p2s VSS sg13_hv_nmos w=2u l=0.45u
xp2n2 p2s ok VSS VSS sg13_hv_nmos w=2u l=0.45u
xp2p1 p2b phd VDD VDD sg13_hv_pmos w=2u l=0.4u
xp2p2 p2b ok VDD VDD sg13_hv_pmos w=2u l=0.4u
xp2in p2 p2b VSS VSS sg13_hv_nmos w=1u l=0.45u
xp2ip p2 p2b VDD VDD sg13_hv_pmos w=2u l=0.4u

* Drive each source's steering from a matched gate pair
* IRP's window must match IO's within about a nanosecond, since 1 ns of IRP is 7 % of
* a step, so every X control is the same NAND and inverter.
xxion1 xiob int xios VSS sg13_hv_nmos w=2u l=0.45u
xxion2 xios en VSS VSS sg13_hv_nmos w=2u l=0.45u
xxiop1 xiob int VDD VDD sg13_hv_pmos w=2u l=0.4u
xxiop2 xiob en VDD VDD sg13_hv_pmos w=2u l=0.4u
xxioin xio xiob VSS VSS sg13_hv_nmos w=1u l=0.45u
xxioip xio xiob VDD VDD sg13_hv_pmos w=2u l=0.4u
xvion1 viob xiob vios VSS sg13_hv_nmos w=2u l=0.45u
xvion2 vios en VSS VSS sg13_hv_nmos w=2u l=0.45u
xviop1 viob xiob VDD VDD sg13_hv_pmos w=2u l=0.4u
xviop2 viob en VDD VDD sg13_hv_pmos w=2u l=0.4u
xvioin vio viob VSS VSS sg13_hv_nmos w=1u l=0.45u
xvioip vio viob VDD VDD sg13_hv_pmos w=2u l=0.4u

xxsnn1 xsnb int xsns VSS sg13_hv_nmos w=2u l=0.45u
xxsnn2 xsns en VSS VSS sg13_hv_nmos w=2u l=0.45u
xxsnp1 xsnb int VDD VDD sg13_hv_pmos w=2u l=0.4u
xxsnp2 xsnb en VDD VDD sg13_hv_pmos w=2u l=0.4u
xxsnin xsn xsnb VSS VSS sg13_hv_nmos w=1u l=0.45u
xxsnip xsn xsnb VDD VDD sg13_hv_pmos w=2u l=0.4u
xvsnn1 vsnb xsnb vsns VSS sg13_hv_nmos w=2u l=0.45u
xvsnn2 vsns en VSS VSS sg13_hv_nmos w=2u l=0.45u
xvsnp1 vsnb xsnb VDD VDD sg13_hv_pmos w=2u l=0.4u
xvsnp2 vsnb en VDD VDD sg13_hv_pmos w=2u l=0.4u
xvsnin vsn vsnb VSS VSS sg13_hv_nmos w=1u l=0.45u
xvsnip vsn vsnb VDD VDD sg13_hv_pmos w=2u l=0.4u

xxrpn1 xrpb int xrps VSS sg13_hv_nmos w=2u l=0.45u
xxrpn2 xrps phd VSS VSS sg13_hv_nmos w=2u l=0.45u
xxrpp1 xrpb int VDD VDD sg13_hv_pmos w=2u l=0.4u
xxrpp2 xrpb phd VDD VDD sg13_hv_pmos w=2u l=0.4u
xxrpin xrp xrpb VSS VSS sg13_hv_nmos w=1u l=0.45u
xxrpip xrp xrpb VDD VDD sg13_hv_pmos w=2u l=0.4u
xvrpn1 vrpb xrpb vrps VSS sg13_hv_nmos w=2u l=0.45u
xvrpn2 vrps en VSS VSS sg13_hv_nmos w=2u l=0.45u
xvrpp1 vrpb xrpb VDD VDD sg13_hv_pmos w=2u l=0.4u
xvrpp2 vrpb en VDD VDD sg13_hv_pmos w=2u l=0.4u
xvrpin vrp vrpb VSS VSS sg13_hv_nmos w=1u l=0.45u
xvrpip vrp vrpb VDD VDD sg13_hv_pmos w=2u l=0.4u

* Steer the sources to X while integrating and to VR otherwise
xsxion x xio IO VSS sg13_hv_nmos w=1u l=0.45u
xsxiop x xiob IO VDD sg13_hv_pmos w=2u l=0.4u
xsvion VR vio IO VSS sg13_hv_nmos w=1u l=0.45u
xsviop VR viob IO VDD sg13_hv_pmos w=2u l=0.4u
xsxsnn x xsn ISN VSS sg13_hv_nmos w=1u l=0.45u
xsxsnp x xsnb ISN VDD sg13_hv_pmos w=2u l=0.4u
xsvsnn VR vsn ISN VSS sg13_hv_nmos w=1u l=0.45u
xsvsnp VR vsnb ISN VDD sg13_hv_pmos w=2u l=0.4u
xsxrpn x xrp IRP VSS sg13_hv_nmos w=1u l=0.45u
xsxrpp x xrpb IRP VDD sg13_hv_pmos w=2u l=0.4u
xsvrpn VR vrp IRP VSS sg13_hv_nmos w=1u l=0.45u
xsvrpp VR vrpb IRP VDD sg13_hv_pmos w=2u l=0.4u

* Integrate on five 4 pF units, bottom plates on A
* Plate B moves from the output to X at the flip and carries its parasitic with it,
* so B is the top plate, whose only load is wiring and three switches.
xc1 b a cap_cmim w=51.6u l=51.6u $ 4 pF, the low range
xc2 bx a cap_cmim w=51.6u l=51.6u $ 4 pF
xc3 bx a cap_cmim w=51.6u l=51.6u $ 4 pF
xc4 bx a cap_cmim w=51.6u l=51.6u $ 4 pF
xc5 bx a cap_cmim w=51.6u l=51.6u $ 4 pF

* Add the extra 16 pF in the high range and short it in the low
xrhn b RH bx VSS sg13_hv_nmos w=2u l=0.45u
xrhp b RL bx VDD sg13_hv_pmos w=4u l=0.4u
xrln bx RL a VSS sg13_hv_nmos w=1u l=0.45u

* Swap the plates between X and the output
xs1an a p1 x VSS sg13_hv_nmos w=1u l=0.45u
xs1ap a phd x VDD sg13_hv_pmos w=2u l=0.4u
xs1bn b p1 out VSS sg13_hv_nmos w=1u l=0.45u
xs1bp b phd out VDD sg13_hv_pmos w=2u l=0.4u
xs2an a p2 out VSS sg13_hv_nmos w=1u l=0.45u
xs2ap a p2b out VDD sg13_hv_pmos w=2u l=0.4u
xs2bn b p2 x VSS sg13_hv_nmos w=1u l=0.45u
xs2bp b p2b x VDD sg13_hv_pmos w=2u l=0.4u
xstn out tie x VSS sg13_hv_nmos w=1u l=0.45u
xstp out tieb x VDD sg13_hv_pmos w=2u l=0.4u

* Hold X at VR with a two-stage OTA
xot ot nl VSS VSS sg13_hv_nmos w=20u l=2u $ 2 NL, 10 uA
xo1 om x ot VSS sg13_hv_nmos w=20u l=8u $ 160 um2 for offset
xo2 n1 VR ot VSS sg13_hv_nmos w=20u l=8u
xo3 om om VDD VDD sg13_hv_pmos w=10u l=5u
xo4 n1 om VDD VDD sg13_hv_pmos w=10u l=5u
xo6 out n1 VDD VDD sg13_hv_pmos w=40u l=5u $ four loads, 20 uA at the load density
xo7 out nl VSS VSS sg13_hv_nmos w=40u l=2u $ 4 NL, 20 uA
xorz n1 nz VSS rppd w=0.5u l=39u $ 20 kohm, about twice 1/gm of xo6
xocc nz out cap_cmim w=36.5u l=36.5u $ 2 pF
xooff n1 en VDD VDD sg13_hv_pmos w=1u l=0.4u

* Compare the output with VR
* The first stage is shorted while TINT is high in phase 2 and starts from balance
* when the phase ends. From a rail, at half a step of input, it took over 2 us.
* At balance xce outdrives its sink by half, which keeps c2 at a rail and the
* next inverter out of its crowbar region.
xct ct nl VSS VSS sg13_hv_nmos w=10u l=2u $ NL, 5 uA
xca c1 VR ct VSS sg13_hv_nmos w=20u l=8u $ 160 um2 for offset
xcb cm out ct VSS sg13_hv_nmos w=20u l=8u
xcc cm cm VDD VDD sg13_hv_pmos w=10u l=5u
xcd c1 cm VDD VDD sg13_hv_pmos w=10u l=5u
xeqn1 eqb int eqs VSS sg13_hv_nmos w=2u l=0.45u
xeqn2 eqs phd VSS VSS sg13_hv_nmos w=2u l=0.45u
xeqp1 eqb int VDD VDD sg13_hv_pmos w=2u l=0.4u
xeqp2 eqb phd VDD VDD sg13_hv_pmos w=2u l=0.4u
xcqp c1 eqb cm VDD sg13_hv_pmos w=2u l=0.4u
xce c2 c1 VDD VDD sg13_hv_pmos w=30u l=5u $ 7.5 uA at balance, so c2 rests high
xcf c2 nl VSS VSS sg13_hv_nmos w=10u l=2u $ NL
xcoff c1 en VDD VDD sg13_hv_pmos w=1u l=0.4u
xclo c2 enb VSS VSS sg13_hv_nmos w=1u l=0.45u

* Drive TCMP high when the output is below VR
xc3n c3 c2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xc3p c3 c2 VDD VDD sg13_hv_pmos w=2u l=0.4u
xtcn1 TCMP c3 VSS VSS sg13_hv_nmos w=2u l=0.45u
xtcn2 TCMP enb VSS VSS sg13_hv_nmos w=2u l=0.45u
xtcp1 tcm c3 VDD VDD sg13_hv_pmos w=8u l=0.4u
xtcp2 TCMP enb tcm VDD sg13_hv_pmos w=8u l=0.4u

* Load the nets with wiring estimates
* A carries the bottom plates' 7 aF/um2 to the substrate
cw_a a VSS 130f
cw_b b VSS 10f
cw_bx bx VSS 15f
cw_x x VSS 20f
cw_out out VSS 20f
cw_io IO VSS 20f
cw_vr VR VSS 50f
cw_ten TEN VSS 20f
cw_tph TPH VSS 20f
cw_tint TINT VSS 20f
cw_trst TRST VSS 20f
cw_ramp ramp VSS 5f
.ends trim_integrator
