* Current-conveyor multiplier channel

.subckt conveyor VDD VSS IIN IT VMID IB IOUT PB VCN NB VCPL TAIL2 VL0 VC RH RL TEN TC6 TC5 TC4 TC3 TC2 TC1 TC0

* Input resistors, trim taps and switches, M is the VMID pin
xinput VDD VSS IIN IT VMID y yb RH RL TEN TC6 TC5 TC4 TC3 TC2 TC1 TC0 input_network

* Tail mirror, its loops closed from TAILF to TAIL and from SERVO to CASC
xtail VDD VSS IB tail tail servo servo t1 PB VC RH RL tail_mirror

* Core, with OTA2's loop closed from VL to VLFB
xcore VDD VSS y yb VMID vl vl VL0 tail TAIL2 VC VCPL VCN NB ga gb t1 core

* Output mirror
xout VDD VSS IOUT ga gb VCPL VCN RH RL output_mirror

* Wire load estimates between the blocks
cw_ga ga VSS 50f
cw_gb gb VSS 50f
.ends conveyor
