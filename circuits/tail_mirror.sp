* Range-switched tail mirror with a regulated drain

* Junction areas are left at zero, so the kit's models compute them from w and ng.
.subckt tail_mirror VDD VSS IB TAIL TAILF SERVO CASC T1 PB VC RH RL

* Carry IB and I0 in the unit banks, gates on TAIL
* their common drain d is held at the OTA1 tail node T1
xu1 d TAIL VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU, always on
xu2 d GS VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
xu3 d GS VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
xu4 d GS VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
xu5 d GS VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
cd d VSS 50f $ wire load estimate

* Drain cascode, its gate driven by the servo
xcas IB CASC d VSS sg13_hv_nmos w=40u l=1u ng=4 $ wide, so CASC stays within the servo's swing
cib IB VSS 50f $ wire load estimate

* Follower from IB onto the gate line
* it lets IB sit above TAIL, so d can stand above TAIL by more than a Vdsat
xfol fold IB TAILF VSS sg13_hv_nmos w=20u l=1u ng=2 $ Vgs near its threshold at 40 uA
xfolc VDD VC fold VSS sg13_hv_nmos w=20u l=1u ng=2 $ cascode on VC, keeps supply ripple off the follower's drain
xrfol TAILF VSS VSS rppd w=1u l=58u $ 15 kohm, about 45 uA at the TAIL level

* Loop compensation, IB to the follower's output
* above the follower's bandwidth it closes the units as diodes; at 3 pF the drain node's pole
* still left 48 degrees at ff_cold
xcf IB TAILF cap_cmim w=64u l=64u $ about 6 pF, above the 4 pF of gates on TAIL

* Servo, CASC = A (T1 - d)
* a high d pulls CASC down, so the cascode lowers d again
xst sst PB VDD VDD sg13_hv_pmos w=12u l=8u $ PU copy, 5 uA
xsa sda T1 sst VDD sg13_hv_pmos w=2u l=16u $ long pair, gm near 5 uS
xsb SERVO d sst VDD sg13_hv_pmos w=2u l=16u $ matches xsa
xsd sda sda VSS VSS sg13_hv_nmos w=4u l=8u $ NU density at half its current
xso SERVO sda VSS VSS sg13_hv_nmos w=4u l=8u $ matches xsd
xcs SERVO VSS cap_cmim w=26u l=26u $ about 1 pF, crossing near 0.5 MHz under the drain node's pole

* Switch the unit gates
xgsn TAIL RH GS VSS sg13_hv_nmos w=2u l=0.45u $ gate line only, Ron small against the gate load
xgsp TAIL RL GS VDD sg13_hv_pmos w=2u l=0.4u $ gate line only
xgsd GS RL VSS VSS sg13_hv_nmos w=1u l=1u $ l=1u keeps off leakage low when hot
cgs GS VSS 30f $ wire load estimate

* Switch the pedestal gates
xpbn PB RH PBS VSS sg13_hv_nmos w=1u l=1u $ gate line only, no DC current
xpbp PB RL PBS VDD sg13_hv_pmos w=1u l=1u $ gate line only, no DC current
xpbu PBS RH VDD VDD sg13_hv_pmos w=1u l=1u $ l=1u keeps off leakage on PB low when hot
cpbs PBS VSS 30f $ wire load estimate

* Source the pedestal in 1 uA units
xp1 IB PB VDD VDD sg13_hv_pmos w=2.4u l=8u $ PU/5, always on
xp2 IB PBS VDD VDD sg13_hv_pmos w=2.4u l=8u $ PU/5
xp3 IB PBS VDD VDD sg13_hv_pmos w=2.4u l=8u $ PU/5
xp4 IB PBS VDD VDD sg13_hv_pmos w=2.4u l=8u $ PU/5
xp5 IB PBS VDD VDD sg13_hv_pmos w=2.4u l=8u $ PU/5

.ends tail_mirror
