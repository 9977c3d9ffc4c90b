* Current-reference multiplier

.subckt multiplier VDD VSS IIN FB VREF VMID IREF RANGE IOUT

* Bias lines and range buffers, IREF is the NB line
xbias VDD VSS IREF RANGE VMID pb vcn vcp vcpl tail2 vl0 vc rh rl bias

* Voltage-error transconductor
xgm VDD VSS FB VREF ib IREF pb vcn vcp rh rl transconductor

* Conveyor
xconv VDD VSS IIN VMID ib IOUT pb vcn IREF vcpl tail2 vl0 vc rh rl conveyor

* Wire load estimates
cw_ib ib VSS 50f
.ends multiplier
