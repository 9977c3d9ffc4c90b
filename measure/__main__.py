"""Command line for the testbench figures."""

import argparse
import sys

import numpy as np

from measure import MeasureError
from measure.drift import gain_drift, worst
from measure.fit import check_grid, gain_ratio, nonlinearity, product_fit, ratio_error_pct
from measure.four import change, grid
from measure.loop import loop_margin, read_loop, step_response
from measure.model import corner_frequency, reference_gain
from measure.ranges import HIGH, HIGH4Q, LOW, LOW4Q, select
from measure.staircase import departures, find_steps, staircase, switching_point
from measure.table import read_table
from measure.thd import transient_thd
from measure.transfer import covers, margins, read_sweeps, span, transfer
from measure.waveform import product_error


def progress(message):
    print(f"measure: {message}", file=sys.stderr)


def report(name, value):
    print(f"{name} = {float(value):.10g}")


def signed_columns(path, args, roles):
    columns = {role: getattr(args, role) for role in roles}
    table = read_table(path, list(dict.fromkeys(columns.values())))
    progress(f"read {len(next(iter(table.values())))} rows from {path}")
    values = {}
    for role, column in columns.items():
        sign = getattr(args, f"{role}_sign", 1.0)
        values[role] = sign * table[column]
    return values


def scale(args):
    """Fill full scale, nominal gain and the grid's spans from --range where they are not given."""
    needed = [name for name in ("full_scale", "k_nominal", "iin_span", "ib_span") if hasattr(args, name)]
    if args.range is not None:
        chosen = select(args.range)
        values = {"full_scale": chosen.full_scale, "k_nominal": chosen.k_nominal,
                  "iin_span": (0.0, chosen.iin_full_scale), "ib_span": (chosen.ib_low, chosen.ib_high)}
        for name in needed:
            if getattr(args, name) is None:
                setattr(args, name, values[name])
    missing = [name for name in needed if getattr(args, name) is None]
    if missing:
        options = ", ".join("--" + name.replace("_", "-") for name in needed)
        raise MeasureError(f"give --range, or {options}")


def run_linearity(args):
    scale(args)
    data = signed_columns(args.file, args, ("iin", "ib", "io"))
    iin, ib, io = data["iin"], data["ib"], data["io"]
    check_grid(iin, ib, args.grid, args.iin_span, args.ib_span)

    result = nonlinearity(iin, ib, io, args.full_scale)

    # Average the output at zero input and the largest IB
    iin_full_scale = float(np.max(iin))
    if not iin_full_scale > 0:
        raise MeasureError(f"{args.file}: Iin never goes positive")
    ib_top = float(np.max(ib))
    zero = (np.abs(iin) <= 0.01 * iin_full_scale) & (ib >= ib_top - 0.01 * abs(ib_top))
    if not np.any(zero):
        raise MeasureError(f"{args.file}: no point with Iin near zero at the largest IB")
    progress(f"{np.count_nonzero(zero)} points at zero Iin and IB {ib_top:.6g} A")

    report("nl_pct_fs", result.worst_pct_fs)
    report("gain_ratio", gain_ratio(result.k, args.k_nominal))
    report("k", result.k)
    report("io_zero_pct_fs", np.mean(io[zero]) / args.full_scale * 100.0)
    return 0


def four_quadrant_range(flag):
    return HIGH4Q if select(flag) is HIGH else LOW4Q


def run_four_quadrant(args):
    chosen = four_quadrant_range(args.range)
    data = signed_columns(args.file, args, ("iin", "ibp", "ibn", "io"))
    result = grid(data["iin"], data["ibp"], data["ibn"], data["io"], chosen, args.grid)

    report("nl_pct_fs4", result.nl_pct_fs4)
    report("quadrants_right", result.quadrants_right)
    report("feedthrough_x_pct_fs4", abs(result.feedthrough_x_pct_fs4))
    report("feedthrough_y_pct_fs4", abs(result.feedthrough_y_pct_fs4))
    report("gain_ratio", result.k / chosen.one_quadrant.k_nominal)
    report("k", result.k)
    report("full_scale_ua", chosen.full_scale * 1e6)
    return 0


