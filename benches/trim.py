"""Start-up gain trim: the search on the transistors, the trimmed gain and the sweep of every code."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.runs import fb_sweep, folder, main, parents, progress, sensed, simulate
from measure import MeasureError
from measure.fit import check_grid, nonlinearity
from measure.ranges import select
from measure.table import read_table
from measure.trim import (BITS, MID_CODE, NUMBER, chord_gain, code_margin, code_sweep, nominal_gain, offset_fit,
                          read_phases, read_search, staircase, sweep_gain)

# One comparison, in seconds: reset, phase 1, flip, phase 2, then the comparator is read
COMPARISON_S = 20e-6
RESET_END_S = 2e-6
PHASE_ONE = (2e-6, 9e-6)
FLIP_S = 9.1e-6
PHASE_TWO = (10.5e-6, 17.5e-6)
DECISION_S = 19.5e-6
# The test currents are read 0.1 us before TPH rises and 1.9 us after, in a transient that ends 0.5 us later
PHASE_READINGS_S = (9.0e-6, 11.0e-6)
PHASE_STOP_S = 11.5e-6
EDGE_S = 10e-9
CODE_CHANGE_S = 10e-9
STEP_S = 40e-9
SWEEP_STEP_S = 100e-9
SWEEP_RETRY_STEPS_S = (40e-9, 10e-9)

# The search's transients hold the truncation error to trtol=3, under ngspice's 7: at 7 about one comparison
# in four to eight stopped with a timestep too small at the TPH edge or the flip delay's crossing, and four
# that stopped at tt ran through at 3 (doc/notes/trim-ci-time.md).
SEARCH_OPTIONS = ".option trtol=3"

# A comparison whose transient stops short with a timestep too small is run again at the next of these
# steps, until one reaches its end; the search's log must hold one retry for each such stop.
RETRY_STEPS_S = (25e-9, 15e-9, 10e-9)
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)

# A transient run again at each next step while it stops short, each time echoing "retry KIND step STEP"
RETRIED_TRAN = """{prepare}save {saved}
tran {step:g} {stop:g}
let reached = time[length(time) - 1]
foreach retry_step {retry_steps}
  if reached < {complete:g}
    echo "retry {kind} step $retry_step"
    reset
    {prepare}save {saved}
    tran $retry_step {stop:g}
    let reached = time[length(time) - 1]
  end
end
"""

# A header that draws mismatch takes the kit's *_mismatch model sections; without the suffix they are typical
MISMATCH = re.compile(r"^(\.lib\s+\S+\s+\w+)_mismatch(\s*)$", re.M)

# The operating point's node voltages, printed one a line
SETTLE = """
op
set width=256
print all > {output}
"""
NODE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$", re.M)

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
.param tcode={mid} held={mid} enable=1 hold_reset=0
.param ifs={iin_full_scale:.9g}
{parents}
.include "{sensed}"
{options}
{nodeset}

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
{fb_source}
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k

* Iin pin at mid-scale, 10 Mohm and 2 pF returned to VMID
{iin_source}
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
{transient}  let tcmp_read = -1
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

# The test currents at the final code, read in one transient with the integrator held in reset, before and
# after TPH rises. Operating points at the final code with TPH high failed for some mismatch samples, and a
# transient from the comparisons' own operating point takes TPH's edge as a comparison does.
PHASES = """
alterparam tcode = {code}
alterparam hold_reset = 1
reset
{transient}{readings}
echo "phase 0 {first}"
echo "phase 1 {second}"
destroy all
"""

# The grid at the final code with the trim idle, one DC sweep along its path
GRID = """
alterparam tcode = {code}
alterparam held = {code}
alterparam enable = 0
reset
save i(vin_sense) i(v.xdut.vsense_ib) i(vout_sense)
dc vpath 0 {last} 1
wrdata grid.txt i(vin_sense) i(v.xdut.vsense_ib) i(vout_sense)
destroy all
"""

# The grid's path: point p holds FB at level floor(p/21) and steps Iin up that level and down the next, so
# every step is one step of Iin or one of FB. A DC sweep of Iin from zero at each FB level started each
# level from a fresh operating point, about 1400 iterations, and a nested sweep's jump back to zero Iin fell
# back to gmin stepping.
GRID_PATH = """vpath path 0 dc 0
blevel level 0 v = floor((v(path) + 0.5) / {columns})
bstep step 0 v = v(path) - {columns} * v(level)
bgrid_x grid_x 0 v = {iin_step:.9g} * (v(step)
+ + ({last_step} - 2 * v(step)) * (v(level) - 2 * floor(v(level) / 2 + 0.25)))"""

SWEEP = """
alterparam enable = 0
reset
{transient}wrdata sweep.txt {currents}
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


