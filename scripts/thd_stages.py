"""Second harmonic of the conveyor, stage by stage."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError
from measure.table import read_table
from measure.thd import along_sine, second_harmonic
from scripts import kit


# The THD bench's sine (50 uA on 50 uA) and DC sweep, full-scale IB, high range
SWEEP = "dc vgrid_x 0 1 0.005"
SAMPLES = 512
FORCED_IB2 = [14e-6, 20e-6, 26e-6]

CORE = "@n.xdut.xcore.{}.nsg13_hv_nmos[ids]"
PAIRS = ["xm1a", "xm1b", "xm2a", "xm2b", "xm3a", "xm3b"]
TAILS = ["xm2t1", "xm2t2", "xm3t1", "xm3t2", "xm3t3"]
COLUMNS = ["v(grid_x)", "i(vout_sense)", "v(xdut.vl)", "v(vl0)"] + [CORE.format(name) for name in PAIRS + TAILS]

DECK = """* Conveyor stages along the THD sine
{conveyor}
{forced}
vgrid_x grid_x 0 0
giin vmid iin_n grid_x 0 100u
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0
ib_src 0 ib_n 100u
rib ib_n 0 10meg
vib_sense ib_n ib 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {columns}
{sweep}
wrdata curve.txt {columns}
.endc
.end
"""

# Drive the conveyor's TAIL2 from a bench current into a TU diode, and leave the bias block's own line idle
FORCED = """itail2_forced vdd tail2_forced {current:.6g}
xtail2_forced tail2_forced tail2_forced 0 0 sg13_hv_nmos w=40u l=2u ng=4"""


def sweep(corner, ib2=None):
    """The DC curve at full-scale IB with the pair and tail currents of the core."""
    forced = "" if ib2 is None else FORCED.format(current=ib2)
    deck = DECK.format(conveyor=kit.conveyor(corner, 1, "tail2" if ib2 is None else "tail2_forced"),
                       forced=forced, columns=" ".join(COLUMNS), sweep=SWEEP)
    with kit.folder() as place:
        kit.run(place, deck, "curve.txt")
        return read_table(place / "curve.txt", COLUMNS)


def stages(curve):
    """IB2, the drives and the signed second harmonic that each stage adds, from one DC curve."""
    current = {name: curve[CORE.format(name)] for name in PAIRS + TAILS}
    setting = curve["v(grid_x)"]

    # Take the node after each stage, in chain order
    nodes = {
        "OTA1": current["xm1a"] - current["xm1b"],
        "OTA2": curve["v(xdut.vl)"] - curve["v(vl0)"],
        "OTA3": current["xm3a"] - current["xm3b"],
        "output": curve["i(vout_sense)"],
    }
    added, previous = {}, 0.0
    for stage, values in nodes.items():
        figure = second_harmonic(along_sine(setting, values, 0.5, 0.5, SAMPLES))
        added[stage] = figure - previous
        previous = figure

    tail2 = current["xm2t1"] + current["xm2t2"]
    tail3 = current["xm3t1"] + current["xm3t2"] + current["xm3t3"]
    return {
        "ib2": tail2[0] / 2,
        "drive2": abs(nodes["OTA1"][-1] - nodes["OTA1"][0]) / tail2[-1],
        "drive3": abs(nodes["OTA3"][-1] - nodes["OTA3"][0]) / tail3[-1],
        "added": added,
        "hd2_dbc": 20 * np.log10(abs(previous)),
    }


def main():
    print("Signed second harmonic over the fundamental (1e-4) that each stage adds, THD bench's sine at "
          "full-scale IB, high range, schematic. Positive is expansion, and -60 dBc is 10.")
    print("| corner | IB2 (uA) | OTA2 drive i1/I_T2 | OTA3 drive i3/I3 | OTA1 | OTA2 | OTA3 | output | HD2 (dBc) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in kit.corners():
        print(f"thd_stages: {corner}", file=sys.stderr)
        result = stages(sweep(corner))
        added = " | ".join(f"{value * 1e4:+.1f}" for value in result["added"].values())
        print(f"| {corner} | {result['ib2'] * 1e6:.1f} | {result['drive2']:.3f} | {result['drive3']:.3f} | {added} | "
              f"{result['hd2_dbc']:.1f} |")

    print()
    print("HD2 (dBc) with IB2 forced by a bench current, the bias block's TAIL2 left on its own diode")
    print("| corner | " + " | ".join(f"IB2 = {current * 1e6:.0f} uA" for current in FORCED_IB2) + " |")
    print("|---|" + "---|" * len(FORCED_IB2))
    for corner in kit.corners():
        print(f"thd_stages: {corner}, IB2 forced", file=sys.stderr)
        levels = [stages(sweep(corner, current))["hd2_dbc"] for current in FORCED_IB2]
        print(f"| {corner} | " + " | ".join(f"{level:.1f}" for level in levels) + " |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"thd_stages: {error}")
