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
.param vdd=3.3 high_range=1
.param ifs={high_range ? 100u : 20u}

* Multiplier with FB at VREF and Iin at mid-scale
vfb_src fb_n 0 1.5
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k
xdut vdd 0 iin fb vref vmid iref range iout multiplier
iin_src vmid iin_n {0.5 * ifs}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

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

* Read the coupling at the switching frequencies
let coupling_ua_per_v_10k = -1
let coupling_ua_per_v_100k = -1
let coupling_ua_per_v_1m = -1
meas ac coupling_ua_per_v_10k find coupling_ua_per_v at=10k
meas ac coupling_ua_per_v_100k find coupling_ua_per_v at=100k
meas ac coupling_ua_per_v_1m find coupling_ua_per_v at=1meg
if coupling_ua_per_v_10k < 0 | coupling_ua_per_v_100k < 0 | coupling_ua_per_v_1m < 0
  echo "error: the coupling was not found at every frequency"
  quit 1
end

* Scale to % FS per 100 mV of ripple
let supply_10k_pct_fs = coupling_ua_per_v_10k * 0.1 / op1.full_scale_ua * 100
let supply_100k_pct_fs = coupling_ua_per_v_100k * 0.1 / op1.full_scale_ua * 100
let supply_1m_pct_fs = coupling_ua_per_v_1m * 0.1 / op1.full_scale_ua * 100
print coupling_ua_per_v_100k coupling_ua_per_v_1m supply_10k_pct_fs supply_100k_pct_fs supply_1m_pct_fs
.endc
.end
