* Loop gains of OTA2 and of the tail mirror's two loops
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../circuits/bias.sp
.include ../circuits/input_network.sp
.include ../circuits/tail_mirror.sp
.include ../circuits/core.sp
.include ../circuits/output_mirror.sp
.include pins.sp
.param vdd=3.3 high_range=1
.param ifs={high_range ? 100u : 20u}
.param ib_share=1
.param probe_v=1 probe_i=0 tail_v=0 tail_i=0 servo_v=0 servo_i=0

* Conveyor built from its blocks, with a probe in each loop
xbias vdd 0 iref range vmid pb vcn vcp vcpl tail2 vl0 vc rh rl bias
xinput vdd 0 iin vmid y rh rl input_network
xtail vdd 0 ib tail tailf servo casc t1 pb vc rh rl tail_mirror
xcore vdd 0 y vmid vl vlfb vl0 tail tail2 vc vcpl vcn iref ga gb t1 core
xout vdd 0 iout ga gb vcpl vcn rh rl output_mirror
cw_ga ga 0 50f
cw_gb gb 0 50f

* OTA2 probe, voltage in series from VL to VLFB and current into VL
vprobe vlfb vl dc 0 ac {probe_v}
iprobe 0 vl dc 0 ac {probe_i}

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

* Inject voltage, then current, into the OTA2 loop
ac dec 40 1 10g
let loop_v = -v(vl) / v(vlfb)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 1 10g
let into_b = -i(vprobe)
let loop_i = (1 - into_b) / into_b
let loop = (ac1.loop_v * loop_i - 1) / (ac1.loop_v + loop_i + 2)

* Read the phase where the loop gain crosses unity
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=f_unity
let phase_dc = loop_phase[0]
let phase_margin_deg = 180 + phase_unity - 360 * floor(phase_dc / 360 + 0.5)
let loop_gain_db = db(loop_mag[0])
let f_unity_mhz = f_unity / 1e6
print phase_margin_deg loop_gain_db f_unity_mhz phase_dc

* Follower loop at the bottom of the IB span
alterparam probe_i=0
alterparam ib_share=0.2
alterparam tail_v=1
alterparam tail_i=0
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
let run_mag = mag(run_loop)
let run_phase = cph(run_loop) * 180 / pi
meas ac unity_follower_bottom when run_mag=1 fall=1
meas ac phase_follower_bottom find run_phase at=unity_follower_bottom
let margin_follower_bottom_deg = 180 + phase_follower_bottom - 360 * floor(run_phase[0] / 360 + 0.5)
let unity_follower_bottom_mhz = unity_follower_bottom / 1e6
alterparam tail_i=0

* Follower loop at full-scale IB
alterparam ib_share=1
alterparam tail_v=1
alterparam tail_i=0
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
let run_mag = mag(run_loop)
let run_phase = cph(run_loop) * 180 / pi
meas ac unity_follower_top when run_mag=1 fall=1
meas ac phase_follower_top find run_phase at=unity_follower_top
let margin_follower_top_deg = 180 + phase_follower_top - 360 * floor(run_phase[0] / 360 + 0.5)
let unity_follower_top_mhz = unity_follower_top / 1e6
alterparam tail_i=0

* Servo loop at the bottom of the IB span
alterparam ib_share=0.2
alterparam servo_v=1
alterparam servo_i=0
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
let run_mag = mag(run_loop)
let run_phase = cph(run_loop) * 180 / pi
meas ac unity_servo_bottom when run_mag=1 fall=1
meas ac phase_servo_bottom find run_phase at=unity_servo_bottom
let margin_servo_bottom_deg = 180 + phase_servo_bottom - 360 * floor(run_phase[0] / 360 + 0.5)
let unity_servo_bottom_mhz = unity_servo_bottom / 1e6
alterparam servo_i=0

* Servo loop at full-scale IB
alterparam ib_share=1
alterparam servo_v=1
alterparam servo_i=0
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
let run_mag = mag(run_loop)
let run_phase = cph(run_loop) * 180 / pi
meas ac unity_servo_top when run_mag=1 fall=1
meas ac phase_servo_top find run_phase at=unity_servo_top
let margin_servo_top_deg = 180 + phase_servo_top - 360 * floor(run_phase[0] / 360 + 0.5)
let unity_servo_top_mhz = unity_servo_top / 1e6
alterparam servo_i=0

* Collect the tail mirror's margins
let margin_follower_bottom_deg = ac4.margin_follower_bottom_deg
let unity_follower_bottom_mhz = ac4.unity_follower_bottom_mhz
let margin_follower_top_deg = ac6.margin_follower_top_deg
let unity_follower_top_mhz = ac6.unity_follower_top_mhz
let margin_servo_bottom_deg = ac8.margin_servo_bottom_deg
let unity_servo_bottom_mhz = ac8.unity_servo_bottom_mhz
let servo_phase_margin_deg = min(min(margin_follower_bottom_deg, margin_follower_top_deg), min(margin_servo_bottom_deg, margin_servo_top_deg))
print servo_phase_margin_deg margin_follower_bottom_deg margin_follower_top_deg margin_servo_bottom_deg margin_servo_top_deg
print unity_follower_bottom_mhz unity_follower_top_mhz unity_servo_bottom_mhz unity_servo_top_mhz
.endc
.end
