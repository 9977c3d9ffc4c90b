* Transconductor FB sweep into the tail mirror

.lib cornerMOShv.lib mos_tt
.include ../../circuits/transconductor.sp
.include ../../circuits/tail_mirror.sp

.param vdd=3.3
.param high_range=1

* Supply and range lines
vdd vdd 0 {vdd}
vrh rh_src 0 {vdd*high_range}
vrl rl_src 0 {vdd*(1-high_range)}
rrh rh_src rh 1k
rrl rl_src rl 1k

* Bias lines from 5 uA unit diodes
inb vdd nb 5u
xnu nb nb 0 0 sg13_hv_nmos w=4u l=8u
ipb pb 0 5u
xpu pb pb vdd vdd sg13_hv_pmos w=12u l=8u

* VC, the bias block's level of VMID + 0.77 V
vvc vc 0 {vdd/2 + 0.77}
ivcn vdd vcn 5u
xvcn vcn vcn 0 0 sg13_hv_nmos w=1u l=10u
ivcp vcp 0 5u
xvcp vcp vcp vdd vdd sg13_hv_pmos w=3u l=10u

* Inputs with their source impedances
vfb fb_src 0 1.5
rfb fb_src fb 10k
vref ref_src 0 1.5
rref ref_src vref 1k

* Device under test, IB measured into the tail mirror
xdut vdd 0 fb vref ib nb pb vcn vcp rh rl transconductor
vib ib ib_load 0
xload vdd 0 ib_load tail tail servo servo tail pb vc rh rl tail_mirror

* Twin at the floor with its IB pin held by a source
vfbf fbf_src 0 2.1
rfbf fbf_src fbf 10k
xtwin vdd 0 fbf vref ibf nb pb vcn vcp rh rl transconductor
vforce ibf 0 0.7

.control
set num_threads=1
echo transconductor: sweeping FB from 0.9 to 2.1 V
dc vfb 0.9 2.1 1m

* Scale the targets to the range
let hr = v(rh_src)[0]/v(vdd)[0]
let scale = 0.2 + 0.8*hr
let ibu = i(vib)*1e6/scale

* Measure the levels and the span
meas dc ib_clamp max i(vib)
meas dc ib_floor min i(vib)
meas dc ib_mid find i(vib) at=1.5
meas dc ib_below find i(vib) at=1.49
meas dc ib_above find i(vib) at=1.51
meas dc fb_top find v(fb) when ibu=100
meas dc fb_bottom find v(fb) when ibu=20

* Check the headroom of the tails, the sink and the summing node
meas dc tail_node_min_v min v(xdut.s1)
meas dc sink_node_min_v min v(xdut.ns)
let vsd = v(vdd) - v(xdut.sum)
meas dc sum_vsd_min_v min vsd
meas dc ib_pin_max_v max v(ib)

let ib_clamp_ua = ib_clamp*1e6
let ib_floor_ua = ib_floor*1e6
let ib_mid_ua = ib_mid*1e6
let fb_span_v = fb_bottom - fb_top
let dib_dfb_sign = 1
if ib_above < ib_below
  let dib_dfb_sign = -1
end

echo range_high = $&hr
print ib_floor_ua ib_clamp_ua ib_mid_ua dib_dfb_sign fb_span_v

* Sweep the twin's IB pin voltage
echo transconductor: holding the floor, IB pin from 0.45 to 0.9 V
dc vforce 0.45 0.9 10m
meas dc ibf_low find i(vforce) at=0.45
meas dc ibf_high find i(vforce) at=0.9
let floor_shift_ua = (ibf_high - ibf_low)*1e6
print floor_shift_ua
.endc
.end
