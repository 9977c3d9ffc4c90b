* Io/Iin bandwidth at mid-scale Iin and IB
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

* Device under test
xbias vdd 0 iref range vmid pb vcn vcp vcpl tail2 vl0 vc rh rl bias
xdut vdd 0 iin vmid vmid ib iout pb vcn iref vcpl tail2 vl0 vc rh rl ten tc6 tc5 tc4 tc3 tc2 tc1 tc0 conveyor

* Iin at mid-scale with the small signal on top
vdrive drive 0 dc 0.5 ac 1
giin vmid iin_n drive 0 {ifs}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

* IB at mid-scale, 60 % of full scale
ib_src 0 ib_n {0.6 * ifs}
rib ib_n 0 10meg
vib_sense ib_n ib 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep from a decade under the post's 100 Hz reference, so it can show the gain flat there
ac dec 40 10 1g
let gain = mag(i(vout_sense) / i(vin_sense))
wrdata bandwidth.txt gain
.endc
.end