def retried_tran(kind, saved, step, stop, complete, retry_steps, prepare=""):
    """The control text of a transient that is run again at each of retry_steps while it ends before complete."""
    return RETRIED_TRAN.format(kind=kind, saved=saved, step=step, stop=stop, complete=complete,
                               retry_steps=" ".join(f"{retry:g}" for retry in retry_steps),
                               prepare=f"{prepare}\n" if prepare else "")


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
    """Reset, integrate and phase waveforms of one comparison; hold_reset keeps the integrator in reset."""
    reset = waveform([(0, 1), (RESET_END_S, "hold_reset")])
    integrating = "(1 - hold_reset)"
    integrate = waveform([(0, 0), (PHASE_ONE[0], integrating), (PHASE_ONE[1], 0), (PHASE_TWO[0], integrating),
                          (PHASE_TWO[1], 0)])
    phase = waveform([(0, 0), (FLIP_S, 1)])
    return reset, integrate, phase


def continued(points):
    """A PWL of (time, value) text, broken into continuation lines."""
    words = points.split()
    lines = [" ".join(words[index:index + 16]) for index in range(0, len(words), 16)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def bit_level(code, bit):
    return f"vdd * (floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)}))"


def bit_sources(steps=None):
    """Code bit sources, or stepping through every code when steps holds each bit's PWL.

    Operating points take the code held. A comparison's transient changes it to tcode as its reset
    begins, as the search's logic will, so that every comparison starts from the same operating point.
    """
    lines = []
    for bit in range(BITS - 1, -1, -1):
        held, trial = bit_level("held", bit), bit_level("tcode", bit)
        wave = (continued(steps[bit]) if steps else
                f"pwl(0 {{{held}}} {CODE_CHANGE_S:g} {{{held}}} {CODE_CHANGE_S + EDGE_S:g} {{{trial}}})")
        lines.append(f"vtc{bit}_src tc{bit}_n 0 dc {{{held}}} {wave}")
        lines.append(f"rtc{bit} tc{bit}_n tc{bit} 1k")
    return "\n".join(lines)


def deck(chosen, body, skew, sweep=None, nodeset="", options="", fbs=None):
    """The deck on the sensed multiplier.

    sweep gives the PWL of every code bit and of Iin for the code sweep, and fbs the FB levels of the grid's path.
    """
    place = folder()
    text = sensed("multiplier", SPLITS)
    if skew != 1.0:
        # Skew the trim's Iref by a bench source beside IRP, which forces k toward one end of the code
        lines = text.splitlines()
        lines.insert(-1, f"firp_skew 0 irp_sensed vsense_irp {skew - 1.0:.6g}")
        text = "\n".join(lines) + "\n"
    (place / "multiplier_sensed.sp").write_text(text)
    reset, integrate, phase = controls()
    if fbs:
        columns, rows = GRID_LEVELS
        iin_source = GRID_PATH.format(columns=columns, iin_step=1 / (columns - 1), last_step=columns - 1)
        # FB steps to each next level as the path's level passes it
        steps = (f"\n+ + (v(level) > {index - 0.5:g} ? {fbs[index] - fbs[index - 1]:.9g} : 0)"
                 for index in range(1, len(fbs)))
        fb_source = f"bfb_src fb_n 0 v = {fbs[0]:.9g}" + "".join(steps)
    else:
        iin_source = f"vgrid_x grid_x 0 dc 0.5 {continued(sweep['iin']) if sweep else 'pwl(0 0.5)'}"
        fb_source = "vfb_src fb_n 0 1.5"
    sources = SOURCES.format(high_range=1 if chosen.name == "high" else 0, mid=MID_CODE,
                             iin_full_scale=chosen.iin_full_scale, parents=parents("conveyor"),
                             sensed=place / "multiplier_sensed.sp", nodeset=nodeset, options=options,
                             fb_source=fb_source, iin_source=iin_source, reset=reset, integrate=integrate,
                             phase=phase, bits=bit_sources(sweep["bits"] if sweep else None))
    return sources + CONTROL.format(body=body)


def phase_runs(code):
    names = ("io", "it", "ib", "irp", "iref")
    readings = "\n".join(f"meas tran {name}_{phase} find {current} at={time:g}"
                          for phase, time in enumerate(PHASE_READINGS_S) for name, current in zip(names, CURRENTS))
    transient = retried_tran("phases", " ".join(CURRENTS), STEP_S, PHASE_STOP_S, PHASE_STOP_S * 0.999, RETRY_STEPS_S)
    return PHASES.format(code=code, transient=transient, readings=readings,
                         first=" ".join(f"$&{name}_0" for name in names),
                         second=" ".join(f"$&{name}_1" for name in names))


def grid_levels(chosen):
    """FB settings for IB levels evenly spread over the range's span, from the transconductor alone."""
    transfer = fb_sweep(1 if chosen.name == "high" else 0)
    columns, rows = GRID_LEVELS
    levels = [chosen.ib_low + (chosen.ib_high - chosen.ib_low) * index / (rows - 1) for index in range(rows)]
    return [transfer.fb_at(level) for level in levels]


def settled(name, chosen, skew):
    """Nodesets from the operating point at which every comparison starts, found once in a run of its own.

    A nodeset only starts Newton's iterations; each comparison's operating point is still solved in full.
    A mismatch sample's own operating point starts from the typical one: from nothing, some samples' failed
    through gmin stepping, source stepping and ngspice's transient fallback.
    """
    seed = ""
    if mismatched():
        typical = folder() / "header_typical.spice"
        typical.write_text(MISMATCH.sub(r"\1\2", Path(os.environ["SIGNOFF_HEADER"]).read_text()))
        first = deck(chosen, SETTLE.format(output="typical_nodes.txt"), skew)
        seed = nodesets(simulate(f"{name}_typical_op", first, "typical_nodes.txt", header=typical))
    own = deck(chosen, SETTLE.format(output="op_nodes.txt"), skew, nodeset=seed)
    return nodesets(simulate(f"{name}_op", own, "op_nodes.txt"))


def nodesets(path):
    """.nodeset lines for every node voltage that an operating point printed."""
    nodes = [(node, value) for node, value in NODE.findall(path.read_text()) if "#" not in node]
    unread = [node for node, value in nodes if not NUMBER.match(value)]
    if not nodes or unread:
        raise MeasureError(f"{path.name} gives {unread[0] if unread else 'no node'} a voltage that cannot be read")
    return "\n".join(f".nodeset v({node})={value}" for node, value in nodes)


def search(chosen, vdd, skew):
    """One die: the search and the test currents at its final code."""
    name = f"trim_{chosen.name}"
    transient = retried_tran("comparison $count code $trial", "v(tcmp) i(vdd)", STEP_S, COMPARISON_S,
                             COMPARISON_S * 0.999, RETRY_STEPS_S)
    body = SEARCH.format(first=2 ** (BITS - 1), bits=BITS, transient=transient, stop=COMPARISON_S,
                         decision=DECISION_S, half=vdd / 2)
    body += phase_runs("$code") + "wrdata search_done.txt 0\n"
    search_deck = deck(chosen, body, skew, nodeset=settled(name, chosen, skew), options=SEARCH_OPTIONS)
    simulate(name, search_deck, "search_done.txt", tolerate=STOPPED)
    return retried(name, "search", ("comparison", "phases"))


def grid_run(chosen, code, skew):
    """The grid at the final code with the trim idle, in a run without the search's nodesets."""
    columns, rows = GRID_LEVELS
    body = GRID.format(code=code, last=columns * rows - 1)
    return simulate(f"grid_{chosen.name}", deck(chosen, body, skew, fbs=grid_levels(chosen)), "grid.txt")


def retried(name, label, kinds):
    """The run's log, once each transient that stopped short is known to have been run again.

    kinds are the words that follow 'retry' in the echo of each kind of transient that the run repeats.
    """
    log = (folder() / f"{name}.log").read_text()
    stops = len(re.findall(r"timestep too small", log, re.I))
    aborts = len(re.findall(r"simulation\(s\) aborted", log, re.I))
    retries = len(re.findall(rf"^retry ({'|'.join(kinds)})\b", log, re.M))
    if not stops == retries >= aborts:
        raise MeasureError(f"{name}'s transients stopped {stops} times ({aborts} aborted) and were run again "
                           f"{retries} times")
    if retries:
        progress(f"{retries} transient(s) run again at a shorter step")
    print(f"{label}_retries = {retries}")
    return log


def run_search(chosen, vdd, grid, skew):
    log = search(chosen, vdd, skew)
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
        names = ["i(vin_sense)", "i(v.xdut.vsense_ib)", "i(vout_sense)"]
        table = read_table(grid_run(chosen, found.code, skew), names)
        iin, ib, io = (table[name] for name in names)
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
    stop = len(codes) * CODE_HOLD_S
    transient = retried_tran("sweep", " ".join(SWEEP_CURRENTS), SWEEP_STEP_S, stop, stop * 0.9999,
                             SWEEP_RETRY_STEPS_S, prepare=f"alter vfb_src dc = {fb:.9g}")
    body = SWEEP.format(transient=transient, currents=" ".join(SWEEP_CURRENTS))
    waves = {"bits": {bit: staircase_points([vdd * ((code >> bit) & 1) for code in codes], CODE_HOLD_S, 1)
                      for bit in range(BITS)},
             "iin": staircase_points(list(IIN_STEPS) * len(codes), CODE_HOLD_S, len(IIN_STEPS))}
    name = f"sweep_{chosen.name}"
    table = simulate(name, deck(chosen, body, 1.0, waves), "sweep.txt", tolerate=STOPPED)
    retried(name, "sweep", ("sweep",))
    k, k_nom = read_sweep(table, chosen.name == "high")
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


def mismatched():
    """Whether the run draws mismatch, whose rows read only the search."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text() if os.environ.get("SIGNOFF_HEADER") else ""
    return bool(MISMATCH.search(header))


def run():
    parser = argparse.ArgumentParser(description=__doc__)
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
    return run_search(chosen, vdd, not mismatched(), args.iref_skew)


if __name__ == "__main__":
    sys.exit(main(run))
