"""Datasheet curves from a sign-off run."""

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model import MID_SCALE, REFERENCE_HZ
from benches.trim import read_sweep
from measure import MeasureError
from measure.drift import gain_drift
from measure.fit import nonlinearity, product_fit
from measure.four import line
from measure.model import PIN_COLUMNS, reference_gain, same_points, worst_difference_pct
from measure.model4q import PIN_COLUMNS as FOUR_COLUMNS
from measure.ranges import HIGH, HIGH4Q, LOW, LOW4Q
from measure.table import read_table
from measure.trim import MID_CODE
from measure.transfer import read_sweeps
from scripts import kit

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/multiplier/spec"
RUN4Q = ROOT / "build/signoff/multiplier4q/spec"
CONFIG = ROOT / "signoff/multiplier.toml"
OUT = ROOT / "doc/plots"
CORNERS = list(kit.corners())
SOURCE = "signoff run signoff/multiplier.toml (make check)"
EXTRACTED = "core extracted, other blocks schematic"
SCHEMATIC = "schematic, the transfer bench holds no core"
MODEL = "model against transistors, core extracted, other blocks schematic"


def progress(message):
    print(f"plots: {message}", file=sys.stderr)


def note(figure, netlist):
    figure.text(0.99, 0.01, f"{SOURCE}; {netlist}", fontsize=6, ha="right", color="grey")


def label(corner):
    _, vdd, temp, _ = kit.corners()[corner]
    return f"{corner} ({vdd:g} V, {temp:g} \u00b0C)"


def limit(name):
    rows = [row for path in (kit.LIMITS, CONFIG) for row in tomllib.loads(path.read_text()).get("spec", [])]
    chosen = [row for row in rows if row["name"] == name]
    if len(chosen) != 1 or "max" not in chosen[0]:
        raise MeasureError(f"{kit.LIMITS.name} and {CONFIG.name}: no single row {name} with a max")
    return chosen[0]["max"]


def grid(run, corner, high_range):
    table = read_table(run / f"linearity/{corner}_high_range_{high_range}/grid.txt", PIN_COLUMNS)
    return tuple(table[name] for name in PIN_COLUMNS)


def curves(iin, ib, io):
    """(IB, Iin, Io) of each IB level, split where the inner Iin sweep starts again."""
    starts = np.flatnonzero(np.diff(iin) < 0) + 1
    if len({len(piece) for piece in np.split(iin, starts)}) != 1:
        raise MeasureError("the IB levels of a grid hold different numbers of Iin points")
    pieces = zip(np.split(iin, starts), np.split(ib, starts), np.split(io, starts))
    return [(float(np.mean(level)), current, output) for current, level, output in pieces]


def shading(levels):
    """Colour of each IB level and a colour bar to go with them."""
    scale = plt.Normalize(min(levels) * 1e6, max(levels) * 1e6)
    return [plt.cm.viridis(scale(level * 1e6)) for level in levels], plt.cm.ScalarMappable(scale, plt.cm.viridis)


def ib_bar(figure, axes, mapping):
    bar = figure.colorbar(mapping, ax=axes, pad=0.02)
    bar.set_label("IB (uA)", fontsize=8)
    bar.ax.tick_params(labelsize=7)


def against_iin(figure, axes, levels, ylabel):
    """One curve against Iin for each (IB, Iin, value) level, shaded by IB, with a zero line and a colour bar."""
    shades, mapping = shading([level for level, _, _ in levels])
    for (_, current, value), shade in zip(levels, shades):
        axes.plot(current * 1e6, value, linewidth=1, color=shade)
    axes.axhline(0, color="0.6", linewidth=0.6)
    ib_bar(figure, axes, mapping)
    axes.set_xlabel("Iin (uA)")
    axes.set_ylabel(ylabel)


def range_panels():
    """A figure of two panels side by side, the high range left and the low range right."""
    return plt.subplots(1, 2, figsize=(7.5, 3.2), sharey=True)


def linearity(run):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))

    # Io against Iin at each IB, with the best-fit product
    iin, ib, io = grid(run, "tt", 1)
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
        iin, ib, io = grid(run, corner, 1)
        k = product_fit(iin, ib, io)
        top = iin >= iin.max() * 0.999
        right.plot(ib[top] * 1e6, (io[top] - k * iin[top] * ib[top]) / HIGH.full_scale * 100, "o-", markersize=3, label=corner)
    right.set_xlabel("IB (uA)")
    right.set_ylabel("deviation at Iin = 100 uA (% FS)")
    right.set_title("deviation from k Iin IB", fontsize=9)
    right.legend(fontsize=7)
    note(figure, EXTRACTED)
    figure.tight_layout()
    return figure


