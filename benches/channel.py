"""Whole channel on a rectified line and a triangle of IB."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.runs import fb_sweep, ib_source, main, multiplier_includes, progress, pwl, simulate
from measure import MeasureError
from measure.ranges import HIGH
from measure.table import read_table
from measure.transfer import covers
from measure.waveform import fb_pwl, product_error, triangle_pwl

LINE_HZ = 5e3
TRIANGLE_HZ = 1e3
RECORD_S = 1e-3
SETTLE_S = 10e-6

TRANSIENT = """
.param high_range=1
{includes}

* Multiplier under test
vfb_src fb_n 0 {fb}
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k
xdut vdd 0 iin fb vref vmid iref range iout ten 0 0 0 tc6 tc5 tc4 tc3 tc2 tc1 tc0 tcmp multiplier

* Rectified line current, its 10 Mohm and 2 pF returned to VMID
bline vmid iin_n i={peak}*abs(sin(2*pi*{line}*time))
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

* Twin transconductor and tail mirror, for the IB that the fit needs
vdd_twin vdd_twin 0 {{vdd}}
rfb_twin fb_n fb_twin 10k
{twin}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin_sense) i(vib_twin) i(vout_sense)
tran 0.2u {record} 0 0.5u
wrdata channel.txt i(vin_sense) i(vib_twin) i(vout_sense)
.endc
"""


def run():
    # Map FB to IB and reject a transfer of the wrong sign
    sweep = fb_sweep(1)
    print(f"ib_floor_ua = {sweep.floor * 1e6:.6g}")
    print(f"ib_clamp_ua = {sweep.clamp * 1e6:.6g}")
    print(f"dib_dfb_sign = {sweep.slope_sign}")
    if sweep.slope_sign > 0:
        raise MeasureError("IB rises with FB, which is positive feedback around the voltage loop")
    if not covers(sweep, HIGH.ib_low, HIGH.ib_high):
        raise MeasureError(f"IB spans only {sweep.floor * 1e6:.4g} to {sweep.clamp * 1e6:.4g} uA")

    # Drive FB so that IB is a triangle from 20 to 100 uA
    times, targets = triangle_pwl(1 / TRIANGLE_HZ, HIGH.ib_low, HIGH.ib_high, cycles=1, points_per_half=50)
    points = fb_pwl(sweep, times, targets)
    progress(f"FB from {min(v for _, v in points):.4g} to {max(v for _, v in points):.4g} V, IB triangle at {TRIANGLE_HZ:g} Hz")

    # Run the whole channel and fit Io against Iin times the twin's IB
    body = TRANSIENT.format(includes=multiplier_includes(), twin=ib_source("twin", "vdd_twin", "fb_twin", "vref", "range"),
                            fb=pwl(points), peak=HIGH.iin_full_scale, line=LINE_HZ, record=RECORD_S)
    names = ["time", "i(vin_sense)", "i(vib_twin)", "i(vout_sense)"]
    record = read_table(simulate("channel", body, "channel.txt"), names)
    error, k, count, step = product_error(record["time"], record["i(vin_sense)"], record["i(vib_twin)"],
                                          record["i(vout_sense)"], HIGH.full_scale, SETTLE_S, step=0.5e-6)
    progress(f"fit over {count} samples of {step:.3g} s")
    print(f"gain_k = {k:.6g}")
    print(f"error_pct_fs = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(run))
