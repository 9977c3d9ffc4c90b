* Gain trim test currents

* Junction areas are left at zero, so the kit's models compute them from w and ng.
.subckt trim_sources VDD VSS NB PB VR RH RL TEN TPH IBG IB IT IRP ISN

* Buffer the enable and phase inputs
xeni1n enable_b TEN VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum hv size
xeni1p enable_b TEN VDD VDD sg13_hv_pmos w=2u l=0.4u $ minimum hv size
xeni2n enable enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum hv size
xeni2p enable enable_b VDD VDD sg13_hv_pmos w=2u l=0.4u $ minimum hv size
xphin phase_b TPH VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum hv size
xphip phase_b TPH VDD VDD sg13_hv_pmos w=2u l=0.4u $ minimum hv size

* Decode phase 2, to_it = TEN and TPH
xtin1 to_it enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum hv size
xtin2 to_it phase_b VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum hv size
xtip1 to_it_p enable_b VDD VDD sg13_hv_pmos w=4u l=0.4u $ two in series
xtip2 to_it phase_b to_it_p VDD sg13_hv_pmos w=4u l=0.4u $ two in series
xtbn to_it_b to_it VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum hv size
xtbp to_it_b to_it VDD VDD sg13_hv_pmos w=2u l=0.4u $ minimum hv size

* Decode phase 1, to_vr = TEN and not TPH
xvin1 to_vr enable_b VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum hv size
xvin2 to_vr TPH VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum hv size
xvip1 to_vr_p enable_b VDD VDD sg13_hv_pmos w=4u l=0.4u $ two in series
xvip2 to_vr TPH to_vr_p VDD sg13_hv_pmos w=4u l=0.4u $ two in series
xvbn to_vr_b to_vr VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum hv size
xvbp to_vr_b to_vr VDD VDD sg13_hv_pmos w=2u l=0.4u $ minimum hv size

* Switch the NMOS gate lines
* nb_high is fed from nb_on and follows TEN as well as the range.
xnon nb_on enable NB VSS sg13_hv_nmos w=1u l=1u $ gate line only, no DC current
xnop nb_on enable_b NB VDD sg13_hv_pmos w=1u l=1u $ gate line only, no DC current
xnod nb_on enable_b VSS VSS sg13_hv_nmos w=1u l=1u $ l=1u keeps off leakage on NB low when hot
xnhn nb_high RH nb_on VSS sg13_hv_nmos w=1u l=1u $ gate line only, no DC current
xnhp nb_high RL nb_on VDD sg13_hv_pmos w=1u l=1u $ gate line only, no DC current
xnhd nb_high RL VSS VSS sg13_hv_nmos w=1u l=1u $ off in the low range
cw_nb_on nb_on VSS 30f $ wire load estimate
cw_nb_high nb_high VSS 30f $ wire load estimate

* Switch the PMOS gate lines
xpon pb_on enable PB VSS sg13_hv_nmos w=1u l=1u $ gate line only, no DC current
xpop pb_on enable_b PB VDD sg13_hv_pmos w=1u l=1u $ gate line only, no DC current
xpou pb_on enable VDD VDD sg13_hv_pmos w=1u l=1u $ l=1u keeps off leakage on PB low when hot
xphn pb_high RH pb_on VSS sg13_hv_nmos w=1u l=1u $ gate line only, no DC current
xphp pb_high RL pb_on VDD sg13_hv_pmos w=1u l=1u $ gate line only, no DC current
xphu pb_high RH VDD VDD sg13_hv_pmos w=1u l=1u $ off in the low range
cw_pb_on pb_on VSS 30f $ wire load estimate
cw_pb_high pb_high VSS 30f $ wire load estimate

* Set the NMOS cascode level on an NU replica of the NB diode
* The ITN cascodes run at xcnc's density and hold the ITN units at the NB diode's Vds.
xcnsrc casc_n pb_on VDD VDD sg13_hv_pmos w=12u l=8u $ PU copy, 5 uA
xcnc casc_n casc_n replica VSS sg13_hv_nmos w=5u l=1u $ 1 uA per unit of w/l, as the ITN cascodes
xcnr replica replica VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xcnd casc_n enable_b VSS VSS sg13_hv_nmos w=1u l=1u $ holds the cascodes off
cw_casc_n casc_n VSS 30f $ wire load estimate

* Set the PMOS cascode level on a low-density diode
xcpsrc casc_p nb_on VSS VSS sg13_hv_nmos w=4u l=8u $ NU copy, 5 uA
xcpd casc_p casc_p VDD VDD sg13_hv_pmos w=3u l=10u $ w/l 0.3, leaves the PMOS units about 0.6 V
xcpu casc_p enable VDD VDD sg13_hv_pmos w=1u l=1u $ holds the cascodes off
cw_casc_p casc_p VSS 30f $ wire load estimate

* Sink ITN, 20 uA always on and 80 uA in the high range
xnl1 itn_low nb_on VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnl2 itn_low nb_on VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnl3 itn_low nb_on VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnl4 itn_low nb_on VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh1 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh2 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh3 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh4 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh5 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh6 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh7 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh8 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh9 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh10 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh11 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh12 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh13 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh14 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh15 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xnh16 itn_high nb_high VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xncl itn casc_n itn_low VSS sg13_hv_nmos w=20u l=1u ng=2 $ four times xcnc
xnch itn casc_n itn_high VSS sg13_hv_nmos w=80u l=1u ng=8 $ sixteen times xcnc
cw_itn itn VSS 30f $ wire load estimate