def residual(run):
    # Worst corner of the high range
    worst = {corner: nonlinearity(*grid(run, corner, 1), HIGH.full_scale) for corner in CORNERS}
    corner = max(worst, key=lambda name: worst[name].worst_pct_fs)
    progress(f"worst high-range nonlinearity {worst[corner].worst_pct_fs:.3f} % FS at {corner}")

    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    iin, ib, io = grid(run, corner, 1)
    k = worst[corner].k
    levels = [(level, current, (output - k * current * level) / HIGH.full_scale * 100)
              for level, current, output in curves(iin, ib, io)]
    against_iin(figure, axes, levels, "Io - k Iin IB (% FS)")
    axes.set_title(f"high range at {label(corner)}, the worst corner, {worst[corner].worst_pct_fs:.2f} % FS", fontsize=9)
    note(figure, EXTRACTED)
    figure.tight_layout()
    return figure


def gain(run):
    figure, panels = range_panels()
    for axes, chosen, flag in zip(panels, (HIGH, LOW), (1, 0)):
        for corner in CORNERS:
            # Slope of Io over the Iin sweep at each IB, so the offset drops out
            levels = curves(*grid(run, corner, flag))
            ib = np.array([level for level, _, _ in levels])
            slope = np.array([np.polyfit(current, output, 1)[0] for _, current, output in levels])
            axes.plot(ib * 1e6, slope / ib / chosen.k_nominal, "o-", markersize=2.5, linewidth=1, label=corner)
        axes.axhline(1, color="0.6", linewidth=0.6)
        axes.set_xlabel("IB (uA)")
        axes.set_title(f"{chosen.name} range, k nominal {chosen.k_nominal:g} 1/A", fontsize=9)
    panels[0].set_ylabel("(dIo/dIin) / IB over k nominal")
    panels[1].legend(fontsize=7)
    note(figure, EXTRACTED)
    figure.tight_layout()
    return figure


def response(run):
    figure, panels = range_panels()
    for axes, chosen in zip(panels, (HIGH, LOW)):
        for corner in CORNERS:
            table = read_table(run / f"model/{corner}/transistors_{chosen.name}_ac.txt", ["frequency", "gain"])
            magnitude = np.abs(table["gain"])
            level = reference_gain(table["frequency"], magnitude, REFERENCE_HZ)
            axes.semilogx(table["frequency"], 20 * np.log10(magnitude / level), linewidth=1, label=corner)
        axes.axhline(-3, color="0.5", linewidth=0.6, linestyle="--")
        axes.set_ylim(-30, 3)
        axes.set_xlim(1e4, 1e8)
        axes.set_xlabel("frequency (Hz)")
        axes.set_title(f"{chosen.name} range, mid-scale Iin, IB {MID_SCALE[1] * chosen.iin_full_scale * 1e6:g} uA", fontsize=9)
        axes.grid(True, which="both", color="0.9", linewidth=0.5)
    panels[0].set_ylabel(f"|Io/Iin| over its {REFERENCE_HZ:g} Hz value (dB)")
    panels[1].legend(fontsize=7, loc="lower left")
    note(figure, EXTRACTED)
    figure.tight_layout()
    return figure


def model_tables(run, corner):
    model = read_table(run / f"model/{corner}/model_high_grid.txt", PIN_COLUMNS)
    transistors = read_table(run / f"model/{corner}/transistors_high_grid.txt", PIN_COLUMNS)

    same_points(model, transistors, 1e-3 * HIGH.iin_full_scale, corner)
    return model, transistors


def model_difference(run):
    bound = limit("model")
    tables = {corner: model_tables(run, corner) for corner in CORNERS}
    worst = {corner: worst_difference_pct(model[PIN_COLUMNS[2]], transistors[PIN_COLUMNS[2]], HIGH.full_scale)
             for corner, (model, transistors) in tables.items()}
    corner = max(worst, key=worst.get)
    progress(f"worst model difference {worst[corner]:.3f} % FS at {corner}")

    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    model, transistors = tables[corner]
    difference = (model[PIN_COLUMNS[2]] - transistors[PIN_COLUMNS[2]]) / HIGH.full_scale * 100
    levels = curves(transistors[PIN_COLUMNS[0]], transistors[PIN_COLUMNS[1]], difference)
    against_iin(figure, axes, levels, "Io(model) - Io(transistors) (% FS)")
    for sign in (1, -1):
        axes.axhline(sign * bound, color="firebrick", linewidth=0.8, linestyle="--")
    axes.set_title(f"high range at {label(corner)}, the worst corner, {worst[corner]:.2f} % FS", fontsize=9)
    note(figure, MODEL)
    figure.tight_layout()
    return figure


