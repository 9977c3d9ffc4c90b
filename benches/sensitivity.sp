* Sensitivity of Io to IREF, VMID and the supply
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../circuits/bias.sp
.include ../circuits/transconductor.sp
.include ../circuits/input_network.sp
.include ../circuits/tail_mirror.sp
.include ../circuits/core.sp
.include ../circuits/output_mirror.sp
.include ../circuits/conveyor.sp
.include ../circuits/multiplier.sp
.include pins.sp
.include trim_pins.sp
.param vdd=3.3 high_range=1
.param ifs={high_range ? 100u : 20u}

* Drive the whole multiplier with FB at VREF, so IB sits near mid-span
* A bench IB source would hide the transconductor, through which supply ripple and IREF
* also reach Io. The IREF figure therefore holds both paths, the conveyor's bias lines and IB.
vfb_src fb_n 0 1.5
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k
xdut vdd 0 iin fb vref vmid iref range iout ten 0 0 0 tc6 tc5 tc4 tc3 tc2 tc1 tc0 tcmp multiplier

* Feed Iin at mid-scale, its 10 Mohm and 2 pF returned to VMID
iin_src vmid iin_n {0.5 * ifs}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

* Full scale of the range, read back in the control section
vfs fs 0 {high_range ? 50u : 10u}

.control
set num_threads=1

* Read the nominal operating point
* IB is the drain current of the transconductor's output cascode. The name is that of a
* schematic device, so it must follow the transconductor if that block is ever drawn.
op
let io_ua = i(vout_sense) * 1e6
let ib_ua = @n.xdut.xgm.xko.nsg13_hv_pmos[ids] * 1e6
let iref_pin_ua = i(vref_sense) * 1e6
print io_ua ib_ua iref_pin_ua

* Sweep IREF through 9.5, 10 and 10.5 uA
save all @n.xdut.xgm.xko.nsg13_hv_pmos[ids]
dc iref_src 9.5u 10.5u 0.5u
let full_scale = v(fs)[0]
set full_scale_text = "$&full_scale"
let io = i(vout_sense)
let iref_pin = i(vref_sense)
let iref_step_pct = (iref_pin[2] - iref_pin[0]) / iref_pin[1] * 100
if length(io) <> 3 | abs(iref_step_pct / 10 - 1) > 0.1
  echo "error: the IREF sweep did not run"
  quit 1
end
let iref_pct_fs_per_pct = (io[2] - io[0]) / full_scale * 100 / iref_step_pct

* Split off k's own share, Io over Iin and IB at each step
* IREF sets the OTA2 tail, whose square law makes k fall as IREF rises, while IB rises with I_mid.
let k_step = io / (i(vin_sense) * @n.xdut.xgm.xko.nsg13_hv_pmos[ids])
let k_pct_per_pct_iref = (k_step[2] - k_step[0]) / k_step[1] * 100 / iref_step_pct
let ib_step = @n.xdut.xgm.xko.nsg13_hv_pmos[ids]
let ib_pct_per_pct_iref = (ib_step[2] - ib_step[0]) / ib_step[1] * 100 / iref_step_pct
print iref_pct_fs_per_pct k_pct_per_pct_iref ib_pct_per_pct_iref

* Step VMID to 50 mV either side of VDD/2
* Each step's stimulus is read back from its own sweep, because a failed sweep leaves the
* previous plot current and its stimulus would then read unchanged.
let vmid_low = v(vmid_n)[0] - 0.05
let vmid_high = v(vmid_n)[0] + 0.05
dc vmid_src $&vmid_low $&vmid_high 0.05
let io = i(vout_sense)
let vmid_step_v = v(vmid_n)[2] - v(vmid_n)[0]
if length(io) <> 3 | abs(vmid_step_v / 0.1 - 1) > 0.01
  echo "error: the VMID sweep did not run"
  quit 1
end
let vmid_pct_fs_per_100mv = (io[2] - io[0]) / v(fs)[0] * 100 / (vmid_step_v / 0.1)
print vmid_pct_fs_per_100mv

* Step the supply to 50 mV either side of the corner's VDD
* VMID and RANGE stay at their sources' nominal levels, so the figure is the supply pin's alone.
let vdd_low = v(vdd)[0] - 0.05
let vdd_high = v(vdd)[0] + 0.05
dc vdd $&vdd_low $&vdd_high 0.05
let io = i(vout_sense)
let supply_step_v = v(vdd)[2] - v(vdd)[0]
if length(io) <> 3 | abs(supply_step_v / 0.1 - 1) > 0.01
  echo "error: the supply sweep did not run"
  quit 1
end
let supply_dc_ua_per_v = (io[2] - io[0]) / supply_step_v * 1e6
let supply_dc_pct_fs_per_100mv = (io[2] - io[0]) / v(fs)[0] * 100 / (supply_step_v / 0.1)
print supply_dc_ua_per_v supply_dc_pct_fs_per_100mv

* Put the small signal on the supply alone
alter @vdd[acmag] = 1
ac dec 10 10 10meg
let gain_ua_per_v = mag(i(vout_sense)) * 1e6
let supply_ua_per_v_100hz = -1
let supply_ua_per_v_10khz = -1
let supply_ua_per_v_100khz = -1
let supply_ua_per_v_1mhz = -1
meas ac supply_ua_per_v_100hz find gain_ua_per_v at=100
meas ac supply_ua_per_v_10khz find gain_ua_per_v at=10k
meas ac supply_ua_per_v_100khz find gain_ua_per_v at=100k
meas ac supply_ua_per_v_1mhz find gain_ua_per_v at=1meg
if supply_ua_per_v_100hz < 0 | supply_ua_per_v_10khz < 0 | supply_ua_per_v_100khz < 0 | supply_ua_per_v_1mhz < 0
  echo "error: the supply gain was not found at every frequency"
  quit 1
end

* Scale the supply gain to % FS per 100 mV
let full_scale_ua = $full_scale_text * 1e6
let supply_pct_fs_per_100mv_100hz = supply_ua_per_v_100hz * 0.1 / full_scale_ua * 100
let supply_pct_fs_per_100mv_10khz = supply_ua_per_v_10khz * 0.1 / full_scale_ua * 100
let supply_pct_fs_per_100mv_100khz = supply_ua_per_v_100khz * 0.1 / full_scale_ua * 100
let supply_pct_fs_per_100mv_1mhz = supply_ua_per_v_1mhz * 0.1 / full_scale_ua * 100
print supply_pct_fs_per_100mv_100hz supply_pct_fs_per_100mv_10khz supply_pct_fs_per_100mv_100khz supply_pct_fs_per_100mv_1mhz
.endc
.end
