"""Four-quadrant conveyor model fitted at the corner and compared with the transistors."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model import AC_SWEEP, CONTROL, REFERENCE_HZ, Fitted
from benches.runs import ROOT, folder, main, parents, progress, simulate
from measure import MeasureError
from measure.model import corner_frequency, same_points, worst_difference_pct
from measure.model4q import PIN_COLUMNS, VOLTAGE_COLUMNS, fit_table
from measure.ranges import HIGH4Q, LOW4Q
from measure.table import read_table

MODEL = ROOT / "build/model/multiplier4q.osdi"
CARD = "conveyor4q_fit"

# Fit grid 11 x 5 and compare grid 21 x 17, both over signed Iin and IBP - IBN
FIT_SWEEP = "dc vgrid_x -1 1 0.2 vgrid_y -1 1 0.5"
GRID_SWEEP = "dc vgrid_x -1 1 0.1 vgrid_y -1 1 0.125"

# Small signal on Iin = +50 % of full scale at IBP - IBN = +50 %, where the output is well away from zero
AC_POINT = ("dc 0.5 ac 1", 0.5)

SOURCES = """
.param high_range={high_range}
.param ifs={iin_full_scale:.9g}
.param ibmid={ib_mid:.9g}
.param dfs={ib_swing:.9g}
.include "{pins}"

* Iin, signed, 10 Mohm and 2 pF returned to VMID
vgrid_x grid_x 0 {drive}
giin vmid iin_n grid_x 0 {{ifs}}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

* IBP and IBN about I_mid, each 10 Mohm to ground
vgrid_y grid_y 0 {swing}
bibp 0 ibp_n i = ibmid + v(grid_y) * dfs
ribp ibp_n 0 10meg
vibp_sense ibp_n ibp 0
bibn 0 ibn_n i = ibmid - v(grid_y) * dfs
ribn ibn_n 0 10meg
vibn_sense ibn_n ibn 0
"""

TRANSISTORS = """
{parents}
xbias vdd 0 iref range vmid pb vcn vcp vcpl tail2 vl0 vc rh rl bias
xdut vdd 0 iin vmid ibp ibn iout pb vcn iref vcpl tail2 vl0 vc rh rl conveyor4q
"""

FITTED = """
.include "{card}"
nmodel vdd 0 iin vmid ibp ibn iout range {name}
"""

def deck(chosen, device, analyses, drive=AC_POINT):
    sources = SOURCES.format(high_range=1 if chosen is HIGH4Q else 0, iin_full_scale=chosen.iin_full_scale,
                             ib_mid=chosen.ib_mid, ib_swing=chosen.ib_swing, pins=ROOT / "benches/pins.sp",
                             drive=drive[0], swing=drive[1])
    return sources + device + CONTROL.format(analyses="\n".join(analyses))


def transistor_runs(chosen):
    """DC fit grid, compare grid and AC sweep of the transistors in one range."""
    name = f"transistors_{chosen.name}"
    tables = {part: f"{name}_{part}.txt" for part in ("fit", "grid", "ac")}
    analyses = [FIT_SWEEP, f"wrdata {tables['fit']} " + " ".join(PIN_COLUMNS + VOLTAGE_COLUMNS),
                GRID_SWEEP, f"wrdata {tables['grid']} " + " ".join(PIN_COLUMNS),
                AC_SWEEP, "let gain = mag(i(vout_sense) / i(vin_sense))", f"wrdata {tables['ac']} gain"]
    simulate(name, deck(chosen, TRANSISTORS.format(parents=parents("conveyor4q")), analyses), tables["ac"])
    return {part: folder() / table for part, table in tables.items()}


def fit_range(chosen, tables):
    """Surface, pins and pole of one range from its transistor runs."""
    fit = fit_table(tables["fit"], chosen.iin_full_scale, chosen.ib_full_scale, chosen.full_scale)
    ac = read_table(tables["ac"], ["frequency", "gain"])
    pole = corner_frequency(ac["frequency"], ac["gain"], REFERENCE_HZ)
    progress(f"{chosen.name} range: k {fit.surface.k:.6g}, fit residual {fit.residual_pct_fs:.3g} % FS4, "
             f"pole {pole / 1e6:.4g} MHz")
    return Fitted(chosen, fit, pole)


def model_card(fits):
    """The .model line of the fitted four-quadrant conveyor, both ranges."""
    values = {}
    for fitted in fits:
        suffix, fit, surface = fitted.chosen.name, fitted.fit, fitted.fit.surface
        values.update({
            f"k_{suffix}": surface.k, f"px_{suffix}": surface.px, f"pxx_{suffix}": surface.pxx,
            f"pyy_{suffix}": surface.pyy, f"ap_{suffix}": surface.ap, f"bp_{suffix}": surface.bp,
            f"an_{suffix}": surface.an, f"bn_{suffix}": surface.bn, f"pole_{suffix}": fitted.pole_hz,
            f"rin_{suffix}": fit.rin_ohm, f"vibp_{suffix}": fit.vibp_v, f"ribp_{suffix}": fit.ribp_ohm,
            f"vibn_{suffix}": fit.vibn_v, f"ribn_{suffix}": fit.ribn_ohm,
            f"iin_fs_{suffix}": surface.iin_full_scale, f"ib_fs_{suffix}": surface.ib_full_scale,
        })
    lines = [f"* Four-quadrant conveyor model fitted at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
             f".model {CARD} conveyor4q_model"]
    lines += [f"+ {name}={value:.9g}" for name, value in values.items()]
    path = folder() / f"{CARD}.model"
    path.write_text("\n".join(lines) + "\n")
    return path


def model_grid(chosen, card):
    """The fitted model on the compare grid of one range."""
    name = f"model_{chosen.name}"
    table = f"{name}_grid.txt"
    analyses = [GRID_SWEEP, f"wrdata {table} " + " ".join(PIN_COLUMNS)]
    return simulate(name, deck(chosen, FITTED.format(card=card, name=CARD), analyses), table)


def compare(chosen, card, transistor_table):
    """Largest difference of model and transistors on one range's grid, in % FS4."""
    model = read_table(model_grid(chosen, card), PIN_COLUMNS)
    transistors = read_table(transistor_table, PIN_COLUMNS)
    same_points(model, transistors, 1e-3 * chosen.iin_full_scale, f"{chosen.name} range", PIN_COLUMNS[:3])
    io = PIN_COLUMNS[3]
    return worst_difference_pct(model[io], transistors[io], chosen.full_scale)


