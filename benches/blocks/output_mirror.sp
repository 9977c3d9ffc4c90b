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
* A carries 31.5 - 7.5 uA and B 31.5 + 7.5 uA, as at the full-scale output
ia ga_d 0 24u
ib gb_d 0 39u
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

* N against the design, 10/3 in the high range and 2/3 in the low
let io = i(vout)
let n_ratio = io / (39u - 24u)
let n_design = (2 + 8 * v(rh) / v(vdd)) / 3
let n_error_pct = (n_ratio / n_design - 1) * 100
print n_ratio n_error_pct
.endc
.end
