"""Conveyor model fitted at the corner and compared with the transistors."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.runs import ROOT, folder, main, parents, progress, simulate
from measure import MeasureError
from measure.model import (PIN_COLUMNS, VOLTAGE_COLUMNS, corner_frequency, fit_table, same_points,
                           worst_difference_pct)
from measure.ranges import HIGH, LOW
from measure.table import read_table

MODEL = ROOT / "build/model/multiplier.osdi"
CARD = "conveyor_fit"

# Fit grid 11 x 5 with Iin = 0, compare grid 21 x 17 as the linearity bench
FIT_SWEEP = "dc vgrid_x 0 1 0.1 vgrid_y 0.2 1 0.2"
GRID_SWEEP = "dc vgrid_x 0 1 0.05 vgrid_y 0.2 1 0.05"

# The pole's reference is 100 Hz, with the decade under it swept to show it flat
AC_SWEEP = "ac dec 40 10 1g"
REFERENCE_HZ = 100.0

SOURCES = """
.param high_range={high_range}
.param ifs={full_scale:.9g}
.include "{pins}"
.include "{trim_pins}"

* Iin, 10 Mohm and 2 pF returned to VMID
vgrid_x grid_x 0 {drive}
giin vmid iin_n grid_x 0 {{ifs}}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

* IB, 10 Mohm to ground
vgrid_y grid_y 0 {ib_level}
gib 0 ib_n grid_y 0 {{ifs}}
rib ib_n 0 10meg
vib_sense ib_n ib 0
"""

TRANSISTORS = """
{parents}
xbias vdd 0 iref range vmid pb vcn vcp vcpl tail2 vl0 vc rh rl bias
xdut vdd 0 iin vmid vmid ib iout pb vcn iref vcpl tail2 vl0 vc rh rl ten tc6 tc5 tc4 tc3 tc2 tc1 tc0 conveyor
"""

FITTED = """
.include "{card}"
nmodel vdd 0 iin vmid ib iout range {name}
"""

CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analyses}
.endc
"""


@dataclass(frozen=True)
class Fitted:
    chosen: object
    fit: object
    pole_hz: float


# Mid-scale Iin with the small signal on top, and IB at 60 % of full scale
MID_SCALE = ("dc 0.5 ac 1", 0.6)


def deck(chosen, device, analyses, drive=MID_SCALE):
    high_range = 1 if chosen is HIGH else 0
    sources = SOURCES.format(high_range=high_range, full_scale=chosen.iin_full_scale, pins=ROOT / "benches/pins.sp", trim_pins=ROOT / "benches/trim_pins.sp",
                             drive=drive[0], ib_level=drive[1])
    return sources + device + CONTROL.format(analyses="\n".join(analyses))


def write_grid(name, sweep):
    return [sweep, f"wrdata {name} " + " ".join(PIN_COLUMNS)]


def transistor_runs(chosen, compare):
    """DC fit grid, AC sweep and, when asked, the compare grid of the transistors in one range."""
    analyses = write_grid("fit.txt", FIT_SWEEP)
    analyses[-1] += " " + " ".join(VOLTAGE_COLUMNS)
    if compare:
        analyses += write_grid("grid.txt", GRID_SWEEP)
    analyses += [AC_SWEEP, "let gain = mag(i(vout_sense) / i(vin_sense))", "wrdata ac.txt gain"]
    name = f"transistors_{chosen.name}"
    simulate(name, deck(chosen, TRANSISTORS.format(parents=parents("conveyor")), analyses), "ac.txt")
    place = folder()
    for table in ("fit.txt", "grid.txt", "ac.txt"):
        if (place / table).exists():
            (place / table).rename(place / f"{name}_{table}")
    return place / f"{name}_fit.txt", place / f"{name}_grid.txt", place / f"{name}_ac.txt"


def fit_range(chosen, fit_path, ac_path):
    """Surface, pins and pole of one range from its transistor runs."""
    fit = fit_table(fit_path, chosen.iin_full_scale, chosen.ib_high, chosen.full_scale)
    ac = read_table(ac_path, ["frequency", "gain"])
    pole = corner_frequency(ac["frequency"], ac["gain"], REFERENCE_HZ)
    progress(f"{chosen.name} range: k {fit.surface.k:.6g}, fit residual {fit.residual_pct_fs:.3g} % FS, "
             f"pole {pole / 1e6:.4g} MHz")
    return Fitted(chosen, fit, pole)