def transconductor(run):
    figure, axes = plt.subplots(figsize=(4.5, 3.2))
    for corner in CORNERS:
        folder = run / f"transfer/{corner}"
        fb, columns = read_sweeps([folder / "transfer_down.txt", folder / "transfer_up.txt"], "v(fb)",
                                  ["i(vib_h_sense)", "i(vib_l_sense)"])
        line, = axes.plot(fb, columns["i(vib_h_sense)"] * 1e6, linewidth=1, label=corner)
        axes.plot(fb, 5 * columns["i(vib_l_sense)"] * 1e6, "--", linewidth=0.8, color=line.get_color())
    axes.axhspan(20, 100, color="0.92", zorder=0)
    axes.set_xlabel("FB (V), VREF = 1.5 V")
    axes.set_ylabel("IB (uA); low range x5, dashed")
    axes.legend(fontsize=7)
    note(figure, SCHEMATIC)
    figure.tight_layout()
    return figure


def channel(run):
    names = ["time", "i(vin_sense)", "i(vib_twin)", "i(vout_sense)"]
    record = read_table(run / "channel/tt/channel.txt", names)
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
    note(figure, EXTRACTED)
    figure.tight_layout()
    return figure


def drift(run):
    names = ["temp-sweep", "v(grid_x)", "i(vin_sense)", "i(vib_sense)", "i(vout_sense)"]
    figure, panels = range_panels()
    for axes, chosen, flag in zip(panels, (HIGH, LOW), (1, 0)):
        for corner in CORNERS:
            # Mark the corner's own temperature on its process, supply and passives' sweep
            table = read_table(run / f"gain_drift/{corner}_high_range_{flag}/drift_100.txt", names)
            sweep = gain_drift(*(table[name] for name in names), reference=27)
            line, = axes.plot(sweep.temp, sweep.k / chosen.k_nominal, linewidth=1, label=corner)
            own = kit.corners()[corner][2]
            axes.plot(own, np.interp(own, sweep.temp, sweep.k) / chosen.k_nominal, "o", markersize=4, color=line.get_color())
        axes.axhline(1, color="0.6", linewidth=0.6)
        axes.set_xlabel("temperature (\u00b0C)")
        axes.set_title(f"{chosen.name} range, IB {chosen.ib_high * 1e6:g} uA, k nominal {chosen.k_nominal:g} 1/A", fontsize=9)
        axes.grid(True, color="0.9", linewidth=0.5)
    panels[0].set_ylabel("k over k nominal")
    panels[1].legend(fontsize=7)
    note(figure, f"{EXTRACTED}; dot at the corner's own temperature")
    figure.tight_layout()
    return figure


# Ripple runs of the ripple deck: data file, pin driven, row limits drawn
RIPPLE_RUNS = [("ripple.txt", "VDD, VMID held", ("supply_100k", "supply_1m")),
               ("ripple_vmid.txt", "VMID, VDD held", ()),
               ("ripple_mid.txt", "VDD, VMID as VDD/2", ("supply_mid_100k", "supply_mid_1m"))]


def ripple(run):
    figure, grid_axes = plt.subplots(len(RIPPLE_RUNS), 2, figsize=(7.5, 8.4), sharex=True, sharey=True)
    for row, (data, driven, rows) in zip(grid_axes, RIPPLE_RUNS):
        for axes, chosen, flag in zip(row, (HIGH, LOW), (1, 0)):
            for corner in CORNERS:
                table = read_table(run / f"ripple/{corner}_high_range_{flag}/{data}", ["frequency", "coupling_ua_per_v"])
                # Scale uA per V of ripple to % FS per 100 mV
                share = table["coupling_ua_per_v"] * 1e-6 * 0.1 / chosen.full_scale * 100
                axes.loglog(table["frequency"], share, linewidth=1, label=corner)
            for name, frequency in zip(rows, (1e5, 1e6)):
                axes.plot(frequency, limit(name), "v", color="black", markersize=5)
            axes.set_title(f"{chosen.name} range, ripple on {driven}", fontsize=9)
            axes.grid(True, which="both", color="0.9", linewidth=0.5)
        row[0].set_ylabel("Io per 100 mV (% FS)")
    for axes in grid_axes[-1]:
        axes.set_xlabel("frequency (Hz)")
    grid_axes[0][1].legend(fontsize=7, loc="upper left")
    note(figure, f"{EXTRACTED}; Iin at mid-scale, FB at VREF; triangles at the row limits")
    figure.tight_layout()
    return figure