* Steer ITN to IT in phase 2 and to VR in phase 1
xsin itn to_it IT VSS sg13_hv_nmos w=10u l=0.45u $ 100 uA near VDD/2
xsip itn to_it_b IT VDD sg13_hv_pmos w=20u l=0.4u $ 100 uA near VDD/2
xsvn itn to_vr VR VSS sg13_hv_nmos w=10u l=0.45u $ matches xsin
xsvp itn to_vr_b VR VDD sg13_hv_pmos w=20u l=0.4u $ matches xsip

* Source ITP, about 10 uA always on and 40 uA in the high range
* Its error cancels between the phases, and short units save area.
xtpl itp_s pb_on VDD VDD sg13_hv_pmos w=11.6u l=4u $ twice PU's w/l, less 3 % for the short length
xtph itp_s pb_high VDD VDD sg13_hv_pmos w=46.4u l=4u ng=4 $ eight times PU's w/l, less 3 %
xtpc IT casc_p itp_s VDD sg13_hv_pmos w=50u l=1u ng=5 $ 1 uA per unit of w/l
cw_it IT VSS 50f $ wire load estimate

* Source IRP and IB_test from matched units, 3 uA always on and 6 uA in the high range
* Only the ratio IRP/IB_test counts. The always-on units are twice PU's length for matching in the low range.
* IRP's units are 15 nm wider, 0.10 % of current: the search keeps the largest code whose gain is under
* IRP's target, and half a step of the code (0.21 %) over k_nom centres its final gain on k_nom.
xrl1 irp_s pb_on VDD VDD sg13_hv_pmos w=14.415u l=16u $ PL + 0.10 %, 3 uA at PU's density
xrl2 irp_s pb_on VDD VDD sg13_hv_pmos w=14.415u l=16u $ PL + 0.10 %
xbl1 ib_s pb_on VDD VDD sg13_hv_pmos w=14.4u l=16u $ PL
xbl2 ib_s pb_on VDD VDD sg13_hv_pmos w=14.4u l=16u $ PL
xbl3 ib_s pb_on VDD VDD sg13_hv_pmos w=14.4u l=16u $ PL
xbl4 ib_s pb_on VDD VDD sg13_hv_pmos w=14.4u l=16u $ PL
xrh1 irp_s pb_high VDD VDD sg13_hv_pmos w=14.415u l=8u $ PH + 0.10 %, 1.2 PU, 6 uA
xrh2 irp_s pb_high VDD VDD sg13_hv_pmos w=14.415u l=8u $ PH + 0.10 %
xrh3 irp_s pb_high VDD VDD sg13_hv_pmos w=14.415u l=8u $ PH + 0.10 %
xrh4 irp_s pb_high VDD VDD sg13_hv_pmos w=14.415u l=8u $ PH + 0.10 %
xbh1 ib_s pb_high VDD VDD sg13_hv_pmos w=14.4u l=8u $ PH
xbh2 ib_s pb_high VDD VDD sg13_hv_pmos w=14.4u l=8u $ PH
xbh3 ib_s pb_high VDD VDD sg13_hv_pmos w=14.4u l=8u $ PH
xbh4 ib_s pb_high VDD VDD sg13_hv_pmos w=14.4u l=8u $ PH
xbh5 ib_s pb_high VDD VDD sg13_hv_pmos w=14.4u l=8u $ PH
xbh6 ib_s pb_high VDD VDD sg13_hv_pmos w=14.4u l=8u $ PH
xbh7 ib_s pb_high VDD VDD sg13_hv_pmos w=14.4u l=8u $ PH
xbh8 ib_s pb_high VDD VDD sg13_hv_pmos w=14.4u l=8u $ PH
xrpc IRP casc_p irp_s VDD sg13_hv_pmos w=30u l=1u ng=3 $ 1 uA per unit of w/l
xbtc IB casc_p ib_s VDD sg13_hv_pmos w=60u l=1u ng=6 $ 1 uA per unit of w/l
cw_irp IRP VSS 50f $ wire load estimate

* Sink ISN, about 3 uA always on and 12 uA in the high range
xisl ISN nb_on VSS VSS sg13_hv_nmos w=2.4u l=8u $ 0.6 NU
xish ISN nb_high VSS VSS sg13_hv_nmos w=9.6u l=8u ng=2 $ 2.4 NU
cw_isn ISN VSS 50f $ wire load estimate

* Pass IBG to IB while TEN is low
xibp IB enable IBG IB sg13_hv_pmos w=40u l=0.4u $ IB sits 1.4 to 1.9 V; well on IB, so no supply ripple reaches IB through the switch
cw_ib IB VSS 50f $ wire load estimate

* Park IBG at VSS while TEN is high
* The transconductor's output cascode stays saturated there.
xpark IBG enable VSS VSS sg13_hv_nmos w=2u l=1u $ l=1u keeps off leakage from IB low when hot
.ends trim_sources