def run_feedthrough(args):
    chosen = four_quadrant_range(args.range)
    along_x = signed_columns(args.file_x, args, ("iin", "ibp", "ibn", "io"))
    along_y = signed_columns(args.file_y, args, ("iin", "ibp", "ibn", "io"))

    # Check that each sweep reached both ends of its span and held the other input at zero
    swing, iin_span = 2.0 * chosen.ib_swing, chosen.iin_full_scale
    for path, swept, span, held, held_span in (
            (args.file_x, along_x["iin"], iin_span, along_x["ibp"] - along_x["ibn"], swing),
            (args.file_y, along_y["ibp"] - along_y["ibn"], swing, along_y["iin"], iin_span)):
        if abs(np.min(swept) + span) > 0.01 * span or abs(np.max(swept) - span) > 0.01 * span:
            raise MeasureError(f"{path}: the swept input runs from {np.min(swept) * 1e6:.4g} to "
                               f"{np.max(swept) * 1e6:.4g} uA, the span is +-{span * 1e6:.4g} uA")
        if np.max(np.abs(held)) > 0.01 * held_span:
            raise MeasureError(f"{path}: the input held at zero reaches {np.max(np.abs(held)) * 1e6:.4g} uA")

    report("feedthrough_x_pct_fs4", change(along_x["iin"], along_x["io"], chosen.full_scale))
    report("feedthrough_y_pct_fs4",
           change(along_y["ibp"] - along_y["ibn"], along_y["io"], chosen.full_scale))
    return 0


def run_ratio(args):
    high = signed_columns(args.file_high, args, ("iin", "ib", "io"))
    low = signed_columns(args.file_low, args, ("iin", "ib", "io"))
    for path, data, chosen in ((args.file_high, high, HIGH), (args.file_low, low, LOW)):
        try:
            check_grid(data["iin"], data["ib"], args.grid, (0.0, chosen.iin_full_scale), (chosen.ib_low, chosen.ib_high))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    k_high = product_fit(high["iin"], high["ib"], high["io"])
    k_low = product_fit(low["iin"], low["ib"], low["io"])

    report("ratio_error_pct", ratio_error_pct(k_low, k_high, args.design))
    report("k_high", k_high)
    report("k_low", k_low)
    return 0


def run_drift(args):
    nominal = select(args.range).k_nominal if args.range is not None else None
    drifts = []
    for path in args.files:
        data = signed_columns(path, args, ("temp", "level", "iin", "ib", "io"))
        drift = gain_drift(data["temp"], data["level"], data["iin"], data["ib"], data["io"], args.reference)
        progress(f"{len(drift.temp)} temperatures from {drift.temp[0]:.6g} to {drift.temp[-1]:.6g} C, "
                 f"k {drift.k_reference:.6g} 1/A at {args.reference:.6g} C")
        drifts.append(drift)

    pct, temp, index = worst(drifts)
    progress(f"worst drift in {args.files[index]}")

    report("gain_drift_pct", pct)
    report("drift_worst_temp", temp)
    for number, drift in enumerate(drifts, start=1):
        report(f"ib_{number}_ua", drift.ib_reference * 1e6)
        report(f"ratio_cold_{number}", drift.ratio[0])
        report(f"ratio_hot_{number}", drift.ratio[-1])
        if nominal is not None:
            report(f"gain_ratio_ref_{number}", drift.k_reference / nominal)
    return 0


def read_margin(path):
    margin = loop_margin(*read_loop(path))
    progress(f"{path}: {margin.crossings} unity crossing(s), {-margin.encirclements} counter-clockwise turn(s) "
             f"around -1, T(0) {margin.gain_dc_db:.4g} dB at {margin.phase_dc_deg:.6g} deg")
    return margin


def named_file(text):
    name, separator, path = text.partition("=")
    if not (separator and name and path):
        raise argparse.ArgumentTypeError(f"expected NAME=FILE, not {text}")
    return name, path