def run():
    if not MODEL.exists():
        raise MeasureError(f"{MODEL.relative_to(ROOT)} is missing; run make model")

    # Fit both ranges on the transistors
    fits, grids = [], {}
    for chosen in (HIGH4Q, LOW4Q):
        tables = transistor_runs(chosen)
        fits.append(fit_range(chosen, tables))
        grids[chosen.name] = tables["grid"]
    card = model_card(fits)

    # Compare the model with the transistors, then print the fit
    errors = {chosen.name: compare(chosen, card, grids[chosen.name]) for chosen in (HIGH4Q, LOW4Q)}
    progress(f"model against transistors: {errors['high']:.3g} % FS4 high, {errors['low']:.3g} % FS4 low")
    high, low = fits
    print(f"model4q_error_pct_fs4 = {max(errors.values()):.6g}")
    print(f"gain_ratio = {low.fit.gain / high.fit.gain:.6g}")
    for fitted in fits:
        suffix, fit, surface = fitted.chosen.name, fitted.fit, fitted.fit.surface
        full_scale = fitted.chosen.full_scale
        print(f"error_{suffix}_pct_fs4 = {errors[suffix]:.6g}")
        print(f"pole_{suffix}_mhz = {fitted.pole_hz / 1e6:.6g}")
        print(f"gain_{suffix} = {fit.gain:.6g}")
        print(f"k_{suffix} = {surface.k:.6g}")
        print(f"px_{suffix} = {surface.px:.6g}")
        print(f"pxx_{suffix} = {surface.pxx:.6g}")
        print(f"pyy_{suffix} = {surface.pyy:.6g}")
        for term in ("ap", "bp", "an", "bn"):
            print(f"{term}_{suffix}_pct_fs4 = {getattr(surface, term) / full_scale * 100:.6g}")
        print(f"fit_residual_{suffix}_pct_fs4 = {fit.residual_pct_fs:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(run))
