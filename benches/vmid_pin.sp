* Current out of the VMID pin over the Iin span
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../circuits/bias.sp
.include ../circuits/transconductor.sp
.include ../circuits/input_network.sp
.include ../circuits/tail_mirror.sp
.include ../circuits/core.sp
.include ../circuits/output_mirror.sp
.include ../circuits/conveyor.sp
.include ../circuits/multiplier.sp
.include pins.sp
.include trim_pins.sp
.param vdd=3.3 high_range=1
.param ifs={high_range ? 100u : 20u}
.param fb_level=1.5

* Multiplier with FB at VREF or driven to the IB clamp, Iin returned to VMID
vfb_src fb_n 0 {fb_level}
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k
xdut vdd 0 iin fb vref vmid iref range iout ten 0 0 0 tc6 tc5 tc4 tc3 tc2 tc1 tc0 tcmp multiplier
vgrid grid 0 0
giin vmid iin_n grid 0 {ifs}
riin iin_n vmid 10meg
vin_sense iin_n iin 0

.control
set num_threads=1

* Sweep Iin from zero to full scale with FB at VREF, then with IB on its clamp
dc vgrid 0 1 0.05
let out_ua = i(vmid_src) * 1e6
let out_min_ua = vecmin(out_ua)
let out_max_ua = vecmax(out_ua)
alterparam fb_level=1.0
reset
dc vgrid 0 1 0.05
let out_ua = i(vmid_src) * 1e6
let out_clamp_min_ua = vecmin(out_ua)
let out_clamp_max_ua = vecmax(out_ua)
let out_min_ua = dc1.out_min_ua
let out_max_ua = dc1.out_max_ua
print out_min_ua out_max_ua out_clamp_min_ua out_clamp_max_ua
.endc
.end
