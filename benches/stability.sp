* Loop gains of OTA2 and of the tail mirror's two loops
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../circuits/bias.sp
.include ../circuits/input_network.sp
.include ../circuits/tail_mirror.sp
.include ../circuits/core.sp
.include ../circuits/output_mirror.sp
.include pins.sp
.include trim_pins.sp
.param vdd=3.3 high_range=1
.param ifs={high_range ? 100u : 20u}
.param ib_share=1
.param probe_v=1 probe_i=0 tail_v=0 tail_i=0 servo_v=0 servo_i=0
.param step_i={0.01 * ifs}

* Conveyor built from its blocks, with a probe in each loop
xbias vdd 0 iref range vmid pb vcn vcp vcpl tail2 vl0 vc rh rl bias
xinput vdd 0 iin vmid vmid y yb rh rl ten tc6 tc5 tc4 tc3 tc2 tc1 tc0 input_network
xtail vdd 0 ib tail tailf servo casc t1 pb vc rh rl tail_mirror
xcore vdd 0 y yb vmid vl vlfb vl0 tail tail2 vc vcpl vcn iref ga gb t1 core
xout vdd 0 iout ga gb vcpl vcn rh rl output_mirror
cw_ga ga 0 50f
cw_gb gb 0 50f

* OTA2 probe, voltage in series from VL to VLFB and current into VL
* The post's --edge must match the pulse's delay
vprobe vlfb vl dc 0 ac {probe_v}
iprobe 0 vl dc 0 ac {probe_i} pulse(0 {step_i} 1u 1n 1n 1 2)

* Follower probe, voltage in series from TAILF to TAIL and current into TAILF
vtail tail tailf dc 0 ac {tail_v}
itail 0 tailf dc 0 ac {tail_i}

* Servo probe, voltage in series from SERVO to CASC and current into SERVO
vservo casc servo dc 0 ac {servo_v}
iservo 0 servo dc 0 ac {servo_i}

* Iin at mid-scale, IB at full scale or at the bottom of its span
iin_src vmid iin_n {0.5 * ifs}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0
ib_src 0 ib_n {ib_share * ifs}
rib ib_n 0 10meg
vib_sense ib_n ib 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Step 1 % of full-scale Iin into VL with every loop closed
tran 1n 4u 0 1n
wrdata step_ota2.txt v(vl)

* Inject voltage, then current, into the OTA2 loop
reset
ac dec 40 1 10g
let loop_v = -v(vl) / v(vlfb)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 1 10g
let into_b = -i(vprobe)
let loop_i = (1 - into_b) / into_b
let loop = (ac1.loop_v * loop_i - 1) / (ac1.loop_v + loop_i + 2)
let gain_re = real(loop)
let gain_im = imag(loop)
wrdata loop_ota2.txt gain_re gain_im
alterparam probe_i=0

* Follower loop at the bottom of the IB span
alterparam ib_share=0.2
alterparam tail_v=1
reset
ac dec 40 1 10g
let run_v = -v(tailf) / v(tail)
alterparam tail_v=0
alterparam tail_i=1
reset
ac dec 40 1 10g
let run_into = -i(vtail)
let run_i = (1 - run_into) / run_into
let run_loop = (ac3.run_v * run_i - 1) / (ac3.run_v + run_i + 2)
let gain_re = real(run_loop)
let gain_im = imag(run_loop)
wrdata loop_follower_bottom.txt gain_re gain_im
alterparam tail_i=0

* Follower loop at full-scale IB
alterparam ib_share=1
alterparam tail_v=1
reset
ac dec 40 1 10g
let run_v = -v(tailf) / v(tail)
alterparam tail_v=0
alterparam tail_i=1
reset
ac dec 40 1 10g
let run_into = -i(vtail)
let run_i = (1 - run_into) / run_into
let run_loop = (ac5.run_v * run_i - 1) / (ac5.run_v + run_i + 2)
let gain_re = real(run_loop)
let gain_im = imag(run_loop)
wrdata loop_follower_top.txt gain_re gain_im
alterparam tail_i=0

* Servo loop at the bottom of the IB span
alterparam ib_share=0.2
alterparam servo_v=1
reset
ac dec 40 1 10g
let run_v = -v(servo) / v(casc)
alterparam servo_v=0
alterparam servo_i=1
reset
ac dec 40 1 10g
let run_into = -i(vservo)
let run_i = (1 - run_into) / run_into
let run_loop = (ac7.run_v * run_i - 1) / (ac7.run_v + run_i + 2)
let gain_re = real(run_loop)
let gain_im = imag(run_loop)
wrdata loop_servo_bottom.txt gain_re gain_im
alterparam servo_i=0

* Servo loop at full-scale IB
alterparam ib_share=1
alterparam servo_v=1
reset
ac dec 40 1 10g
let run_v = -v(servo) / v(casc)
alterparam servo_v=0
alterparam servo_i=1
reset
ac dec 40 1 10g
let run_into = -i(vservo)
let run_i = (1 - run_into) / run_into
let run_loop = (ac9.run_v * run_i - 1) / (ac9.run_v + run_i + 2)
let gain_re = real(run_loop)
let gain_im = imag(run_loop)
wrdata loop_servo_top.txt gain_re gain_im
alterparam servo_i=0
.endc
.end