def run_loop(args):
    # Read every loop and the step before printing, so that a failed reading prints no figure
    primary = read_margin(args.file)
    servo = {}
    for name, path in args.servo:
        if name in servo:
            raise MeasureError(f"servo loop {name} is given twice")
        servo[name] = read_margin(path)
    data = signed_columns(args.step, args, ("time", "node"))
    step = step_response(data["time"], data["node"], args.edge)
    progress(f"step settles to {step.shift * 1e3:.4g} mV with a peak excursion of {step.peak * 1e3:.4g} mV")

    report("phase_margin_deg", primary.margin_deg)
    report("loop_gain_db", primary.gain_dc_db)
    report("f_unity_mhz", primary.unity_hz / 1e6)
    report("phase_unity", primary.phase_unity_deg)
    report("phase_dc", primary.phase_dc_deg)
    for name, margin in servo.items():
        report(f"margin_{name}_deg", margin.margin_deg)
        report(f"unity_{name}_mhz", margin.unity_hz / 1e6)
    report("servo_phase_margin_deg", min(margin.margin_deg for margin in servo.values()))
    report("step_undershoot_pct", step.undershoot_pct)
    report("step_settling_ns", step.settling_s * 1e9)
    report("step_shift_mv", step.shift * 1e3)
    return 0


def run_bandwidth(args):
    data = signed_columns(args.file, args, ("frequency", "gain"))
    level = reference_gain(data["frequency"], data["gain"], args.reference)
    corner = corner_frequency(data["frequency"], data["gain"], args.reference)
    progress(f"gain {level:.6g} at {args.reference:.6g} Hz, flat within the decade under it")

    report("f3db_mhz", corner / 1e6)
    report("f3db_hz", corner)
    report("gain_low", level)
    return 0


def run_transfer(args):
    fb, columns = read_sweeps(args.files, args.fb, [args.ib])
    result = transfer(fb, args.ib_sign * columns[args.ib])
    progress(f"{len(fb)} points from {len(args.files)} sweeps")

    report("ib_floor_ua", result.floor * 1e6)
    report("ib_clamp_ua", result.clamp * 1e6)
    report("dib_dfb_sign", result.slope_sign)

    # Reject a rising transfer or a range that misses the IB span
    if result.slope_sign > 0:
        raise MeasureError(f"{' '.join(args.files)}: IB rises with FB, the loop would be positive feedback")
    if not covers(result, args.low, args.high):
        raise MeasureError(
            f"{' '.join(args.files)}: IB range {result.floor * 1e6:.4g} to {result.clamp * 1e6:.4g} uA "
            f"does not cover {args.low * 1e6:.4g} to {args.high * 1e6:.4g} uA")
    return 0


def run_transconductor(args):
    fb, columns = read_sweeps(args.files, args.fb, [args.ib_high, args.ib_low])
    floors, clamps, signs, spans = [], [], [], {}
    for chosen, column in ((HIGH, args.ib_high), (LOW, args.ib_low)):
        result = transfer(fb, args.ib_sign * columns[column])
        progress(f"{chosen.name} range: {len(result.fb)} points")
        report(f"ib_floor_{chosen.name}_ua", result.floor * 1e6)
        report(f"ib_clamp_{chosen.name}_ua", result.clamp * 1e6)
        floor_margin, clamp_margin = margins(result, chosen.ib_low, chosen.ib_high)
        floors.append(floor_margin)
        clamps.append(clamp_margin)
        signs.append(result.slope_sign)

        # Span only where the range is covered, since fb_at needs both ends
        if covers(result, chosen.ib_low, chosen.ib_high):
            spans[chosen.name] = span(result, chosen.ib_low, chosen.ib_high)
            report(f"fb_span_{chosen.name}_v", spans[chosen.name])

    report("floor_margin_pct", min(floors))
    report("clamp_margin_pct", min(clamps))
    report("dib_dfb_sign", max(signs))
    if len(spans) == 2:
        report("fb_span_ratio", spans["low"] / spans["high"])
    return 0


