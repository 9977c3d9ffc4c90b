* Four-quadrant Io/Iin bandwidth at half-scale Iin and IBP - IBN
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

* Set Iin and IBP - IBN to half their full scale, the small signal on Iin
alter vgrid_x dc=0.5
alter vgrid_x acmag=1
alter vgrid_y dc=0.5

* Sweep from a decade under the post's 100 Hz reference, so it can show the gain flat there
ac dec 40 10 1g
let gain = mag(i(vout_sense) / i(vin_sense))
wrdata bandwidth4q.txt gain
.endc
.end