def model_card(fits):
    """The .model line of the fitted conveyor, both ranges."""
    values = {}
    for fitted in fits:
        suffix, fit, surface = fitted.chosen.name, fitted.fit, fitted.fit.surface
        values.update({
            f"k_{suffix}": surface.k, f"p1_{suffix}": surface.p1, f"p2_{suffix}": surface.p2,
            f"p3_{suffix}": surface.p3, f"dib_{suffix}": surface.ib_offset,
            f"a_{suffix}": surface.a, f"b_{suffix}": surface.b, f"pole_{suffix}": fitted.pole_hz,
            f"rin_{suffix}": fit.rin_ohm, f"vib_{suffix}": fit.vib_v, f"rib_{suffix}": fit.rib_ohm,
            f"iin_fs_{suffix}": surface.iin_full_scale, f"ib_fs_{suffix}": surface.ib_full_scale,
        })
    lines = [f"* Conveyor model fitted at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
             f".model {CARD} conveyor_model"]
    lines += [f"+ {name}={value:.9g}" for name, value in values.items()]
    path = folder() / f"{CARD}.model"
    path.write_text("\n".join(lines) + "\n")
    return path


def characterise(compare=True):
    """Fit both ranges at this corner and write the model card."""
    if not MODEL.exists():
        raise MeasureError(f"{MODEL.relative_to(ROOT)} is missing; run make model")
    fits, grids = [], {}
    for chosen in (HIGH, LOW):
        fit_path, grid_path, ac_path = transistor_runs(chosen, compare)
        fits.append(fit_range(chosen, fit_path, ac_path))
        grids[chosen.name] = grid_path
    return fits, model_card(fits), grids


def model_grid(chosen, card):
    """The fitted model on the compare grid of one range."""
    name = f"model_{chosen.name}"
    analyses = write_grid("grid.txt", GRID_SWEEP)
    simulate(name, deck(chosen, FITTED.format(card=card, name=CARD), analyses), "grid.txt")
    path = folder() / f"{name}_grid.txt"
    (folder() / "grid.txt").rename(path)
    return path


def compare(chosen, card, transistor_table):
    """Largest difference of model and transistors on one range's grid, in % FS."""
    model = read_table(model_grid(chosen, card), PIN_COLUMNS)
    transistors = read_table(transistor_table, PIN_COLUMNS)
    same_points(model, transistors, 1e-3 * chosen.iin_full_scale, f"{chosen.name} range")
    io = PIN_COLUMNS[2]
    return worst_difference_pct(model[io], transistors[io], chosen.full_scale)


def run():
    fits, card, grids = characterise()
    high, low = fits

    # Compare the model with the transistors, then print the fit
    errors = {chosen.name: compare(chosen, card, grids[chosen.name]) for chosen in (HIGH, LOW)}
    progress(f"model against transistors: {errors['high']:.3g} % FS high, {errors['low']:.3g} % FS low")
    print(f"error_pct_fs = {errors['high']:.6g}")
    print(f"error_low_pct_fs = {errors['low']:.6g}")
    print(f"gain_ratio = {low.fit.gain / high.fit.gain:.6g}")
    print(f"pole_mhz = {min(high.pole_hz, low.pole_hz) / 1e6:.6g}")
    for fitted in fits:
        suffix, fit, surface = fitted.chosen.name, fitted.fit, fitted.fit.surface
        full_scale = fitted.chosen.full_scale
        print(f"gain_{suffix} = {fit.gain:.6g}")
        print(f"k_{suffix} = {surface.k:.6g}")
        print(f"p1_{suffix} = {surface.p1:.6g}")
        print(f"p2_{suffix} = {surface.p2:.6g}")
        print(f"p3_{suffix} = {surface.p3:.6g}")
        print(f"dib_{suffix}_pct = {surface.ib_offset / surface.ib_full_scale * 100:.6g}")
        print(f"a_{suffix}_pct_fs = {surface.a / full_scale * 100:.6g}")
        print(f"b_{suffix}_pct_fs = {surface.b / full_scale * 100:.6g}")
        print(f"pole_{suffix}_mhz = {fitted.pole_hz / 1e6:.6g}")
        print(f"fit_residual_{suffix}_pct_fs = {fit.residual_pct_fs:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(run))
