* Whole multiplier swept in Iin above full scale, IB on its clamp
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

* Multiplier with FB 0.5 V under VREF, so IB sits on its clamp
vfb_src fb_n 0 1.0
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k
xdut vdd 0 iin fb vref vmid iref range iout ten 0 0 0 tc6 tc5 tc4 tc3 tc2 tc1 tc0 tcmp multiplier

* Iin from full scale to 1.5 times full scale, its 10 Mohm and 2 pF returned to VMID
vdrive drive 0 1
giin vmid iin_n drive 0 {ifs}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

* Full scale of the range, read back in the control section
vfs fs 0 {high_range ? 50u : 10u}

.control
set num_threads=1

* Sweep Iin from its first point, which takes the operating point from scratch
dc vdrive 1 1.5 0.05
let io = i(vout_sense)
let iin_pin = i(vin_sense)
let full_scale = v(fs)[0]

* Compare the first point with the line through the next two
* Io is close to linear in Iin here, so a first point off that line was found wrongly.
let io_first_ua = io[0] * 1e6
let io_line_ua = (2 * io[1] - io[2]) * 1e6
let first_point_pct_fs = abs(io[0] - 2 * io[1] + io[2]) / full_scale * 100
print io_first_ua io_line_ua first_point_pct_fs
.endc
.end
