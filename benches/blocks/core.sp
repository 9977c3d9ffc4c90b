* Core on its own, with an ideal tail and input
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/bias.sp
.include ../../circuits/core.sp
.param vdd=3.3

* Supply, reference and bias block in the high range
vdd vdd 0 {vdd}
iref_src 0 iref 10u
vrange range 0 {vdd}
xbias vdd 0 iref range vmid_n pb vcn vcp vcpl tail2 vl0 vc rh rl bias

* Tail line from five TU diodes on IB plus the 5 uA pedestal
vgrid_y grid_y 0 1
gib 0 tail grid_y 0 100u
ipedestal 0 tail 5u
xd1 tail tail 0 0 sg13_hv_nmos w=40u l=2u ng=4
xd2 tail tail 0 0 sg13_hv_nmos w=40u l=2u ng=4
xd3 tail tail 0 0 sg13_hv_nmos w=40u l=2u ng=4
xd4 tail tail 0 0 sg13_hv_nmos w=40u l=2u ng=4
xd5 tail tail 0 0 sg13_hv_nmos w=40u l=2u ng=4

* Iin through R_H into M, which VMID holds through 100 ohm
vmid_src vmid_n 0 {vdd/2}
vmid_sense vmid_n vmid_s 0
rmid vmid_s m 100
vgrid_x grid_x 0 0
gin 0 y grid_x 0 100u
xrh y m 0 rppd w=4u l=7.6u

* Core with OTA2's loop closed
xcore vdd 0 y m m vl vl vl0 tail tail2 vc vcpl vcn iref ga gb t1 core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Grid of Iin and IB; the core's own output is the X current it returns to M
dc vgrid_x 0 1 0.1 vgrid_y 0.2 1 0.2
let iin = v(grid_x) * 100e-6
let ib = v(grid_y) * 100e-6
let ix = -i(vmid_sense) - iin
wrdata grid.txt iin ib ix
let vl_swing_mv = (vecmax(v(vl)) - vecmin(v(vl))) * 1000
print vl_swing_mv
.endc
.end
