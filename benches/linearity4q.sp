* Four-quadrant product over a signed grid of Iin and IBP - IBN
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgrid_x -1 1 0.1 vgrid_y -1 1 0.125
wrdata grid4q.txt i(vin_sense) i(vibp_sense) i(vibn_sense) i(vout_sense)
.endc
.end
