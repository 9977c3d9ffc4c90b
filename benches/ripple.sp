* Supply ripple to Io on the whole multiplier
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
.param c_iin=0

* Multiplier with FB at VREF and Iin at mid-scale
vfb_src fb_n 0 1.5
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k
xdut vdd 0 iin fb vref vmid iref range iout ten 0 0 0 tc6 tc5 tc4 tc3 tc2 tc1 tc0 tcmp multiplier
iin_src vmid iin_n {0.5 * ifs}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

* IIN net's own capacitance to VSS, added for the last run only
ciin_vss iin 0 {c_iin}

* Full scale of the range, read back in the control section
vfs fs 0 {high_range ? 50u : 10u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Put 1 V of AC on the supply alone, every pin source held
op
let full_scale_ua = v(fs) * 1e6
alter @vdd[acmag] = 1
ac dec 20 100 10meg
let coupling_ua_per_v = mag(i(vout_sense)) * 1e6
wrdata ripple.txt coupling_ua_per_v

* Put 1 V of AC on the VMID source alone, the supply held
alter @vdd[acmag] = 0
alter @vmid_src[acmag] = 1
ac dec 20 100 10meg
let coupling_ua_per_v = mag(i(vout_sense)) * 1e6
wrdata ripple_vmid.txt coupling_ua_per_v

* Make VMID as VDD/2, 1 V on the supply and 0.5 V on VMID in phase
alter @vdd[acmag] = 1
alter @vmid_src[acmag] = 0.5
ac dec 20 100 10meg
let coupling_ua_per_v = mag(i(vout_sense)) * 1e6
wrdata ripple_mid.txt coupling_ua_per_v

* Add 1 pF from the IIN net to VSS, and put 1 V on VMID alone again
alterparam c_iin=1p
reset
alter @vdd[acmag] = 0
alter @vmid_src[acmag] = 1
ac dec 20 100 10meg
let share_ua_per_v = mag(i(vout_sense) - ac2.i(vout_sense)) * 1e6
wrdata ripple_iin.txt share_ua_per_v
let share_ua_per_v_100k = -1
let share_ua_per_v_1m = -1
meas ac share_ua_per_v_100k find share_ua_per_v at=100k
meas ac share_ua_per_v_1m find share_ua_per_v at=1meg
if share_ua_per_v_100k < 0 | share_ua_per_v_1m < 0
  echo "error: the IIN net's share was not found at every frequency"
  quit 1
end

* Read each run's coupling at the switching frequencies
foreach run ac1 ac2 ac3
  setplot $run
  let coupling_ua_per_v_1k = -1
  let coupling_ua_per_v_10k = -1
  let coupling_ua_per_v_100k = -1
  let coupling_ua_per_v_1m = -1
  meas ac coupling_ua_per_v_1k find coupling_ua_per_v at=1k
  meas ac coupling_ua_per_v_10k find coupling_ua_per_v at=10k
  meas ac coupling_ua_per_v_100k find coupling_ua_per_v at=100k
  meas ac coupling_ua_per_v_1m find coupling_ua_per_v at=1meg
  if coupling_ua_per_v_1k < 0 | coupling_ua_per_v_10k < 0 | coupling_ua_per_v_100k < 0 | coupling_ua_per_v_1m < 0
    echo "error: the coupling of run $run was not found at every frequency"
    quit 1
  end
end
setplot op1

* Scale to % FS per 100 mV of ripple on the driven pin (VDD, VMID, VDD)
let supply_10k_pct_fs = ac1.coupling_ua_per_v_10k * 0.1 / full_scale_ua * 100
let supply_100k_pct_fs = ac1.coupling_ua_per_v_100k * 0.1 / full_scale_ua * 100
let supply_1m_pct_fs = ac1.coupling_ua_per_v_1m * 0.1 / full_scale_ua * 100
let vmid_1k_pct_fs = ac2.coupling_ua_per_v_1k * 0.1 / full_scale_ua * 100
let vmid_10k_pct_fs = ac2.coupling_ua_per_v_10k * 0.1 / full_scale_ua * 100
let vmid_100k_pct_fs = ac2.coupling_ua_per_v_100k * 0.1 / full_scale_ua * 100
let vmid_1m_pct_fs = ac2.coupling_ua_per_v_1m * 0.1 / full_scale_ua * 100
let supply_mid_10k_pct_fs = ac3.coupling_ua_per_v_10k * 0.1 / full_scale_ua * 100
let supply_mid_100k_pct_fs = ac3.coupling_ua_per_v_100k * 0.1 / full_scale_ua * 100
let supply_mid_1m_pct_fs = ac3.coupling_ua_per_v_1m * 0.1 / full_scale_ua * 100
print supply_10k_pct_fs supply_100k_pct_fs supply_1m_pct_fs
print vmid_1k_pct_fs vmid_10k_pct_fs vmid_100k_pct_fs vmid_1m_pct_fs
let iin_share_100k_pct_fs = ac4.share_ua_per_v_100k * 0.1 / full_scale_ua * 100
let iin_share_1m_pct_fs = ac4.share_ua_per_v_1m * 0.1 / full_scale_ua * 100
print supply_mid_10k_pct_fs supply_mid_100k_pct_fs supply_mid_1m_pct_fs
print iin_share_100k_pct_fs iin_share_1m_pct_fs
.endc
.end
