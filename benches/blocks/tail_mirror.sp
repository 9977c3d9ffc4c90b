* Tail mirror copy against IB in both ranges

.lib cornerMOShv.lib mos_tt
.include ../../circuits/tail_mirror.sp

.param vdd=3.3
.param high_range=1

* Supply and range lines
vdd vdd 0 {vdd}
vrh rh_src 0 {vdd*high_range}
vrl rl_src 0 {vdd*(1-high_range)}
rrh rh_src rh 1k
rrl rl_src rl 1k

* PB from a 5 uA unit diode
ipb pb 0 5u
xpu pb pb vdd vdd sg13_hv_pmos w=12u l=8u

* VC, the bias block's level of VMID + 0.77 V
vvc vc 0 {vdd/2 + 0.77}

* IB in uA of the high range, scaled by 1/5 in the low range
vset set 0 60
bib 0 ib i = v(set)*1e-6*(0.2 + 0.8*high_range)
vib ib ib_pin 0
xdut vdd 0 ib_pin tail tail servo servo copy pb vc rh rl tail_mirror

* Core-like TU copy with its drain at 0.5 V
vcopy copy 0 0.5
xcopy copy tail 0 0 sg13_hv_nmos w=40u l=2u ng=4

.control
set num_threads=1

* Sweep the high range
* Both ranges run in every call, whatever high_range the run was given,
* because the ratio error compares them.
echo tail_mirror: high range, IB 20 to 100 uA
alterparam high_range=1
reset
dc vset 20 100 1
let copy_high = -i(vcopy)
let ib_high = i(vib)
let tail_high = v(tail)

* Sweep the low range
echo tail_mirror: low range, IB 4 to 20 uA
alterparam high_range=0
reset
dc vset 20 100 1
let copy_low = -i(vcopy)
let ib_low = i(vib)
let tail_low = v(tail)

* Compare the copies at the same core current
let err = 100*(copy_low/dc1.copy_high - 1)
meas dc ratio_err_max_pct max err
meas dc ratio_err_min_pct min err

let tail_v_high_20 = dc1.tail_high[0]
let tail_v_high_100 = dc1.tail_high[80]
let tail_v_low_4 = tail_low[0]
let tail_v_low_20 = tail_low[80]
let copy_ua_high_20 = dc1.copy_high[0]*1e6
let copy_ua_high_60 = dc1.copy_high[40]*1e6
let copy_ua_high_100 = dc1.copy_high[80]*1e6
let copy_ua_low_4 = copy_low[0]*1e6
let copy_ua_low_12 = copy_low[40]*1e6
let copy_ua_low_20 = copy_low[80]*1e6
let ratio_err_pct_20 = err[0]
let ratio_err_pct_60 = err[40]
let ratio_err_pct_100 = err[80]
print tail_v_high_20 tail_v_high_100 tail_v_low_4 tail_v_low_20
print copy_ua_high_20 copy_ua_high_60 copy_ua_high_100
print copy_ua_low_4 copy_ua_low_12 copy_ua_low_20
print ratio_err_pct_20 ratio_err_pct_60 ratio_err_pct_100
.endc
.end
