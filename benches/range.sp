* Range pin staircase on the whole multiplier
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../circuits/bias.sp
.include ../circuits/transconductor.sp
.include ../circuits/tail_mirror.sp
.include ../circuits/input_network.sp
.include ../circuits/core.sp
.include ../circuits/output_mirror.sp
.include ../circuits/conveyor.sp
.include ../circuits/multiplier.sp
.include pins.sp
.include trim_pins.sp
.param vdd=3.3 high_range=1

* Tighten the truncation-error control for the range switching
* With the default trtol of 7 the Schmitt trigger's fast RH and RL edges stopped 9 of 15 trial runs
* (five corners, three step sizes) with 'timestep too small'; trtol=1 ran all 15.
.option trtol=1

* Staircase of 64 steps up and 64 down, 4 us a step with 0.4 us edges
.param steps=64 dwell=4u edge=0.4u lead=16u

* Multiplier under test at Iin = 10 uA and FB = VREF
vfb_src fb_n 0 1.5
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k
iin_src vmid iin_n 10u
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0
xdut vdd 0 iin fb vref vmid iref range_pin iout ten 0 0 0 tc6 tc5 tc4 tc3 tc2 tc1 tc0 tcmp multiplier

* RANGE through 1 kohm from the staircase
* The count is a ramp less a periodic sawtooth, so that every edge corner is a PWL breakpoint.
* Edges computed from time alone stopped the plain-inverter buffer with 'timestep too small'
* while RANGE sat at a mid-level. The pin source of pins.sp stays on its own node range.
vramp ramp 0 pwl(0 0 {lead} 0 {lead + 1000*dwell} 1000)
vsaw saw 0 pwl(0 0 {dwell - edge} {1 - edge/dwell} {dwell} 0) td={lead} r=0
bstair stair 0 v = vdd/steps * (steps - abs(min(v(ramp) - v(saw), 2*steps) - steps))
rstair stair range_pin 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(stair) v(range_pin) v(xdut.rh) i(vout_sense) i(vdd)
tran 0.1u 560u 0 0.2u
wrdata range.txt v(stair) v(range_pin) v(xdut.rh) i(vout_sense) i(vdd)
.endc
.end
