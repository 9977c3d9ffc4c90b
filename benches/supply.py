"""High-range supply current at full-scale Iin and IB, of the one-quadrant or the four-quadrant multiplier."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.runs import fb_sweep, main, multiplier_includes, progress, simulate
from measure.ranges import HIGH
from measure.table import read_table

SETTLE_S = 20e-6
RECORD_S = 30e-6

# The one-quadrant multiplier's trim ports, idle at the mid-range code from the pin sources
TRIM_PORTS = "ten 0 0 0 tc6 tc5 tc4 tc3 tc2 tc1 tc0 tcmp"

TRANSIENT = """
.param high_range=1
{includes}

* Multiplier under test at full-scale Iin and IB
vfb_src fb_n 0 {fb:.9g}
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k
xdut vdd 0 iin fb vref vmid iref range iout {cell}
iin_src vmid iin_n {iin:.9g}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vout_sense)
tran 0.1u {record} 0 0.2u
let idd = -i(vdd)
linearize idd
wrdata supply.txt idd
.endc
"""


def run():
    # Find the FB that gives full-scale IB, which in the four-quadrant version is IBP, with IBN at 2 I_mid less
    four = "--four-quadrant" in sys.argv[1:]
    fb = fb_sweep(1).fb_at(HIGH.ib_high)
    progress(f"FB = {fb:.5g} V for IB{'P' if four else ''} = {HIGH.ib_high * 1e6:g} uA")

    # Settle the whole multiplier, then average its supply current
    includes = multiplier_includes(four)
    body = TRANSIENT.format(includes=includes, fb=fb, iin=HIGH.iin_full_scale, record=RECORD_S,
                            cell="multiplier4q" if four else TRIM_PORTS + " multiplier")
    record = read_table(simulate("supply", body, "supply.txt"), ["time", "idd"])
    settled = record["idd"][record["time"] >= SETTLE_S]
    progress(f"averaging {len(settled)} samples from {SETTLE_S * 1e6:g} us")
    print(f"idd_ma = {settled.mean() * 1e3:.6g}")
    print(f"idd_ripple_ua = {(settled.max() - settled.min()) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(run))