def run_channel(args):
    scale(args)
    data = signed_columns(args.file, args, ("time", "iin", "ib", "io"))
    error, k, count, step = product_error(data["time"], data["iin"], data["ib"], data["io"],
                                          args.full_scale, args.start, args.step)
    progress(f"{count} samples at {step:.6g} s from {args.start:.6g} s")

    report("error_pct_fs", error)
    report("k", k)
    return 0


def run_range(args):
    data = signed_columns(args.file, args, ("time", "drive", "pin", "line", "io", "idd"))
    steps = find_steps(data["time"], data["drive"], args.dwell, args.tolerance)
    top = staircase(steps, args.vdd, args.tolerance)
    progress(f"{len(steps)} steps, {top} up to VDD and {len(steps) - 1 - top} back down")

    # Read Io and IDD at the last sample of every step, where it has settled longest
    # The IDD peak comes from these samples only, which leaves out the switching spikes on the edges.
    ends = np.array([step.last for step in steps])
    io = data["io"][ends]
    idd = data["idd"][ends]
    high, low = io[top], io[0]
    if not (high > 0 and low > 0):
        raise MeasureError(f"{args.file}: Io is {high:.6g} A at VDD and {low:.6g} A at 0 V, not positive")
    if np.any(idd <= 0):
        raise MeasureError(f"{args.file}: IDD is not positive at {np.count_nonzero(idd <= 0)} steps")

    # Departure of each step from the range it is nearer to
    scales = (HIGH4Q.full_scale, LOW4Q.full_scale) if args.four_quadrant else (HIGH.full_scale, LOW.full_scale)
    departure = departures(io, [(high, scales[0]), (low, scales[1])])
    worst = int(np.argmax(departure))

    # RH against the pin, rising on the way up and falling on the way down
    half = 0.5 * args.vdd
    climb = slice(0, steps[top].last + 1)
    descent = slice(steps[top].first, None)
    rise = switching_point(data["line"][climb], data["pin"][climb], half, 1, "on the way up")
    fall = switching_point(data["line"][descent], data["pin"][descent], half, -1, "on the way down")

    report("io_high_ua", high * 1e6)
    report("io_low_ua", low * 1e6)
    report("departure_pct_fs", departure[worst])
    report("departure_at_v", data["pin"][ends[worst]])
    report("idd_peak_ma", np.max(idd) * 1e3)
    report("rh_rise_v", rise)
    report("rh_fall_v", fall)
    report("rh_rise_pct_vdd", rise / args.vdd * 100.0)
    report("rh_fall_pct_vdd", fall / args.vdd * 100.0)
    return 0


def run_thd(args):
    data = signed_columns(args.file, args, ("time", "io"))
    result = transient_thd(data["time"], data["io"], args.frequency, args.start, args.periods,
                           args.samples_per_period, args.harmonics)
    progress(f"{result.periods} periods of {args.frequency:.6g} Hz from {args.start:.6g} s, "
             f"{args.samples_per_period} samples a period")

    report("thd_dbc", result.thd_dbc)
    report("fundamental_ua", result.fundamental * 1e6)
    for order, level in result.levels_dbc.items():
        report(f"hd{order}_dbc", level)
    return 0


def sign(text):
    value = float(text)
    if value not in (1.0, -1.0):
        raise argparse.ArgumentTypeError(f"sign must be +1 or -1, not {text}")
    return value


def add_current(parser, role, help_text):
    parser.add_argument(f"--{role}", required=True, help=f"{help_text} column")
    parser.add_argument(f"--{role}-sign", type=sign, default=1.0,
                        help="+1 or -1, applied to the column as read")


def add_four_currents(parser):
    for role, text in (("iin", "Iin pin current"), ("ibp", "IBP pin current"), ("ibn", "IBN pin current"),
                       ("io", "Io pin current")):
        add_current(parser, role, text)


