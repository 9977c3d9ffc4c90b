* Transconductor transfer in both ranges
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../circuits/bias.sp
.include ../circuits/transconductor.sp
.include ../circuits/tail_mirror.sp
.param vdd=3.3

* Supply, FB through 10 kohm and VREF through 1 kohm
vdd vdd 0 {vdd}
vfb_src fb_n 0 1.5
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref ref_n vref 1k
vmid_src vmid 0 {vdd/2}

* High-range transconductor into its tail mirror
iref_h_src 0 iref_h 10u
rref_h iref_h 0 10meg
vrange_h_src range_h_n 0 {vdd}
rrange_h range_h_n range_h 1k
xbias_h vdd 0 iref_h range_h vmid pb_h vcn_h vcp_h vcpl_h tail2_h vl0_h vc_h rh_h rl_h bias
xgm_h vdd 0 fb vref ib_h iref_h pb_h vcn_h vcp_h rh_h rl_h transconductor
vib_h_sense ib_h ib_h_load 0
xtail_h vdd 0 ib_h_load tail_h tail_h servo_h servo_h tail_h pb_h vc_h rh_h rl_h tail_mirror

* Low-range transconductor into its tail mirror
iref_l_src 0 iref_l 10u
rref_l iref_l 0 10meg
vrange_l_src range_l_n 0 0
rrange_l range_l_n range_l 1k
xbias_l vdd 0 iref_l range_l vmid pb_l vcn_l vcp_l vcpl_l tail2_l vl0_l vc_l rh_l rl_l bias
xgm_l vdd 0 fb vref ib_l iref_l pb_l vcn_l vcp_l rh_l rl_l transconductor
vib_l_sense ib_l ib_l_load 0
xtail_l vdd 0 ib_l_load tail_l tail_l servo_l servo_l tail_l pb_l vc_l rh_l rl_l tail_mirror

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep down and up from the balance point; past 1.0 and 2.0 V the cold corners fall back
* to a transient operating point, and IB is saturated there anyway
dc vfb_src 1.5 1.0 -2m
wrdata transfer_down.txt v(fb) i(vib_h_sense) i(vib_l_sense)
dc vfb_src 1.5 2.0 2m
wrdata transfer_up.txt v(fb) i(vib_h_sense) i(vib_l_sense)
.endc
.end
