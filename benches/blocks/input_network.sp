* Input network resistance in both ranges
.lib cornerRES.lib res_typ
.lib cornerMOShv.lib mos_tt
.include ../../circuits/input_network.sp
.param vdd=3.3

* Supply, M at mid-rail and the range lines of each copy
vdd vdd 0 {vdd}
vm m 0 {vdd/2}
vhigh_rh rh_h 0 {vdd}
vhigh_rl rl_h 0 0
vlow_rh rh_l 0 0
vlow_rl rl_l 0 {vdd}

* One copy in each range, at its full-scale Iin
iin_h m iin_h 100u
xhigh vdd 0 iin_h m y_h yb_h rh_h rl_h input_network
iin_l m iin_l 20u
xlow vdd 0 iin_l m y_l yb_l rh_l rl_l input_network

.control
set num_threads=1
op

* R is read at Y, the pin drop includes the steering switch
let r_high_ohm = (v(y_h) - v(m)) / 100e-6
let r_low_ohm = (v(y_l) - v(m)) / 20e-6
let ratio_low_high = r_low_ohm / r_high_ohm
let vy_high_mv = (v(y_h) - v(m)) * 1000
let switch_high_mv = (v(iin_h) - v(y_h)) * 1000
let switch_low_mv = (v(iin_l) - v(y_l)) * 1000
print r_high_ohm r_low_ohm ratio_low_high vy_high_mv switch_high_mv switch_low_mv
.endc
.end