def add_grid(parser):
    parser.add_argument("--grid", type=int, nargs=2, required=True, metavar=("IIN_LEVELS", "IB_LEVELS"),
                        help="number of Iin and of IB settings that the deck's sweep asks for")


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    commands = parser.add_subparsers(dest="command", required=True)

    linearity = commands.add_parser("linearity", help="nonlinearity and gain of a DC grid")
    linearity.add_argument("file")
    add_current(linearity, "iin", "Iin pin current")
    add_current(linearity, "ib", "IB pin current")
    add_current(linearity, "io", "Io pin current")
    linearity.add_argument("--range", help="1 (high) or 0 (low): full scale and nominal k of that range")
    linearity.add_argument("--full-scale", type=float, help="Io full scale (A)")
    linearity.add_argument("--k-nominal", type=float, help="nominal k (1/A)")
    add_grid(linearity)
    linearity.add_argument("--iin-span", type=float, nargs=2, metavar=("LOW", "HIGH"),
                           help="lowest and highest Iin of the sweep (A), 0 to full scale of --range if not given")
    linearity.add_argument("--ib-span", type=float, nargs=2, metavar=("LOW", "HIGH"),
                           help="lowest and highest IB of the sweep (A), the IB span of --range if not given")
    linearity.set_defaults(run=run_linearity)

    four = commands.add_parser("four_quadrant", help="nonlinearity, quadrants and feedthroughs of a signed grid")
    four.add_argument("file")
    add_four_currents(four)
    four.add_argument("--range", required=True, help="1 (high) or 0 (low): FS4 and the spans of that range")
    add_grid(four)
    four.set_defaults(run=run_four_quadrant)

    feedthrough = commands.add_parser("feedthrough", help="signed feedthroughs from a sweep of each input")
    feedthrough.add_argument("file_x", help="Iin swept at IBP = IBN")
    feedthrough.add_argument("file_y", help="IBP - IBN swept at Iin = 0")
    add_four_currents(feedthrough)
    feedthrough.add_argument("--range", required=True, help="1 (high) or 0 (low): FS4 of that range")
    feedthrough.set_defaults(run=run_feedthrough)

    ratio = commands.add_parser("ratio", help="gain ratio between the two ranges")
    ratio.add_argument("file_high")
    ratio.add_argument("file_low")
    add_current(ratio, "iin", "Iin pin current")
    add_current(ratio, "ib", "IB pin current")
    add_current(ratio, "io", "Io pin current")
    ratio.add_argument("--design", type=float, required=True, help="design ratio k_low/k_high")
    add_grid(ratio)
    ratio.set_defaults(run=run_ratio)

    drift = commands.add_parser("drift", help="gain against temperature from sweeps at zero and full-scale Iin")
    drift.add_argument("files", nargs="+", metavar="file", help="one temperature sweep for each IB")
    drift.add_argument("--temp", required=True, help="temperature column (C)")
    drift.add_argument("--level", required=True, help="column that tells the zero-Iin rows from the full-scale rows")
    add_current(drift, "iin", "Iin pin current")
    add_current(drift, "ib", "IB pin current")
    add_current(drift, "io", "Io pin current")
    drift.add_argument("--reference", type=float, required=True, help="temperature that k is compared with (C)")
    drift.add_argument("--range", help="1 (high) or 0 (low): nominal k of that range")
    drift.set_defaults(run=run_drift)

    loop = commands.add_parser("loop", help="phase margins of broken loops and a closed-loop step")
    loop.add_argument("file", help="loop gain of the main loop: frequency, gain_re and gain_im")
    loop.add_argument("--servo", type=named_file, nargs="+", required=True, metavar="NAME=FILE",
                      help="loop gains whose least margin is the servo margin")
    loop.add_argument("--step", required=True, help="closed-loop step record")
    loop.add_argument("--time", default="time", help="time column of the step record")
    loop.add_argument("--node", required=True, help="stepped node column of the step record")
    loop.add_argument("--edge", type=float, required=True, help="time of the step edge (s)")
    loop.set_defaults(run=run_loop)

    bandwidth = commands.add_parser("bandwidth", help="-3 dB frequency of an AC sweep against a flat reference")
    bandwidth.add_argument("file")
    bandwidth.add_argument("--frequency", default="frequency", help="frequency column")
    bandwidth.add_argument("--gain", required=True, help="gain magnitude column")
    bandwidth.add_argument("--reference", type=float, required=True,
                           help="reference frequency (Hz), a decade above the start of the sweep")
    bandwidth.set_defaults(run=run_bandwidth)

    transfer_parser = commands.add_parser("transfer", help="IB against FB from an FB sweep")
    transfer_parser.add_argument("files", nargs="+", metavar="file", help="one sweep, or its halves")
    transfer_parser.add_argument("--fb", required=True, help="FB voltage column")
    add_current(transfer_parser, "ib", "IB current")
    transfer_parser.add_argument("--low", type=float, required=True, help="lowest IB needed (A)")
    transfer_parser.add_argument("--high", type=float, required=True, help="highest IB needed (A)")
    transfer_parser.set_defaults(run=run_transfer)

    both = commands.add_parser("transconductor", help="IB against FB in both ranges")
    both.add_argument("files", nargs="+", metavar="file", help="one sweep, or its halves")
    both.add_argument("--fb", required=True, help="FB voltage column")
    both.add_argument("--ib-high", required=True, help="high-range IB column")
    both.add_argument("--ib-low", required=True, help="low-range IB column")
    both.add_argument("--ib-sign", type=sign, default=1.0, help="+1 or -1, applied to both IB columns")
    both.set_defaults(run=run_transconductor)

    channel = commands.add_parser("channel", help="worst product error of a transient")
    channel.add_argument("file")
    channel.add_argument("--time", required=True, help="time column")
    add_current(channel, "iin", "Iin pin current")
    add_current(channel, "ib", "IB pin current")
    add_current(channel, "io", "Io pin current")
    channel.add_argument("--range", help="1 (high) or 0 (low): full scale of that range")
    channel.add_argument("--full-scale", type=float, help="Io full scale (A)")
    channel.add_argument("--from", dest="start", type=float, required=True,
                         help="start of the evaluated part (s)")
    channel.add_argument("--step", type=float, help="resample step (s)")
    channel.set_defaults(run=run_channel)

    range_parser = commands.add_parser("range", help="settled Io and IDD over a RANGE staircase, and where RH switches")
    range_parser.add_argument("file")
    range_parser.add_argument("--time", required=True, help="time column")
    range_parser.add_argument("--drive", required=True, help="staircase source column, before the pin resistor")
    range_parser.add_argument("--pin", required=True, help="RANGE pin voltage column")
    range_parser.add_argument("--line", required=True, help="RH line voltage column")
    add_current(range_parser, "io", "Io pin current")
    add_current(range_parser, "idd", "supply current")
    range_parser.add_argument("--vdd", type=float, required=True, help="supply voltage (V)")
    range_parser.add_argument("--dwell", type=float, required=True, help="time a step is held (s)")
    range_parser.add_argument("--four-quadrant", action="store_true",
                              help="give the departure in %% of the four-quadrant full scale FS4")
    range_parser.add_argument("--tolerance", type=float, default=1e-3,
                                  help="flatness of a step and distance of the end steps from the rails (V)")
    range_parser.set_defaults(run=run_range)

    thd_parser = commands.add_parser("thd", help="harmonic distortion of Io over whole periods of a transient")
    thd_parser.add_argument("file")
    thd_parser.add_argument("--time", required=True, help="time column")
    add_current(thd_parser, "io", "Io pin current")
    thd_parser.add_argument("--frequency", type=float, required=True, help="fundamental frequency (Hz)")
    thd_parser.add_argument("--from", dest="start", type=float, required=True,
                            help="start of the evaluated part (s)")
    thd_parser.add_argument("--periods", type=int, help="periods evaluated, all whole periods to the end if not given")
    thd_parser.add_argument("--samples-per-period", type=int, default=256, help="resample rate")
    thd_parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted")
    thd_parser.set_defaults(run=run_thd)

    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        return args.run(args)
    except MeasureError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
