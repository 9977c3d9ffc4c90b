* Four-quadrant conveyor: two cores on one input network, outputs in opposition

.subckt conveyor4q VDD VSS IIN VMID IBP IBN IOUT PB VCN NB VCPL TAIL2 VL0 VC RH RL

* One input network, so both cores see the same Iin*R; M is the VMID pin
* Y and YB carry both OTA1 pairs' gates, and M both OTA3 returns
* The gain trim is left idle at the mid-range code (TC6 high), its test line on M
xinput VDD VSS IIN VMID VMID y yb RH RL VSS VDD VSS VSS VSS VSS VSS VSS input_network

* Core P on IBP, its output mirror sourcing k*Iin*IBP
xtailp VDD VSS IBP tailp tailp servop servop t1p PB VC RH RL tail_mirror
xcorep VDD VSS y yb VMID vlp vlp VL0 tailp TAIL2 VC VCPL VCN NB gap gbp t1p core
xoutp VDD VSS IOUT gap gbp VCPL VCN RH RL output_mirror

* Core N on IBN, its output mirror with GA and GB swapped, sinking k*Iin*IBN
* The swap negates the core's signal and offset, not the mirror's own, so the two mirrors' errors add
xtailn VDD VSS IBN tailn tailn servon servon t1n PB VC RH RL tail_mirror
xcoren VDD VSS y yb VMID vln vln VL0 tailn TAIL2 VC VCPL VCN NB gan gbn t1n core
xoutn VDD VSS IOUT gbn gan VCPL VCN RH RL output_mirror

* Wire load estimates between the blocks, the shared Y and YB runs twice as long
cw_gap gap VSS 50f
cw_gbp gbp VSS 50f
cw_gan gan VSS 50f
cw_gbn gbn VSS 50f
cw_y y VSS 40f
cw_yb yb VSS 40f
.ends conveyor4q
