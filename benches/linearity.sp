* Conveyor linearity over the Iin and IB grid
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../circuits/bias.sp
.include ../circuits/input_network.sp
.include ../circuits/tail_mirror.sp
.include ../circuits/core.sp
.include ../circuits/output_mirror.sp
.include ../circuits/conveyor.sp
.include pins.sp
.include trim_pins.sp
.param vdd=3.3 high_range=1
.param ifs={high_range ? 100u : 20u}

* Device under test, IB from a bench source
xbias vdd 0 iref range vmid pb vcn vcp vcpl tail2 vl0 vc rh rl bias
xdut vdd 0 iin vmid vmid ib iout pb vcn iref vcpl tail2 vl0 vc rh rl ten tc6 tc5 tc4 tc3 tc2 tc1 tc0 conveyor

* Iin, 10 Mohm and 2 pF returned to VMID, pin current sensed in series
vgrid_x grid_x 0 0
giin vmid iin_n grid_x 0 {ifs}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

* IB, 10 Mohm to ground
vgrid_y grid_y 0 1
gib 0 ib_n grid_y 0 {ifs}
rib ib_n 0 10meg
vib_sense ib_n ib 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgrid_x 0 1 0.05 vgrid_y 0.2 1 0.05
wrdata grid.txt i(vin_sense) i(vib_sense) i(vout_sense)
.endc
.end
