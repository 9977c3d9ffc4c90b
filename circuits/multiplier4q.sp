* Four-quadrant current-reference multiplier, Io = k*Iin*(IBP - IBN) with Iin signed

.subckt multiplier4q VDD VSS IIN FB VREF VMID IREF RANGE IOUT

* One bias block, so one trigger selects the range of both conveyors
xbias VDD VSS IREF RANGE VMID pb vcn vcp vcpl tail2 vl0 vc rh rl bias

* Two transconductors, the second with FB and VREF swapped
* IBP = I_mid + B*(i_REF - i_FB) and IBN = I_mid - B*(i_REF - i_FB), whose sum does not move with FB
xgmp VDD VSS FB VREF ibp IREF pb vcn vcp rh rl transconductor
xgmn VDD VSS VREF FB ibn IREF pb vcn vcp rh rl transconductor

* Two cores on one input network, outputs joined at IOUT
xconv VDD VSS IIN VMID ibp ibn IOUT pb vcn IREF vcpl tail2 vl0 vc rh rl conveyor4q

* Wire load estimates
cw_ibp ibp VSS 50f
cw_ibn ibn VSS 50f
.ends multiplier4q
