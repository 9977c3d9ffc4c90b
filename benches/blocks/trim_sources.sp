* Gain trim test currents against the IREF pin

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../circuits/bias.sp
.include ../../circuits/transconductor.sp
.include ../../circuits/tail_mirror.sp
.include ../../circuits/trim_sources.sp

.param vdd=3.3
.param high_range=1

* Supply, the block on its own sense source
vdd vdd 0 {vdd}
vdd_sense vdd vdd_dut 0

* Reference current, 10 uA with 10 Mohm
iref_src 0 iref_n 10u
rref iref_n 0 10meg
viref_sense iref_n iref 0

* Range pin through 1 kohm
vrange_src range_n 0 {high_range*vdd}
rrange range_n range 1k

* Mid-rail reference through 100 ohm, also the block's VR
vmid_src vmid_n 0 {vdd/2}
rmid vmid_n vmid 100
vvr_sense vmid vr 0

* Bias lines and the transconductor, FB at VREF
xbias vdd 0 iref range vmid pb vcn vcp vcpl tail2 vl0 vc rh rl bias
vfb_src fb_n 0 1.5
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k
xgm vdd 0 fb vref ibg iref pb vcn vcp rh rl transconductor

* Enable and phase inputs, 0 or 1 times VDD through 1 kohm
* The DC sweeps set the levels, and the transient starts TEN at 1 us and TPH at 21 us.
vten_level ten_level 0 1 pwl(0 0 1u 0 1.01u 1)
eten ten_n 0 ten_level 0 {vdd}
rten ten_n ten 1k
vtph_level tph_level 0 1 pwl(0 0 21u 0 21.01u 1)
etph tph_n 0 tph_level 0 {vdd}
rtph tph_n tph 1k

* Device under test
xdut vdd_dut 0 iref pb vr rh rl ten tph ibg ib it irp isn trim_sources

* IB into the tail mirror at its own level
vib_sense ib ib_load 0
xtail vdd 0 ib_load tail tail servo servo tail pb vc rh rl tail_mirror

* IT held 40 mV above VDD/2, IRP and ISN at VDD/2
vit_sense it it_offset 0
vit_offset it_offset it_mid 0.04
vit_mid it_mid 0 {vdd/2}
virp_sense irp irp_held 0
virp_held irp_held 0 {vdd/2}
visn_sense isn_held isn 0
visn_held isn_held 0 {vdd/2}

.control
set num_threads=1

* Step TEN and TPH in both ranges
* Points 0 and 1 have TEN low, 2 is phase 1 and 3 is phase 2.
echo trim_sources: high range, TEN and TPH at 0 and 1
alterparam high_range=1
reset
dc vtph_level 0 1 1 vten_level 0 1 1
echo trim_sources: high range, IT from VDD/2 - 60 mV to VDD/2 + 60 mV in phase 2
dc vit_offset -0.06 0.06 0.12
echo trim_sources: low range, TEN and TPH at 0 and 1
alterparam high_range=0
reset
dc vtph_level 0 1 1 vten_level 0 1 1
echo trim_sources: low range, IT from VDD/2 - 60 mV to VDD/2 + 60 mV in phase 2
dc vit_offset -0.06 0.06 0.12

* Read the high range
setplot dc2
let span_ua = (i(vit_sense)[1] - i(vit_sense)[0])*1e6
setplot dc1
let it_p1_ua_high = i(vit_sense)[2]*1e6
let it_p2_ua_high = i(vit_sense)[3]*1e6
let itn_ua_high = it_p1_ua_high - it_p2_ua_high
let itn_vr_ua_high = i(vvr_sense)[2]*1e6
let irp_ua_high = 0.5*(i(virp_sense)[2] + i(virp_sense)[3])*1e6
let ib_test_ua_high = 0.5*(i(vib_sense)[2] + i(vib_sense)[3])*1e6
let isn_ua_high = 0.5*(i(visn_sense)[2] + i(visn_sense)[3])*1e6
let iref_ua_high = 0.5*(i(viref_sense)[2] + i(viref_sense)[3])*1e6
let ratio_err_pct_high = 100*(irp_ua_high/(itn_ua_high*ib_test_ua_high)*20*iref_ua_high/1 - 1)
let it_span_pct_high = 100*dc2.span_ua/itn_ua_high
let irp_phase_ppm_high = 1e6*(i(virp_sense)[3]/i(virp_sense)[2] - 1)
let ib_phase_ppm_high = 1e6*(i(vib_sense)[3]/i(vib_sense)[2] - 1)
let idd_on_ua_high = i(vdd_sense)[2]*1e6
let idd_off_na_high = i(vdd_sense)[0]*1e9
let ib_off_ua_high = i(vib_sense)[0]*1e6
let ib_v_high = v(ib)[2]
let ibg_park_v_high = v(ibg)[2]
let itn_vds_mv_high = (v(xdut.itn_high)[3] - v(iref)[3])*1000
let itn_switch_mv_high = (v(it)[3] - v(xdut.itn)[3])*1000
let pmos_vsd_v_high = v(vdd)[2] - v(xdut.ib_s)[2]
print ratio_err_pct_high
print it_p1_ua_high it_p2_ua_high itn_ua_high itn_vr_ua_high irp_ua_high ib_test_ua_high isn_ua_high iref_ua_high
print idd_on_ua_high idd_off_na_high ib_off_ua_high ib_v_high ibg_park_v_high
print it_span_pct_high irp_phase_ppm_high ib_phase_ppm_high
print itn_vds_mv_high itn_switch_mv_high pmos_vsd_v_high

