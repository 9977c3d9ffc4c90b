* Four-quadrant output at Iin = 0 and IBP = IBN = I_mid, and along each input
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../circuits/bias.sp
.include ../circuits/input_network.sp
.include ../circuits/tail_mirror.sp
.include ../circuits/core.sp
.include ../circuits/output_mirror.sp
.include ../circuits/conveyor4q.sp
.include pins.sp
.param vdd=3.3 high_range=1
.include pins4q.sp

* Full scale FS4 of the range, read back in the control section
vfs fs 0 {high_range ? 35u : 7u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Iin over its signed span at IBP = IBN, then IBP - IBN over its span at Iin = 0
dc vgrid_x -1 1 0.1
wrdata sweep_x.txt i(vin_sense) i(vibp_sense) i(vibn_sense) i(vout_sense)
dc vgrid_y -1 1 0.125
wrdata sweep_y.txt i(vin_sense) i(vibp_sense) i(vibn_sense) i(vout_sense)
op
let offset_pct_fs4 = i(vout_sense) / v(fs) * 100
let iin_pin_na = i(vin_sense) * 1e9
print offset_pct_fs4 iin_pin_na
.endc
.end
