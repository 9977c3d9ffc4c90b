* Bias generator levels
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../circuits/bias.sp
.param vdd=3.3 high_range=1

* Supply, reference and range pin
vdd vdd 0 {vdd}
iref 0 iref_src 10u
rref iref_src 0 10meg
vref_pin iref_src iref 0
vrange range_src 0 {high_range*vdd}
rrange range_src range 1k
vmid_src vmid_n 0 {vdd/2}
rmid vmid_n vmid 100

xbias vdd 0 iref range vmid pb vcn vcp vcpl tail2 vl0 vc rh rl bias

* Loads on the lines, one unit gate each
xlnb 0 iref 0 0 sg13_hv_nmos w=4u l=8u
xlpb vdd pb vdd vdd sg13_hv_pmos w=12u l=8u

.control
set num_threads=1
op
let nb_v = v(iref)
let vcn_v = v(vcn)
let tail2_v = v(tail2)
let vl0_v = v(vl0)
let vc_v = v(vc)
let rh_v = v(rh)
let rl_v = v(rl)
print nb_v vcn_v tail2_v vl0_v vc_v rh_v rl_v
let vdd_minus_pb = v(vdd) - v(pb)
let vdd_minus_vcp = v(vdd) - v(vcp)
let vdd_minus_vcpl = v(vdd) - v(vcpl)
let idd_ua = -i(vdd) * 1e6
print vdd_minus_pb vdd_minus_vcp vdd_minus_vcpl idd_ua
.endc
.end
