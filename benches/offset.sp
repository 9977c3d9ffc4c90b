* Output offset at zero input and full-scale IB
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
.param ibfs={high_range ? 100u : 20u}

* Device under test
xbias vdd 0 iref range vmid pb vcn vcp vcpl tail2 vl0 vc rh rl bias
xdut vdd 0 iin vmid vmid ib iout pb vcn iref vcpl tail2 vl0 vc rh rl ten tc6 tc5 tc4 tc3 tc2 tc1 tc0 conveyor

* Iin source at zero, its 10 Mohm and 2 pF returned to VMID
iin_src vmid iin_n 0
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

* IB at full scale
ib_src 0 ib_n {ibfs}
rib ib_n 0 10meg
vib_sense ib_n ib 0

* Full scale of the range, read back in the control section
vfs fs 0 {high_range ? 50u : 10u}

.control
set num_threads=1
op
let offset_pct_fs = i(vout_sense) / v(fs) * 100
let iin_pin_na = i(vin_sense) * 1e9
print offset_pct_fs iin_pin_na
.endc
.end
