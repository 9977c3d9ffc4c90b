* Trim integrator decisions at half a step
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/trim_integrator.sp
.param vdd=3.3 high_range=1

* Integrate at first order
* At second order some runs stopped with 'timestep too small' as several gates switched
* at once (TINT and TPH at 9 us, the flip delay's crossing), on one run in 15 to 60.
* Backward Euler finished 64 runs of 64 and conserves the plates' charge as well.
.options maxord=1

* Case settings, currents in uA of the high range
* A step is 0.2 % of k, 60 nA of net current high and 12 nA low, and each
* phase carries half of the imbalance.
.param scale={0.2 + 0.8*high_range}
.param enable=1 currents=1 offset_ua=2 half_steps=1 sink_error_ua=0
.param step={60e-9*scale}
.param io_plus={currents*scale*(15 + offset_ua)*1e-6 + half_steps*step/4}
.param io_minus={currents*scale*(-15 + offset_ua)*1e-6 - half_steps*step/4}
.param irp={currents*scale*30e-6}
.param isn={currents*scale*(15 + sink_error_ua)*1e-6}

* Comparator probe and normal operation settings, off in the comparison cases
.param probe_na=0 normal_ua=0
.param phase1_end=9u phase2_start=10.5u phase2_end=17.5u phase2_select=9u

* Supply, VR as the VMID pin with the rest of its net, and range lines
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vmid_src vr_n 0 {vdd/2}
rmid vr_n vr 100
cvr vr 0 1p
vrh rh_n 0 {vdd*high_range}
vrl rl_n 0 {vdd*(1 - high_range)}
rrh rh_n rh 1k
rrl rl_n rl 1k

* Logic inputs, 10 ns edges through 1 kohm
vten ten_n 0 {enable*vdd}
vtrst trst_n 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vtph tph_n 0 pwl(0 0 {phase2_select} 0 {phase2_select + 10n} {vdd})
vtint tint_n 0 pwl(0 0 2u 0 2.01u {vdd} {phase1_end} {vdd} {phase1_end + 10n} 0
+ {phase2_start} 0 {phase2_start + 10n} {vdd} {phase2_end} {vdd} {phase2_end + 10n} 0)
rten ten_n ten 1k
rtrst trst_n trst 1k
rtph tph_n tph 1k
rtint tint_n tint 1k

* Test currents, It reversed between the phases
* The sources return to the mid-rail source, so their resistance leaks nothing at VR.
iio vr_n io_n pwl(0 {io_plus} 9.1u {io_plus} 9.3u {io_minus})
inormal vr_n io_n pwl(0 {normal_ua*1e-6} 9.1u {normal_ua*1e-6} 9.3u {-normal_ua*1e-6})
iprobe vr_n io_n pwl(0 0 {phase2_select + 0.2u} 0 {phase2_select + 0.3u} {probe_na*1e-9})
rio io_n vr_n 20meg
cio io_n 0 0.5p
vio_sense io_n io 0
iirp vr_n irp {irp}
rirp irp vr_n 20meg
cirp irp 0 0.2p
iisn isn vr_n {isn}
risn isn vr_n 20meg
cisn isn 0 0.2p

* Next stage held at 1.5 V, and a logic load on TCMP
vout_sense iout out_n 0
rout out_n next 1k
cout out_n 0 1p
vnext next 0 1.5
ctcmp tcmp 0 50f

xdut vdd 0 io iout vr irp isn rh rl ten tph tint trst tcmp trim_integrator

.control
set num_threads=1
set wrong = 0

* Run every case in both ranges
foreach high 1 0
  if $high = 1
    set range = high
  else
    set range = low
  end
  alterparam high_range=$high
  alterparam currents=1
  alterparam sink_error_ua=0

  * Offsets of +2 and -2 uA, half a step over and under
  foreach offset 2 -2
    foreach sign 1 -1
      if $offset = 2
        set offset_name = plus2
      else
        set offset_name = minus2
      end
      if $sign = 1
        set side = over
      else
        set side = under
      end
      echo trim_integrator: {$range} range, offset {$offset_name}, half a step {$side}
      alterparam offset_ua=$offset
      alterparam half_steps=$sign
      reset
      tran 5n 19.6u 0 10n
      meas tran out_read find v(xdut.out) at=19.5u
      meas tran vr_read find v(vr) at=19.5u
      meas tran tcmp_read find v(tcmp) at=19.5u
      meas tran vdd_read find v(vdd) at=19.5u
      meas tran out_reset find v(xdut.out) at=1.9u
      meas tran vr_reset find v(vr) at=1.9u
      meas tran out_low min v(xdut.out) from=2u to=19.5u
      meas tran out_high max v(xdut.out) from=2u to=19.5u
      meas tran x_low min v(xdut.x) from=9u to=10.5u
      meas tran x_high max v(xdut.x) from=9u to=10.5u
      let excursion_mv = (out_read - vr_read)*1e3
      let reset_mv = (out_reset - vr_reset)*1e3
      let tcmp_v = tcmp_read
      let miss = $wrong + ((tcmp_read gt vdd_read/2) eq ($sign gt 0))
      set wrong = $&miss
      set exc_{$offset_name}_{$side} = $&excursion_mv
      set reset_{$offset_name}_{$side} = $&reset_mv
      echo {$range}_{$offset_name}_{$side}_excursion_mv = $&excursion_mv
      echo {$range}_{$offset_name}_{$side}_tcmp_v = $&tcmp_v
      let out_low_v = out_low
      let out_high_v = out_high
      let x_low_v = x_low
      let x_high_v = x_high
      echo {$range}_{$offset_name}_{$side}_out_low_v = $&out_low_v
      echo {$range}_{$offset_name}_{$side}_out_high_v = $&out_high_v
      echo {$range}_{$offset_name}_{$side}_x_low_v = $&x_low_v
      echo {$range}_{$offset_name}_{$side}_x_high_v = $&x_high_v
      if $high = 1
        if $offset = 2
          if $sign = 1
            meas tran idd_avg avg i(vdd) from=0.5u to=19.5u
            let idd_run_ua = -idd_avg*1e6
            echo idd_run_ua = $&idd_run_ua
            meas tran iout_leak find i(vout_sense) at=19.5u
            let iout_off_na = iout_leak*1e9
            echo iout_off_na = $&iout_off_na
          end
        end
      end
    end
  end

  * Output per step and the residual at zero net current, both offsets
  let per_step_plus2 = $exc_plus2_over - $exc_plus2_under
  let per_step_minus2 = $exc_minus2_over - $exc_minus2_under
  let mv_per_step = (per_step_plus2 + per_step_minus2)/2
  let residual_plus2 = ($exc_plus2_over + $exc_plus2_under)/2 - $reset_plus2_over
  let residual_minus2 = ($exc_minus2_over + $exc_minus2_under)/2 - $reset_minus2_over
  let residual_plus2_steps = residual_plus2/mv_per_step
  let residual_minus2_steps = residual_minus2/mv_per_step
  let integrator_offset_mv = $reset_plus2_over
  echo {$range}_mv_per_step = $&mv_per_step
  echo {$range}_residual_plus2_steps = $&residual_plus2_steps
  echo {$range}_residual_minus2_steps = $&residual_minus2_steps
  echo {$range}_integrator_offset_mv = $&integrator_offset_mv
  set per_step = $&mv_per_step
  if $high = 1
    set high_per_step = $&mv_per_step
    set high_integrator_offset = $&integrator_offset_mv
  end

  * Phase 1 currents of +3 and -3 uA, the widest swing, ISN 1 uA off
  foreach offset 2 -2
    if $offset = 2
      set offset_name = plus3
      set sign = 1
      set side = over
      set sink_error = -1
    else
      set offset_name = minus3
      set sign = -1
      set side = under
      set sink_error = 1
    end
    echo trim_integrator: {$range} range, phase 1 current {$offset_name}, half a step {$side}
    alterparam offset_ua=$offset
    alterparam half_steps=$sign
    alterparam sink_error_ua=$sink_error
    reset
    tran 5n 19.6u 0 10n
    meas tran out_read find v(xdut.out) at=19.5u
    meas tran vr_read find v(vr) at=19.5u
    meas tran tcmp_read find v(tcmp) at=19.5u
    meas tran vdd_read find v(vdd) at=19.5u
    meas tran out_low min v(xdut.out) from=2u to=19.5u
    meas tran out_high max v(xdut.out) from=2u to=19.5u
    meas tran x_low min v(xdut.x) from=9u to=10.5u
    meas tran x_high max v(xdut.x) from=9u to=10.5u
    let excursion_mv = (out_read - vr_read)*1e3
    let tcmp_v = tcmp_read
    let miss = $wrong + ((tcmp_read gt vdd_read/2) eq ($sign gt 0))
    set wrong = $&miss
    echo {$range}_swing_{$offset_name}_{$side}_excursion_mv = $&excursion_mv
    echo {$range}_swing_{$offset_name}_{$side}_tcmp_v = $&tcmp_v
    let out_low_v = out_low
    let out_high_v = out_high
    let x_low_v = x_low
    let x_high_v = x_high
    echo {$range}_swing_{$offset_name}_{$side}_out_low_v = $&out_low_v
    echo {$range}_swing_{$offset_name}_{$side}_out_high_v = $&out_high_v
    echo {$range}_swing_{$offset_name}_{$side}_x_low_v = $&x_low_v
    echo {$range}_swing_{$offset_name}_{$side}_x_high_v = $&x_high_v
  end
  alterparam sink_error_ua=0

  * Switch charge alone, every current at zero
  echo trim_integrator: {$range} range, no current
  alterparam currents=0
  alterparam half_steps=0
  reset
  tran 5n 19.6u 0 10n
  meas tran out_read find v(xdut.out) at=19.5u
  meas tran vr_read find v(vr) at=19.5u
  meas tran out_reset find v(xdut.out) at=1.9u
  meas tran vr_reset find v(vr) at=1.9u
  let injection_mv = (out_read - vr_read - out_reset + vr_reset)*1e3
  let injection_steps = injection_mv/$per_step
  echo {$range}_injection_mv = $&injection_mv
  echo {$range}_injection_steps = $&injection_steps
end
echo wrong_decisions = $wrong

* Comparator threshold by bisection on a held output
* Phase 1 carries no current and phase 2 a probe current for 1 us, and TCMP is read
* 2 us after phase 2 as in a comparison, so the threshold includes the comparator's
* release from balance. Eight halvings of +-200 nA leave 1.6 nA, 0.08 mV on 20 pF.
echo trim_integrator: comparator threshold, high range
alterparam high_range=1
alterparam currents=0
alterparam half_steps=0
alterparam phase1_end=3u
alterparam phase2_select=3u
alterparam phase2_start=4.5u
alterparam phase2_end=5.5u
set low_na = -200
set high_na = 200
set seen_high = 0
set seen_low = 0
repeat 8
  let middle = ($low_na + $high_na)/2
  set middle_na = $&middle
  alterparam probe_na=$middle_na
  reset
  tran 5n 7.6u 0 10n
  meas tran probe_out find v(xdut.out) at=7.5u
  meas tran probe_vr find v(vr) at=7.5u
  meas tran probe_tcmp find v(tcmp) at=7.5u
  meas tran probe_vdd find v(vdd) at=7.5u
  let threshold_mv = (probe_out - probe_vr)*1e3
  set threshold = $&threshold_mv
  if probe_tcmp gt probe_vdd/2
    set high_na = $middle_na
    set seen_high = 1
  else
    set low_na = $middle_na
    set seen_low = 1
  end
end
let bracketed = $seen_high*$seen_low
echo comparator_bracketed = $&bracketed
echo comparator_offset_mv = $threshold
let offset_steps = ($threshold - $high_integrator_offset)/$high_per_step
echo high_offset_steps = $&offset_steps

* Normal operation, IO through to IOUT at +60 and -60 uA
echo trim_integrator: TEN low, 60 uA each way through the output switch
alterparam probe_na=0
alterparam phase1_end=9u
alterparam phase2_select=9u
alterparam phase2_start=10.5u
alterparam phase2_end=17.5u
alterparam enable=0
alterparam normal_ua=60
reset
tran 5n 19.6u 0 10n
meas tran idd_off find i(vdd) at=8.5u
meas tran io_source find v(io) at=8.5u
meas tran io_sink find v(io) at=19.5u
meas tran iout_source find v(iout) at=8.5u
meas tran iout_sink find v(iout) at=19.5u
meas tran pass_source find i(vout_sense) at=8.5u
meas tran pass_sink find i(vout_sense) at=19.5u
meas tran into_source find i(vio_sense) at=8.5u
meas tran into_sink find i(vio_sense) at=19.5u
let idd_off_na = -idd_off*1e9
let switch_drop_source_mv = (io_source - iout_source)*1e3
let switch_drop_sink_mv = (io_sink - iout_sink)*1e3
let loss_source_na = (into_source - pass_source)*1e9
let loss_sink_na = (into_sink - pass_sink)*1e9
echo idd_off_na = $&idd_off_na
echo switch_drop_source_mv = $&switch_drop_source_mv
echo switch_drop_sink_mv = $&switch_drop_sink_mv
echo switch_loss_source_na = $&loss_source_na
echo switch_loss_sink_na = $&loss_sink_na
.endc
.end
