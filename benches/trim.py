"""Start-up gain trim: the search on the transistors, the trimmed gain and the sweep of every code."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.runs import fb_sweep, folder, main, parents, progress, sensed, simulate
from measure import MeasureError
from measure.fit import check_grid, nonlinearity
from measure.ranges import select
from measure.table import read_table
from measure.trim import (BITS, MID_CODE, chord_gain, code_margin, code_sweep, nominal_gain, offset_fit,
                          read_phases, read_search, staircase, sweep_gain)

# One comparison, in seconds: reset, phase 1, flip, phase 2, then the comparator is read
COMPARISON_S = 20e-6
RESET_END_S = 2e-6
PHASE_ONE = (2e-6, 9e-6)
FLIP_S = 9.1e-6
PHASE_TWO = (10.5e-6, 17.5e-6)
DECISION_S = 19.5e-6
EDGE_S = 10e-9
STEP_S = 40e-9
SWEEP_STEP_S = 10e-9

# A comparison whose transient stops short with a timestep too small is run once more at a quarter of
# the step; the search's log must hold one retry for each such stop.
RETRY_STEP_S = 10e-9
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)

# Lines of the multiplier that the bench measures, each cut at the block that takes its current
SPLITS = {"it": "xconv", "ib": "xconv", "io": "xint", "irp": "xint"}
CURRENTS = ["i(v.xdut.vsense_io)", "i(v.xdut.vsense_it)", "i(v.xdut.vsense_ib)", "i(v.xdut.vsense_irp)",
            "i(vref_sense)"]

# IB_test over the top of the IB span, and It over Iin's full scale
TEST_IB_SHARE = 0.6

# Grid at the final code, as the linearity bench's
GRID_LEVELS = (21, 17)

SOURCES = """
.param high_range={high_range}
.param tcode={mid} phase=0 enable=1
.param ifs={iin_full_scale:.9g}
{parents}
.include "{sensed}"

* Supply, reference, range and mid-rail pins as the other benches
vdd vdd 0 {{vdd}}
iref_src 0 iref_n 10u
rref iref_n 0 10meg
vref_sense iref_n iref 0
vrange_src range_n 0 {{high_range * vdd}}
rrange range_n range 1k
vmid_src vmid_n 0 {{vdd / 2}}
rmid vmid_n vmid 100

* FB against VREF, which sets IB once the trim has ended
vfb_src fb_n 0 1.5
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k

* Iin pin at mid-scale, 10 Mohm and 2 pF returned to VMID
vgrid_x grid_x 0 dc 0.5 {iin_wave}
giin vmid iin_n grid_x 0 {{ifs}}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

* Next stage, held at 1.5 V through 1 kohm and 1 pF
vout_sense iout out_n 0
rout out_n next 1k
cout out_n 0 1p
vnext next 0 1.5

* Trim controls through 1 kohm with 10 ns edges, one comparison from t = 0
vten_src ten_n 0 {{vdd * enable}}
rten ten_n ten 1k
vtrst_src trst_n 0 {reset}
rtrst trst_n trst 1k
vtint_src tint_n 0 {integrate}
rtint tint_n tint 1k
vtph_src tph_n 0 {phase}
rtph tph_n tph 1k

* Code bits through 1 kohm
{bits}

xdut vdd 0 iin fb vref vmid iref range iout ten tph tint trst tc6 tc5 tc4 tc3 tc2 tc1 tc0 tcmp multiplier_sensed
"""

SEARCH = """
set code = 0
set bit = {first}
set count = 0
repeat {bits}
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam tcode = $trial
  reset
  save v(tcmp) i(vdd)
  tran {step:g} {stop:g}
  let reached = time[length(time) - 1]
  if reached < {complete:g}
    echo "retry comparison $count code $trial"
    reset
    save v(tcmp) i(vdd)
    tran {retry_step:g} {stop:g}
  end
  let tcmp_read = -1
  let idd_read = 0
  meas tran tcmp_read find v(tcmp) at={decision:g}
  meas tran idd_read avg i(vdd) from=0 to={stop:g}
  echo "comparison $count code $trial tcmp $&tcmp_read idd $&idd_read"
  if tcmp_read > {half:g}
    set code = $trial
  end
  let next_bit = $bit / 2
  set bit = "$&next_bit"
  let next_count = $count + 1
  set count = "$&next_count"
  destroy all
