* Current-reference multiplier

.subckt multiplier VDD VSS IIN FB VREF VMID IREF RANGE IOUT TEN TPH TINT TRST TC6 TC5 TC4 TC3 TC2 TC1 TC0 TCMP

* Bias lines and range buffers, IREF is the NB line
xbias VDD VSS IREF RANGE VMID pb vcn vcp vcpl tail2 vl0 vc rh rl bias

* Voltage-error transconductor, its output steered through the trim's test sources
xgm VDD VSS FB VREF ibg IREF pb vcn vcp rh rl transconductor

* Trim test currents, IB and the test Iin
xsrc VDD VSS IREF pb VMID rh rl TEN TPH ibg ib it irp isn trim_sources

* Conveyor, its taps set by the trim code
xconv VDD VSS IIN it VMID ib io pb vcn IREF vcpl tail2 vl0 vc rh rl TEN TC6 TC5 TC4 TC3 TC2 TC1 TC0 conveyor

* Integrating comparator, and the output's switch to the IOUT pin
xint VDD VSS io IOUT VMID irp isn rh rl TEN TPH TINT TRST TCMP trim_integrator

* Wire load estimates
cw_ib ib VSS 50f
cw_io io VSS 50f
.ends multiplier
