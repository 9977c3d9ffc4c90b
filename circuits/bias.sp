* Bias generator and range buffers

* Junction areas are left at zero, so the kit's models compute them from w and ng.
.subckt bias VDD VSS IREF RANGE VMID PB VCN VCP VCPL TAIL2 VL0 VC RH RL

* Reference diode, two NU units for IREF = 10 uA
* the IREF node is the NB line; NU is w=4u l=8u at 5 uA, and every NB mirror copies it
xmref1 IREF IREF VSS VSS sg13_hv_nmos w=4u l=8u $ NU
xmref2 IREF IREF VSS VSS sg13_hv_nmos w=4u l=8u $ NU
cw_nb IREF VSS 50f

* PMOS reference, one PU unit on 5 uA
* left uncascoded, because a cascode gate taken from a later line could hold the chain at zero current
xmpsink PB IREF VSS VSS sg13_hv_nmos w=4u l=8u $ NU copy, 5 uA into PU
xmpu PB PB VDD VDD sg13_hv_pmos w=12u l=8u $ PU
cw_pb PB VSS 50f

* NMOS cascode level, an NU-density diode plus 0.5 V of rppd on 10 uA
* a plain low-density diode rises 0.2 V from tt to ss_hot while the mirrors' Vgs does not,
* which pushes the wide-swing cascodes into triode when hot
xmcnsrc1 VCN PB VDD VDD sg13_hv_pmos w=12u l=8u $ PU copy, 5 uA
xmcnsrc2 VCN PB VDD VDD sg13_hv_pmos w=12u l=8u $ PU copy, 5 uA
xrcn VCN vcn1 VSS rppd w=1u l=193u $ 50 kohm, 0.5 V at 10 uA
xmcn vcn1 vcn1 VSS VSS sg13_hv_nmos w=8u l=8u $ two NU, the mirror density
cw_vcn VCN VSS 50f

* PMOS cascode level for unit-density mirrors, w/l of PU / 5
xmcpsrc VCP IREF VSS VSS sg13_hv_nmos w=4u l=8u $ NU copy, 5 uA
xmcp VCP VCP VDD VDD sg13_hv_pmos w=3u l=10u $ w/l 0.3
cw_vcp VCP VSS 50f

* PMOS cascode level for the core loads, w/l of PU / 3
* the loads run below unit density, so their cascode sits 0.25 V nearer VDD
xmclsrc VCPL IREF VSS VSS sg13_hv_nmos w=4u l=8u $ NU copy, 5 uA
xmcl VCPL VCPL VDD VDD sg13_hv_pmos w=4u l=8u $ w/l 0.5
cw_vcpl VCPL VSS 50f

* Quiet PMOS line for the resistor string and the OTA2 tail generator
* PB runs to every block and lags VDD at 1 MHz against its wiring, so its copies carry the ripple.
* This short local diode line follows VDD closely.
xmvsink1 vsp IREF VSS VSS sg13_hv_nmos w=4u l=8u $ NU copy, 5 uA
xmvsink2 vsp IREF VSS VSS sg13_hv_nmos w=4u l=8u $ NU copy, 5 uA
xmvd1 vsp vsp VDD VDD sg13_hv_pmos w=12u l=8u $ PU, a short local diode line
xmvd2 vsp vsp VDD VDD sg13_hv_pmos w=12u l=8u $ PU
cw_vsp vsp VSS 10f

* OTA2 tail line, mostly a square-law current, on TAIL2, 19 uA at tt and 27 C
* k follows gm1*gm3/(gm2*IB2). A fixed IB2 let k fall 13 % from -40 to 125 C, and a current that
* follows the mobility holds it within 2 %. IREF/2 through R_b sets the overdrive of xmsq above a
* replica of its threshold, so its current is about uCox*(IREF*R_b/2)^2.
* The square-law current alone spans 14 to 26 uA over the corners, and OTA2's expansion, which
* grows as IB2 falls, then leaves OTA3's compression behind (second harmonic at ff_hot and ss_cold).
* A fixed sixteenth from the NB line narrows that span at a small cost in gain drift.
* The chain is open from IREF, so it needs no start-up circuit.
xmsqsrc sqa vsp VDD VDD sg13_hv_pmos w=12u l=8u $ PU copy, 5 uA, from the quiet line
xrb sqa sqr VSS rppd w=1u l=230u $ R_b, 60 kohm, 0.3 V of overdrive at 5 uA
xmsqr sqr sqr VSS VSS sg13_hv_nmos w=40u l=4u $ threshold replica at xmsq's length, wide for a small overdrive
xmsq psq sqa VSS VSS sg13_hv_nmos w=11.7u l=4u $ square-law device, 17.5 uA at tt and 27 C
xmsqf psq IREF VSS VSS sg13_hv_nmos w=1u l=8u $ NU/4, the fixed 1.25 uA
xmsqd1 psq psq VDD VDD sg13_hv_pmos w=12u l=8u $ PU diode, two units share IB2
xmsqd2 psq psq VDD VDD sg13_hv_pmos w=12u l=8u $ PU diode
xmsqc1 t2a psq VDD VDD sg13_hv_pmos w=12u l=8u $ PU copy
xmsqc2 t2a psq VDD VDD sg13_hv_pmos w=12u l=8u $ PU copy
xmt2srcc TAIL2 VCP t2a VDD sg13_hv_pmos w=48u l=1u ng=4 $ cascode on VCP, TAIL2 is far below
xmt2 TAIL2 TAIL2 VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU, the OTA2 tail units copy it
cw_psq psq VSS 10f
cw_tail2 TAIL2 VSS 50f