end
echo "final code $code"
"""

PHASES = """
alterparam tcode = {code}
alterparam phase = {phase}
reset
save {currents}
op
{lets}
echo "phase {phase} {values}"
destroy all
"""

GRID = """
alterparam enable = 0
alterparam phase = 0
reset
save i(vin_sense) i(v.xdut.vsense_ib) i(vout_sense)
{levels}
"""

GRID_LEVEL = """alter vfb_src dc = {fb:.9g}
dc vgrid_x 0 1 0.05
wrdata grid_{index}.txt i(vin_sense) i(v.xdut.vsense_ib) i(vout_sense)
destroy all
"""

SWEEP = """
alterparam enable = 0
reset
alter vfb_src dc = {fb:.9g}
save {currents}
tran {step:g} {stop:g}
wrdata sweep.txt {currents}
destroy all
"""

# Pin currents of the sweep, with the trim idle: Io, Iin and IB
SWEEP_CURRENTS = ["i(vout_sense)", "i(vin_sense)", "i(v.xdut.vsense_ib)", "i(vref_sense)"]

# Each code is held 4 us, Iin at +It for three quarters and -It for the last. The first two microseconds
# let the code buffers' filtered rail recover from the charge that the bits' switching took from it.
CODE_HOLD_S = 4e-6
IIN_STEPS = (0.5, 0.5, 0.5, -0.5)
READINGS = (3 / 4, 1.0)

CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
.endc
"""


def waveform(points):
    """A PWL of logic levels from (time, level) corners, with 10 ns edges."""
    corners = []
    level = points[0][1]
    corners.append((0.0, level))
    for time, new in points[1:]:
        corners += [(time, level), (time + EDGE_S, new)]
        level = new
    return "pwl(" + " ".join(f"{time:.9g} {{{value}}}" for time, value in
                             ((time, f"vdd * {level}") for time, level in corners)) + ")"


def controls():
    """Reset, integrate and phase waveforms of one comparison; the phase may start high for a DC run."""
    reset = waveform([(0, 1), (RESET_END_S, 0)])
    integrate = waveform([(0, 0), (PHASE_ONE[0], 1), (PHASE_ONE[1], 0), (PHASE_TWO[0], 1), (PHASE_TWO[1], 0)])
    phase = waveform([(0, "phase"), (FLIP_S, 1)])
    return reset, integrate, phase


