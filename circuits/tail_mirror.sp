* Range-switched tail mirror with a drain servo

* Junction areas are left at zero, so the kit's models compute them from w and ng.
.subckt tail_mirror VDD VSS IB TAIL SERVO T1 PB RH RL

* Carry IB and I0 in the unit banks, gates on TAIL
* the drains sit at IB, which the servo holds at the OTA1 tail node T1
xu1 IB TAIL VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU, always on
xu2 IB GS VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
xu3 IB GS VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
xu4 IB GS VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
xu5 IB GS VSS VSS sg13_hv_nmos w=40u l=2u ng=4 $ TU
cib IB VSS 50f $ wire load estimate

* Servo, IB against T1, output on the T1 side
* a high IB drives SERVO up, so the banks sink more and IB comes down
xst sst PB VDD VDD sg13_hv_pmos w=12u l=8u $ PU copy, 5 uA
xsa sda IB sst VDD sg13_hv_pmos w=2u l=16u $ long pair, gm near 5 uS
xsb SERVO T1 sst VDD sg13_hv_pmos w=2u l=16u $ matches xsa
xsd sda sda VSS VSS sg13_hv_nmos w=4u l=8u $ NU density at half its current
xso SERVO sda VSS VSS sg13_hv_nmos w=4u l=8u $ matches xsd

* Servo compensation, TAIL to IB
* at high frequency it closes the banks as diodes, so the loop crosses on the servo's gm
xcs TAIL IB cap_cmim w=26u l=26u $ about 1 pF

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
