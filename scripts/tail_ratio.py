"""OTA1 tail current against the tail mirror's unit diodes over the IB span."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from scripts import kit

TAILS = [f"@n.xdut.xcore.xm1t{unit}.nsg13_hv_nmos[ids]" for unit in range(1, 6)]
BANKS = [f"@n.xdut.xtail.xu{unit}.nsg13_hv_nmos[ids]" for unit in range(1, 6)]
SHARES = (0.2, 0.6, 1.0)

DECK = """* OTA1 tail against the tail mirror
{conveyor}
iin_src vmid iin_n 100u
riin iin_n vmid 10meg
vin_sense iin_n iin 0
vib_set ib_set 0 1
gib 0 ib_n ib_set 0 100u
vib_sense ib_n ib 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vib_sense) v(xdut.t1) v(xdut.xtail.d) v(ib) {tails} {banks}
dc vib_set 0.2 1 0.05
wrdata tails.txt i(vib_sense) v(xdut.t1) v(xdut.xtail.d) v(ib) {tails} {banks}
.endc
.end
"""


def run(corner, place):
    deck = DECK.format(conveyor=kit.conveyor(corner, 1), tails=" ".join(TAILS), banks=" ".join(BANKS))
    kit.run(place, deck, "tails.txt")
    table = np.loadtxt(place / "tails.txt", skiprows=1)
    if table.ndim != 2 or table.shape[1] != 5 + len(TAILS) + len(BANKS):
        sys.exit(f"tail_ratio: unexpected columns in tails.txt at {corner}")

    # Columns: the sweep, IB, t1, the units' drain, the IB pin, the five tail units, then the five units
    ib, t1, drain, pin = table[:, 1], table[:, 2], table[:, 3], table[:, 4]
    tail = table[:, 5:5 + len(TAILS)].sum(axis=1)
    bank = table[:, 5 + len(TAILS):].sum(axis=1)
    return ib, t1, drain, pin, tail, bank


def main():
    print("OTA1 tail over the tail mirror's five unit diodes, Iin = 100 uA, high range (schematic)")
    print("| corner | " + " | ".join(f"ratio at IB {share * 100:g} uA (%)" for share in SHARES)
          + " | drift (%) | t1 (V) | drain - t1 (mV) | IB pin (V) |")
    print("|---|" + "---|" * (len(SHARES) + 4))
    worst = 0.0
    for corner in kit.corners():
        print(f"tail_ratio: {corner}", file=sys.stderr)
        with kit.folder() as place:
            ib, t1, drain, pin, tail, bank = run(corner, place)
        ratio = (tail / bank - 1) * 100
        picked = [float(np.interp(share * 100e-6, ib, ratio)) for share in SHARES]
        drift = picked[-1] - picked[0]
        worst = max(worst, abs(drift))
        gap = (drain - t1) * 1e3
        print(f"| {corner} | " + " | ".join(f"{value:+.2f}" for value in picked)
              + f" | {drift:+.2f} | {t1.min():.3f} to {t1.max():.3f} | {gap.min():+.1f} to {gap.max():+.1f}"
              + f" | {pin.min():.2f} to {pin.max():.2f} |")
    print(f"largest drift = {worst:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