def four_quadrant(run):
    figure, axes = range_panels()

    # Io against signed Iin at five levels of IBP - IBN, from the nl4q grid at tt
    for panel, chosen, flag in zip(axes, (HIGH4Q, LOW4Q), (1, 0)):
        table = read_table(run / f"linearity4q/tt_high_range_{flag}/grid4q.txt", FOUR_COLUMNS)
        iin, ibp, ibn, io = (table[column] for column in FOUR_COLUMNS)
        difference = ibp - ibn
        swing = 2.0 * chosen.ib_swing
        for share in (-1.0, -0.5, 0.0, 0.5, 1.0):
            level = line(difference, share * swing, swing)
            panel.plot(iin[level] * 1e6, io[level] * 1e6, linewidth=1, label=f"{share * swing * 1e6:+.0f} uA")
        panel.axhline(0, color="0.6", linewidth=0.6)
        panel.axvline(0, color="0.6", linewidth=0.6)
        panel.set_xlabel("Iin (uA)")
        panel.set_title(f"{chosen.name} range at tt, FS4 = {chosen.full_scale * 1e6:.0f} uA", fontsize=9)
        panel.legend(title="IBP - IBN", fontsize=7, title_fontsize=7)
    axes[0].set_ylabel("Io (uA)")
    figure.text(0.99, 0.01, "signoff run signoff/multiplier4q.toml (make check); " + EXTRACTED,
                fontsize=6, ha="right", color="grey")
    figure.tight_layout()
    return figure


def trim_codes(run):
    figure, panels = range_panels()
    for axes, chosen, flag in zip(panels, (HIGH, LOW), (1, 0)):
        # Mark where the mid-range code leaves k at each corner, the spread the trim removes
        untrimmed = []
        for corner in CORNERS:
            k, k_nom = read_sweep(run / f"trim_sweep/{corner}_high_range_{flag}/sweep.txt", flag == 1)
            k = k / k_nom
            untrimmed.append(k[MID_CODE])
            if corner == "tt":
                axes.plot(np.arange(len(k)), k, ".-", markersize=2, linewidth=0.8, label="k_trim at tt")
        axes.axhspan(min(untrimmed), max(untrimmed), color="C1", alpha=0.25, label="mid-range code, five corners")
        axes.axhline(1, color="0.6", linewidth=0.6)
        axes.axvline(MID_CODE, color="0.6", linewidth=0.6, linestyle=":")
        axes.set_xlabel("trim code")
        axes.set_title(f"{chosen.name} range", fontsize=9)
    panels[0].set_ylabel("k_trim / k_nom")
    panels[1].legend(fontsize=7)
    note(figure, EXTRACTED)
    figure.tight_layout()
    return figure


DRAWINGS = {"linearity": linearity, "residual": residual, "gain": gain, "response": response, "model": model_difference,
            "transconductor": transconductor, "channel": channel, "drift": drift, "ripple": ripple,
            "four_quadrant": four_quadrant, "trim_codes": trim_codes}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves into doc/plots.")
    parser.add_argument("--run", type=Path, default=RUN, help="spec folder of a signoff run of the multiplier")
    parser.add_argument("--run4q", type=Path, default=RUN4Q,
                        help="spec folder of a signoff run of the four-quadrant version")
    options = parser.parse_args(arguments)
    for folder in (options.run, options.run4q):
        if not folder.is_dir():
            sys.exit(f"plots: {folder} is not a folder; run 'make check' first")

    OUT.mkdir(parents=True, exist_ok=True)
    progress(f"reading {options.run}")
    try:
        for name, draw in DRAWINGS.items():
            progress(f"drawing {name}.png")
            figure = draw(options.run4q if name == "four_quadrant" else options.run)
            figure.savefig(OUT / f"{name}.png", dpi=90)
            plt.close(figure)
    except MeasureError as error:
        sys.exit(f"plots: {error}; run 'make check' first")
    return 0


if __name__ == "__main__":
    sys.exit(main())
