"""Datasheet curves from the last sign-off run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError
from measure.fit import product_fit
from measure.ranges import HIGH
from measure.table import read_table
from measure.transfer import read_sweeps

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/multiplier/spec"
OUT = ROOT / "doc/plots"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NOTE = "core extracted, other blocks schematic; signoff run signoff/multiplier.toml"


def progress(message):
    print(f"plots: {message}", file=sys.stderr)


def grid(corner, high_range):
    table = read_table(RUN / f"linearity/{corner}_high_range_{high_range}/grid.txt",
                       ["i(vin_sense)", "i(vib_sense)", "i(vout_sense)"])
    return table["i(vin_sense)"], table["i(vib_sense)"], table["i(vout_sense)"]


def linearity():
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))

    # Io against Iin at each IB, with the best-fit product
    iin, ib, io = grid("tt", 1)
    k = product_fit(iin, ib, io)
    for level in np.unique(np.round(ib * 1e6)):
        chosen = np.round(ib * 1e6) == level
        left.plot(iin[chosen] * 1e6, io[chosen] * 1e6, "o", markersize=3)
        left.plot(iin[chosen] * 1e6, k * iin[chosen] * ib[chosen] * 1e6, "-", linewidth=0.8, color="grey")
        left.annotate(f"{level:.0f} uA", (iin[chosen][-1] * 1e6, io[chosen][-1] * 1e6), fontsize=7,
                      xytext=(3, 0), textcoords="offset points", va="center")
    left.set_xlabel("Iin (uA)")
    left.set_ylabel("Io (uA)")
    left.set_title("high range at tt, IB as labelled", fontsize=9)

    # Deviation from the fit at full-scale Iin, every corner
    for corner in CORNERS:
        iin, ib, io = grid(corner, 1)
        k = product_fit(iin, ib, io)
        top = iin >= iin.max() * 0.999
        right.plot(ib[top] * 1e6, (io[top] - k * iin[top] * ib[top]) / HIGH.full_scale * 100, "o-", markersize=3, label=corner)
    right.set_xlabel("IB (uA)")
    right.set_ylabel("deviation at Iin = 100 uA (% FS)")
    right.set_title("deviation from k Iin IB", fontsize=9)
    right.legend(fontsize=7)
    figure.text(0.99, 0.01, NOTE, fontsize=6, ha="right", color="grey")
    figure.tight_layout()
    return figure


def transconductor():
    figure, axes = plt.subplots(figsize=(4.5, 3.2))
    for corner in CORNERS:
        folder = RUN / f"transfer/{corner}"
        fb, columns = read_sweeps([folder / "transfer_down.txt", folder / "transfer_up.txt"], "v(fb)",
                                  ["i(vib_h_sense)", "i(vib_l_sense)"])
        line, = axes.plot(fb, columns["i(vib_h_sense)"] * 1e6, linewidth=1, label=corner)
        axes.plot(fb, 5 * columns["i(vib_l_sense)"] * 1e6, "--", linewidth=0.8, color=line.get_color())
    axes.axhspan(20, 100, color="0.92", zorder=0)
    axes.set_xlabel("FB (V), VREF = 1.5 V")
    axes.set_ylabel("IB (uA); low range x5, dashed")
    axes.legend(fontsize=7)
    figure.text(0.99, 0.01, NOTE, fontsize=6, ha="right", color="grey")
    figure.tight_layout()
    return figure


def channel():
    names = ["time", "i(vin_sense)", "i(vib_twin)", "i(vout_sense)"]
    record = read_table(RUN / "channel/tt/channel.txt", names)
    time, iin, ib, io = (record[name] for name in names)
    k = product_fit(iin, ib, io)
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(time * 1e3, io * 1e6, linewidth=1, label="Io")
    axes.plot(time * 1e3, k * iin * ib * 1e6, "--", linewidth=0.8, label="k Iin IB")
    axes.plot(time * 1e3, ib * 1e6 / 2, linewidth=0.8, color="grey", label="IB / 2")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("current (uA)")
    axes.set_title("whole channel at tt", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    figure.text(0.99, 0.01, NOTE, fontsize=6, ha="right", color="grey")
    figure.tight_layout()
    return figure


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        for name, draw in (("linearity", linearity), ("transconductor", transconductor), ("channel", channel)):
            progress(f"drawing {name}.png")
            figure = draw()
            figure.savefig(OUT / f"{name}.png", dpi=90)
            plt.close(figure)
    except MeasureError as error:
        sys.exit(f"plots: {error}; run 'make check' first")
    return 0


if __name__ == "__main__":
    sys.exit(main())
