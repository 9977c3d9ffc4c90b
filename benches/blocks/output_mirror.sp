* Output mirror ratio in both ranges
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../circuits/bias.sp
.include ../../circuits/output_mirror.sp
.param vdd=3.3 high_range=1

* Supply, bias block and range
vdd vdd 0 {vdd}
iref_src 0 iref 10u
vrange range 0 {high_range*vdd}
vmid_src vmid 0 {vdd/2}
xbias vdd 0 iref range vmid pb vcn vcp vcpl tail2 vl0 vc rh rl bias

* OTA3-like loads, cascoded diodes on bench currents
* A carries 31.5 - 8 uA and B 31.5 + 8 uA, as at the full-scale output
ia ga_d 0 23.5u
ib gb_d 0 39.5u
xla pla ga vdd vdd sg13_hv_pmos w=60u l=5u ng=5
xlac ga vcpl pla vdd sg13_hv_pmos w=60u l=1u ng=5
xlb plb gb vdd vdd sg13_hv_pmos w=60u l=5u ng=5
xlbc gb vcpl plb vdd sg13_hv_pmos w=60u l=1u ng=5
va ga ga_d 0
vb gb gb_d 0

* Output into 1.5 V
vout iout 0 1.5
xdut vdd 0 iout ga gb vcpl vcn rh rl output_mirror

.control
set num_threads=1
op

* N against the design, 3 in the high range and 0.6 in the low
let io = i(vout)
let n_ratio = io / (39.5u - 23.5u)
let n_design = 0.6 + 2.4 * v(rh) / v(vdd)
let n_error_pct = (n_ratio / n_design - 1) * 100
print n_ratio n_error_pct
.endc
.end
