* Low-to-high gain ratio, both ranges side by side
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../circuits/bias.sp
.include ../circuits/input_network.sp
.include ../circuits/tail_mirror.sp
.include ../circuits/core.sp
.include ../circuits/output_mirror.sp
.include ../circuits/conveyor.sp
.param vdd=3.3

* Supply
vdd vdd 0 {vdd}

* High-range channel and its pins, the trim idle at the mid-range code
iref_h_src 0 iref_h 10u
rref_h iref_h 0 10meg
vrange_h_src range_h_n 0 {vdd}
rrange_h range_h_n range_h 1k
vmid_h_src vmid_h_n 0 {vdd/2}
rmid_h vmid_h_n vmid_h 100
xbias_h vdd 0 iref_h range_h vmid_h pb_h vcn_h vcp_h vcpl_h tail2_h vl0_h vc_h rh_h rl_h bias
xdut_h vdd 0 iin_h vmid_h vmid_h ib_h iout_h pb_h vcn_h iref_h vcpl_h tail2_h vl0_h vc_h rh_h rl_h 0 vdd 0 0 0 0 0 0 conveyor
vout_h_sense iout_h out_h 0
rout_h out_h next 1k
cout_h out_h 0 1p

* Low-range channel and its pins
iref_l_src 0 iref_l 10u
rref_l iref_l 0 10meg
vrange_l_src range_l_n 0 0
rrange_l range_l_n range_l 1k
vmid_l_src vmid_l_n 0 {vdd/2}
rmid_l vmid_l_n vmid_l 100
xbias_l vdd 0 iref_l range_l vmid_l pb_l vcn_l vcp_l vcpl_l tail2_l vl0_l vc_l rh_l rl_l bias
xdut_l vdd 0 iin_l vmid_l vmid_l ib_l iout_l pb_l vcn_l iref_l vcpl_l tail2_l vl0_l vc_l rh_l rl_l 0 vdd 0 0 0 0 0 0 conveyor
vout_l_sense iout_l out_l 0
rout_l out_l next 1k
cout_l out_l 0 1p

* Next stage, held at 1.5 V
vnext next 0 1.5

* Grid sources, each range at its own full scale
vgrid_x grid_x 0 0
vgrid_y grid_y 0 1
giin_h vmid_h iin_h_n grid_x 0 100u
riin_h iin_h_n vmid_h 10meg
ciin_h iin_h_n vmid_h 2p
vin_h_sense iin_h_n iin_h 0
gib_h 0 ib_h_n grid_y 0 100u
rib_h ib_h_n 0 10meg
vib_h_sense ib_h_n ib_h 0
giin_l vmid_l iin_l_n grid_x 0 20u
riin_l iin_l_n vmid_l 10meg
ciin_l iin_l_n vmid_l 2p
vin_l_sense iin_l_n iin_l 0
gib_l 0 ib_l_n grid_y 0 20u
rib_l ib_l_n 0 10meg
vib_l_sense ib_l_n ib_l 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgrid_x 0 1 0.05 vgrid_y 0.2 1 0.05

* Write each range under the same column names
let iin_pin = i(vin_h_sense)
let ib_pin = i(vib_h_sense)
let io_pin = i(vout_h_sense)
wrdata grid_high.txt iin_pin ib_pin io_pin
let iin_pin = i(vin_l_sense)
let ib_pin = i(vib_l_sense)
let io_pin = i(vout_l_sense)
wrdata grid_low.txt iin_pin ib_pin io_pin
.endc
.end
