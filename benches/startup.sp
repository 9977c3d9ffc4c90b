* Power-up of the whole multiplier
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

* Multiplier with FB at VREF, so IB sits at its mid-span level
vfb_src fb_n 0 1.5
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k
xdut vdd 0 iin fb vref vmid iref range iout ten 0 0 0 tc6 tc5 tc4 tc3 tc2 tc1 tc0 tcmp multiplier

* Iin at mid-scale, its 10 Mohm and 2 pF returned to VMID
iin_src vmid iin_n {0.5 * ifs}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

* Full scale of the range, read back in the control section
vfs fs 0 {high_range ? 50u : 10u}

.control
set num_threads=1

* Take the settled output from the operating point
op
let io_op = i(vout_sense)
let full_scale = v(fs)
let supply = v(vdd)

* Ramp the supply and the mid-rail reference from zero in 10 us, every node at zero
let half_supply = supply / 2
alter @vdd[pwl] = [ 0 0 10u $&supply ]
alter @vmid_src[pwl] = [ 0 0 10u $&half_supply ]
tran 0.1u 200u uic
let error_pct_fs = abs(i(vout_sense) - op1.io_op) / op1.full_scale * 100
meas tran settle_s when error_pct_fs=1 cross=last
meas tran io_end find i(vout_sense) at=200u
let startup_error_pct_fs = abs(io_end - op1.io_op) / op1.full_scale * 100
let settle_us = settle_s * 1e6
let io_op_ua = op1.io_op * 1e6
print startup_error_pct_fs settle_us io_op_ua
.endc
.end
