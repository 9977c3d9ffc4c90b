* Input network resistance against the trim code, both ranges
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
vten ten 0 0

* Code bits from a swept level, a bench decoder
vcode code 0 64
btc6 tc6 0 v = {vdd} * (floor(v(code) / 64 + 1e-3) - 2 * floor(v(code) / 128 + 1e-3))
btc5 tc5 0 v = {vdd} * (floor(v(code) / 32 + 1e-3) - 2 * floor(v(code) / 64 + 1e-3))
btc4 tc4 0 v = {vdd} * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
btc3 tc3 0 v = {vdd} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
btc2 tc2 0 v = {vdd} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
btc1 tc1 0 v = {vdd} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
btc0 tc0 0 v = {vdd} * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))

* One copy in each range, at its full-scale Iin
iin_h m iin_h 100u
xhigh vdd 0 iin_h it_h m y_h yb_h rh_h rl_h ten tc6 tc5 tc4 tc3 tc2 tc1 tc0 input_network
vit_h it_h m 0
iin_l m iin_l 20u
xlow vdd 0 iin_l it_l m y_l yb_l rh_l rl_l ten tc6 tc5 tc4 tc3 tc2 tc1 tc0 input_network
vit_l it_l m 0

.control
set num_threads=1
op

* R is read between Y and YB, the pin drop includes the steering switches
let r_high_ohm = (v(y_h) - v(yb_h)) / 100e-6
let r_low_ohm = (v(y_l) - v(yb_l)) / 20e-6
let ratio_low_high = r_low_ohm / r_high_ohm
let switch_high_mv = (v(iin_h) - v(y_h)) * 1000
let switch_low_mv = (v(iin_l) - v(y_l)) * 1000
print r_high_ohm r_low_ohm ratio_low_high switch_high_mv switch_low_mv

* Sweep every code
dc vcode 0 127 1
let rh = (v(y_h) - v(yb_h)) / 100e-6
let rl = (v(y_l) - v(yb_l)) / 20e-6
let dh = rh[1,127] - rh[0,126]
let dl = rl[1,127] - rl[0,126]
let trim_down_high = rh[0] / rh[64]
let trim_up_high = rh[127] / rh[64]
let trim_down_low = rl[0] / rl[64]
let trim_up_low = rl[127] / rl[64]
let step_max_high_pct = 100 * vecmax(dh) / rh[64]
let step_max_low_pct = 100 * vecmax(dl) / rl[64]
let step_min_high = vecmin(dh) / mean(dh)
let step_min_low = vecmin(dl) / mean(dl)
print trim_down_high trim_up_high trim_down_low trim_up_low step_max_high_pct step_max_low_pct step_min_high step_min_low
.endc
.end
