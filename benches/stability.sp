* Loop gains of OTA2 and of the tail servo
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
.param probe_v=1 probe_i=0 servo_v=0 servo_i=0

* Conveyor built from its blocks, with a probe in each loop
xbias vdd 0 iref range pb vcn vcp vcpl tail2 vl0 vc rh rl bias
xinput vdd 0 iin vmid y rh rl input_network
xtail vdd 0 ib tail servo t1 pb rh rl tail_mirror
xcore vdd 0 y vmid vl vlfb vl0 tail tail2 vc vcpl vcn ga gb t1 core
xout vdd 0 iout ga gb vcpl vcn rh rl output_mirror
cw_ga ga 0 50f
cw_gb gb 0 50f

* OTA2 probe, voltage in series from VL to VLFB and current into VL
vprobe vlfb vl dc 0 ac {probe_v}
iprobe 0 vl dc 0 ac {probe_i}

* Servo probe, voltage in series from SERVO to TAIL and current into SERVO
vservo tail servo dc 0 ac {servo_v}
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

* Servo loop at the bottom of the IB span
alterparam probe_i=0
alterparam ib_share=0.2
alterparam servo_v=1
alterparam servo_i=0
reset
ac dec 40 1 10g
let servo_v_bottom = -v(servo) / v(tail)
alterparam servo_v=0
alterparam servo_i=1
reset
ac dec 40 1 10g
let servo_into = -i(vservo)
let servo_i_bottom = (1 - servo_into) / servo_into
let servo_loop = (ac3.servo_v_bottom * servo_i_bottom - 1) / (ac3.servo_v_bottom + servo_i_bottom + 2)
let servo_mag = mag(servo_loop)
let servo_phase = cph(servo_loop) * 180 / pi
meas ac servo_unity_bottom when servo_mag=1 fall=1
meas ac servo_phase_bottom find servo_phase at=servo_unity_bottom
let servo_margin_bottom_deg = 180 + servo_phase_bottom - 360 * floor(servo_phase[0] / 360 + 0.5)
let servo_unity_bottom_mhz = servo_unity_bottom / 1e6

* Servo loop at full-scale IB
alterparam ib_share=1
alterparam servo_v=1
alterparam servo_i=0
reset
ac dec 40 1 10g
let servo_v_top = -v(servo) / v(tail)
alterparam servo_v=0
alterparam servo_i=1
reset
ac dec 40 1 10g
let servo_into = -i(vservo)
let servo_i_top = (1 - servo_into) / servo_into
let servo_loop = (ac5.servo_v_top * servo_i_top - 1) / (ac5.servo_v_top + servo_i_top + 2)
let servo_mag = mag(servo_loop)
let servo_phase = cph(servo_loop) * 180 / pi
meas ac servo_unity_top when servo_mag=1 fall=1
meas ac servo_phase_top find servo_phase at=servo_unity_top
let servo_margin_top_deg = 180 + servo_phase_top - 360 * floor(servo_phase[0] / 360 + 0.5)
let servo_unity_top_mhz = servo_unity_top / 1e6

let servo_margin_bottom_deg = ac4.servo_margin_bottom_deg
let servo_unity_bottom_mhz = ac4.servo_unity_bottom_mhz
let servo_phase_margin_deg = min(servo_margin_bottom_deg, servo_margin_top_deg)
print servo_phase_margin_deg servo_margin_bottom_deg servo_margin_top_deg servo_unity_bottom_mhz servo_unity_top_mhz
.endc
.end