def continued(points):
    """A PWL of (time, value) text, broken into continuation lines."""
    words = points.split()
    lines = [" ".join(words[index:index + 16]) for index in range(0, len(words), 16)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def bit_sources(steps=None):
    """Code bit sources at tcode, or stepping through every code when steps holds each bit's PWL."""
    lines = []
    for bit in range(BITS - 1, -1, -1):
        level = f"vdd * (floor(tcode / {2 ** bit}) - 2 * floor(tcode / {2 ** (bit + 1)}))"
        wave = continued(steps[bit]) if steps else f"pwl(0 {{{level}}})"
        lines.append(f"vtc{bit}_src tc{bit}_n 0 dc {{{level}}} {wave}")
        lines.append(f"rtc{bit} tc{bit}_n tc{bit} 1k")
    return "\n".join(lines)


def deck(chosen, body, skew, sweep=None):
    """The deck on the sensed multiplier; sweep gives the PWL of every code bit and of Iin for the code sweep."""
    place = folder()
    text = sensed("multiplier", SPLITS)
    if skew != 1.0:
        # Skew the trim's Iref by a bench source beside IRP, which forces k toward one end of the code
        lines = text.splitlines()
        lines.insert(-1, f"firp_skew 0 irp_sensed vsense_irp {skew - 1.0:.6g}")
        text = "\n".join(lines) + "\n"
    (place / "multiplier_sensed.sp").write_text(text)
    reset, integrate, phase = controls()
    sources = SOURCES.format(high_range=1 if chosen.name == "high" else 0, mid=MID_CODE,
                             iin_full_scale=chosen.iin_full_scale, parents=parents("conveyor"),
                             sensed=place / "multiplier_sensed.sp", reset=reset, integrate=integrate,
                             phase=phase, bits=bit_sources(sweep["bits"] if sweep else None),
                             iin_wave=continued(sweep["iin"]) if sweep else "pwl(0 0.5)")
    return sources + CONTROL.format(body=body)


def phase_runs(code):
    names = ("io", "it", "ib", "irp", "iref")
    lets = "\n".join(f"let {name} = {current}" for name, current in zip(names, CURRENTS))
    echoed = " ".join(f"$&{name}" for name in names)
    return "".join(PHASES.format(code=code, phase=phase, currents=" ".join(CURRENTS), lets=lets, values=echoed)
                   for phase in (0, 1))


def grid_levels(chosen):
    """FB settings for IB levels evenly spread over the range's span, from the transconductor alone."""
    transfer = fb_sweep(1 if chosen.name == "high" else 0)
    columns, rows = GRID_LEVELS
    levels = [chosen.ib_low + (chosen.ib_high - chosen.ib_low) * index / (rows - 1) for index in range(rows)]
    return [transfer.fb_at(level) for level in levels]


def search(chosen, vdd, grid, skew):
    """One die: the search, the test currents at its code, and the grid there when asked."""
    body = SEARCH.format(first=2 ** (BITS - 1), bits=BITS, step=STEP_S, stop=COMPARISON_S, decision=DECISION_S,
                         half=vdd / 2, complete=COMPARISON_S * 0.999, retry_step=RETRY_STEP_S)
    body += phase_runs("$code")
    if grid:
        fbs = grid_levels(chosen)
        body += GRID.format(levels="".join(GRID_LEVEL.format(fb=fb, index=index) for index, fb in enumerate(fbs)))
        output = f"grid_{len(fbs) - 1}.txt"
    else:
        body += "wrdata search_done.txt 0\n"
        output = "search_done.txt"
    simulate(f"trim_{chosen.name}", deck(chosen, body, skew), output, tolerate=STOPPED)
    log = (folder() / f"trim_{chosen.name}.log").read_text()
    stops = len(re.findall(r"timestep too small", log, re.I))
    aborts = len(re.findall(r"simulation\(s\) aborted", log, re.I))
    retries = len(re.findall(r"^retry comparison", log, re.M))
    if not stops == retries >= aborts:
        raise MeasureError(f"the search's runs stopped {stops} times ({aborts} aborted) and were run again "
                           f"{retries} times")
    if retries:
        progress(f"{retries} comparison(s) run again at a {RETRY_STEP_S * 1e9:g} ns step")
    print(f"retries = {retries}")
    return log


def read_grid(count):
    names = ["i(vin_sense)", "i(v.xdut.vsense_ib)", "i(vout_sense)"]
    tables = [read_table(folder() / f"grid_{index}.txt", names) for index in range(count)]
    return [np.concatenate([table[name] for table in tables]) for name in names]


def run_search(chosen, vdd, grid, skew):
    log = search(chosen, vdd, grid, skew)
    found = read_search(log, vdd)
    phases = read_phases(log)
    k_trim = chord_gain(phases)
    k_nom = nominal_gain(phases.iref, chosen.name == "high")
    error_pct = 100 * (k_trim / k_nom - 1)
    progress(f"{chosen.name} range: code {found.code}, k_trim {k_trim:.6g} 1/A, k_nom {k_nom:.6g} 1/A, "
             f"error {error_pct:+.3f} %")
    print(f"code = {found.code}")
    print(f"code_margin = {code_margin(found.code)}")
    print(f"k_trim = {k_trim:.9g}")
    print(f"k_nom = {k_nom:.9g}")
    print(f"trim_error_pct = {error_pct:.6g}")
    print(f"trim_gain_pct = {abs(error_pct):.6g}")
    print(f"trim_time_us = {found.time_s(COMPARISON_S, DECISION_S) * 1e6:.6g}")
    print(f"trim_idd_ma = {found.idd_peak * 1e3:.6g}")
    if grid:
        columns, rows = GRID_LEVELS
        iin, ib, io = read_grid(rows)
        check_grid(iin, ib, GRID_LEVELS, (0.0, chosen.iin_full_scale), (chosen.ib_low, chosen.ib_high))
        fit = offset_fit(iin, ib, io)
        grid_pct = 100 * (fit.k / k_nom - 1)
        nl = nonlinearity(iin, ib, io, chosen.full_scale)
        progress(f"grid at code {found.code}: slope {fit.k:.6g} 1/A ({grid_pct:+.3f} % of k_nom), "
                 f"nonlinearity {nl.worst_pct_fs:.4g} % FS")
        print(f"grid_gain_pct = {abs(grid_pct):.6g}")
        print(f"grid_error_pct = {grid_pct:.6g}")
        print(f"grid_chord_pct = {100 * (k_trim / fit.k - 1):.6g}")
        print(f"nl_pct_fs = {nl.worst_pct_fs:.6g}")
    return 0


def staircase_points(values, hold, halves):
    """PWL pairs that step through values, each held for hold, with 10 ns edges."""
    points = []
    for index, value in enumerate(values):
        start = index * hold / halves
        points += [start + (EDGE_S if index else 0.0), value, start + hold / halves, value]
    return " ".join(f"{point:.9g}" for point in points)


def read_sweep(path, high):
    """k_trim at every code from a sweep's table, and k_nom from the IREF pin's current at the mid-range code."""
    table = read_table(path, ["time"] + SWEEP_CURRENTS)
    plus, minus = staircase(table["time"], {name: table[name] for name in SWEEP_CURRENTS}, CODE_HOLD_S, READINGS)
    return sweep_gain(plus, minus, SWEEP_CURRENTS), nominal_gain(plus[SWEEP_CURRENTS[3]][MID_CODE], high)


def run_sweep(chosen, vdd):
    """k_trim at every code, the chord at Iin = +-It and IB = IB_test from the pins with the trim idle."""
    fb = fb_sweep(1 if chosen.name == "high" else 0).fb_at(TEST_IB_SHARE * chosen.ib_high)
    codes = list(range(2 ** BITS))
    body = SWEEP.format(fb=fb, currents=" ".join(SWEEP_CURRENTS), step=SWEEP_STEP_S, stop=len(codes) * CODE_HOLD_S)
    waves = {"bits": {bit: staircase_points([vdd * ((code >> bit) & 1) for code in codes], CODE_HOLD_S, 1)
                      for bit in range(BITS)},
             "iin": staircase_points(list(IIN_STEPS) * len(codes), CODE_HOLD_S, len(IIN_STEPS))}
    k, k_nom = read_sweep(simulate(f"sweep_{chosen.name}", deck(chosen, body, 1.0, waves), "sweep.txt"),
                          chosen.name == "high")
    figures = code_sweep(k)
    untrimmed = figures.k_mid / k_nom
    progress(f"{chosen.name} range: k from {figures.down:.4f} to {figures.up:.4f} of the mid-range code's, "
             f"largest step {figures.step_pct:.4g} %, smallest step {figures.monotonic:.3g} of the mean, "
             f"mid-range code at {untrimmed:.4f} of k_nom")
    print(f"range_down = {figures.down:.6g}")
    print(f"range_up = {figures.up:.6g}")
    print(f"step_pct = {figures.step_pct:.6g}")
    print(f"monotonic = {figures.monotonic:.6g}")
    print(f"k_mid = {figures.k_mid:.9g}")
    print(f"k_mid_ratio = {untrimmed:.6g}")
    return 0


def run():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--grid", action="store_true", help="also fit the 21 x 17 grid at the final code")
    parser.add_argument("--sweep", action="store_true", help="sweep every code in place of the search")
    parser.add_argument("--iref-skew", type=float, default=1.0,
                        help="the integrator's Iref over the trim's own, by a bench source beside IRP")
    args = parser.parse_args()
    if "SIGNOFF_HIGH_RANGE" not in os.environ:
        raise MeasureError("SIGNOFF_HIGH_RANGE is not set; the rows give high_range in at")
    chosen = select(float(os.environ["SIGNOFF_HIGH_RANGE"]))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if args.sweep:
        return run_sweep(chosen, vdd)
    return run_search(chosen, vdd, args.grid, args.iref_skew)


if __name__ == "__main__":
    sys.exit(main(run))