* Read the low range
setplot dc4
let span_ua = (i(vit_sense)[1] - i(vit_sense)[0])*1e6
setplot dc3
let it_p1_ua_low = i(vit_sense)[2]*1e6
let it_p2_ua_low = i(vit_sense)[3]*1e6
let itn_ua_low = it_p1_ua_low - it_p2_ua_low
let itn_vr_ua_low = i(vvr_sense)[2]*1e6
let irp_ua_low = 0.5*(i(virp_sense)[2] + i(virp_sense)[3])*1e6
let ib_test_ua_low = 0.5*(i(vib_sense)[2] + i(vib_sense)[3])*1e6
let isn_ua_low = 0.5*(i(visn_sense)[2] + i(visn_sense)[3])*1e6
let iref_ua_low = 0.5*(i(viref_sense)[2] + i(viref_sense)[3])*1e6
let ratio_err_pct_low = 100*(irp_ua_low/(itn_ua_low*ib_test_ua_low)*20*iref_ua_low/5 - 1)
let it_span_pct_low = 100*dc4.span_ua/itn_ua_low
let irp_phase_ppm_low = 1e6*(i(virp_sense)[3]/i(virp_sense)[2] - 1)
let ib_phase_ppm_low = 1e6*(i(vib_sense)[3]/i(vib_sense)[2] - 1)
let idd_on_ua_low = i(vdd_sense)[2]*1e6
let idd_off_na_low = i(vdd_sense)[0]*1e9
let ib_off_ua_low = i(vib_sense)[0]*1e6
let ib_v_low = v(ib)[2]
let ibg_park_v_low = v(ibg)[2]
let itn_vds_mv_low = (v(xdut.itn_low)[3] - v(iref)[3])*1000
let itn_switch_mv_low = (v(it)[3] - v(xdut.itn)[3])*1000
let pmos_vsd_v_low = v(vdd)[2] - v(xdut.ib_s)[2]
print ratio_err_pct_low
print it_p1_ua_low it_p2_ua_low itn_ua_low itn_vr_ua_low irp_ua_low ib_test_ua_low isn_ua_low iref_ua_low
print idd_on_ua_low idd_off_na_low ib_off_ua_low ib_v_low ibg_park_v_low
print it_span_pct_low irp_phase_ppm_low ib_phase_ppm_low
print itn_vds_mv_low itn_switch_mv_low pmos_vsd_v_low

* Read the leakage with TEN low
setplot dc1
let leak_it_na = i(vit_sense)[0]*1e9
let leak_irp_na = i(virp_sense)[0]*1e9
let leak_isn_na = i(visn_sense)[0]*1e9
let leak_vr_na = i(vvr_sense)[0]*1e9
print leak_it_na leak_irp_na leak_isn_na leak_vr_na

* Start the high range from TEN low
* The sources' DC values stay at 1 for the sweeps above, so the transient's
* operating point would otherwise start with TEN high.
echo trim_sources: high range, TEN rising at 1 us and TPH at 21 us
alterparam high_range=1
reset
alter vten_level dc = 0
alter vtph_level dc = 0
tran 20n 41u

* Settle to 0.1 % after TEN and after TPH
meas tran irp_end find i(virp_sense) at=20u
meas tran ib_end find i(vib_sense) at=20u
meas tran it_end find i(vit_sense) at=20u
meas tran vr_end find i(vvr_sense) at=20u
meas tran it2_end find i(vit_sense) at=41u
let irp_error = abs(i(virp_sense)/irp_end - 1)
let ib_error = abs(i(vib_sense)/ib_end - 1)
let it_error = abs(i(vit_sense)/it_end - 1)
let vr_error = abs(i(vvr_sense)/vr_end - 1)
let it2_error = abs((i(vit_sense) - it2_end)/(it_end - it2_end))
meas tran irp_last when irp_error=1e-3 fall=last from=0 to=20u
meas tran ib_last when ib_error=1e-3 fall=last from=0 to=20u
meas tran it_last when it_error=1e-3 fall=last from=0 to=20u
meas tran vr_last when vr_error=1e-3 fall=last from=0 to=20u
meas tran it2_last when it2_error=1e-3 fall=last from=20u to=41u
let settle_ten_us = (max(max(irp_last, ib_last), max(it_last, vr_last)) - 1e-6)*1e6
let settle_tph_us = (it2_last - 21e-6)*1e6
print settle_ten_us settle_tph_us
.endc
.end