* NMOS cascode level and OTA2 and OTA3 reference level, a resistor string on VMID
* A divider of VDD put its ripple on VL0, where OTA2's loop cannot follow it above a few kHz, and
* on VC, whose cascodes pass it on at ss_hot. A current into a string on VMID sets VL0 = VMID + 0.22 V
* and VC = VMID + 0.83 V and leaves the supply out. The 0.61 V from VL0 to VC leaves OTA3's pair
* and the cascodes that drive VL about equal margins at ff_hot, where the pair came within 90 mV of
* triode at 0.55 V and its softened compression added second harmonic.
xmvsrc1 VC vsp VDD VDD sg13_hv_pmos w=12u l=8u $ PU copy, 5 uA
xmvsrc2 VC vsp VDD VDD sg13_hv_pmos w=12u l=8u $ PU copy, 5 uA
xrvc VC VL0 VSS rppd w=1u l=235u $ 61 kohm, 0.61 V at 10 uA
xrvl VL0 VMID VSS rppd w=1u l=85u $ 22 kohm, 0.22 V at 10 uA
cw_vc VC VSS 50f
cw_vl0 VL0 VSS 50f

* Range buffers, a Schmitt trigger into RH = RANGE and RL = not RANGE
* The pin can sit at a mid-level during power-up or when the board leaves it open. Plain inverters
* then leave RH and RL both part-way on, so both ranges' unit sets conduct at once.
* The hysteresis holds trip at a rail for every RANGE voltage between the thresholds.
xmsn1 trip_n RANGE VSS VSS sg13_hv_nmos w=1u l=10u $ long, limits the current while RANGE is between the thresholds
xmsn2 trip RANGE trip_n VSS sg13_hv_nmos w=1u l=0.45u $ switch, minimum hv length
xmsnf VDD trip trip_n VSS sg13_hv_nmos w=3u l=10u $ three times xmsn1, rising threshold near 2/3 VDD
xmsp1 trip_p RANGE VDD VDD sg13_hv_pmos w=3u l=10u $ three times the NMOS width, thresholds symmetric about VDD/2
xmsp2 trip RANGE trip_p VDD sg13_hv_pmos w=3u l=0.4u $ switch, minimum hv length
xmspf VSS trip trip_p VDD sg13_hv_pmos w=9u l=10u $ three times xmsp1, falling threshold near 1/3 VDD

* Keep the trigger's idle stack nodes on a DC path
* With RANGE at a rail the off side's middle node (trip_p high, trip_n low) was held only by
* leakage, and ngspice's operating point then failed through gmin and source stepping. A trickle
* current, some thousand times under the switching currents, leaves the thresholds in place.
xmkp trip_p PB VDD VDD sg13_hv_pmos w=0.5u l=40u $ PU/60 density, about 40 nA into trip_p
xmkn trip_n IREF VSS VSS sg13_hv_nmos w=0.5u l=40u $ NU/80 density, about 60 nA out of trip_n
xmi1n RH trip VSS VSS sg13_hv_nmos w=2u l=0.45u $ static buffer, minimum hv size
xmi1p RH trip VDD VDD sg13_hv_pmos w=4u l=0.4u $ static buffer, minimum hv size
xmi2n RL RH VSS VSS sg13_hv_nmos w=2u l=0.45u $ static buffer, minimum hv size
xmi2p RL RH VDD VDD sg13_hv_pmos w=4u l=0.4u $ static buffer, minimum hv size
cw_rh RH VSS 100f
cw_rl RL VSS 100f
.ends bias
