"""Loop-gain margins and closed-loop steps."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.table import read_table

REAL = "gain_re"
IMAG = "gain_im"
DC_PHASE_TOLERANCE_DEG = 5.0
LARGEST_TURN_DEG = 60.0
SETTLE_SHARE = 0.01
TAIL_SHARE = 0.1
FEWEST_STEP_POINTS = 50
FEWEST_TAIL_POINTS = 5


@dataclass(frozen=True)
class Margin:
    margin_deg: float
    unity_hz: float
    phase_unity_deg: float
    gain_dc_db: float
    phase_dc_deg: float
    encirclements: int
    crossings: int


@dataclass(frozen=True)
class Step:
    undershoot_pct: float
    settling_s: float
    shift: float
    peak: float


def wrap_phase(degrees):
    """Phase in degrees, wrapped into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(degrees, dtype=float), 360.0)


def read_loop(path, real=REAL, imag=IMAG):
    """Frequency and complex loop gain from a wrdata table of its real and imaginary parts."""
    table = read_table(path, ["frequency", real, imag])
    return table["frequency"], table[real] + 1j * table[imag]


def _sweep(frequency, gain):
    frequency = np.asarray(frequency, dtype=float).ravel()
    gain = np.asarray(gain, dtype=complex).ravel()
    if len(frequency) != len(gain):
        raise MeasureError(f"unequal lengths: frequency {len(frequency)}, gain {len(gain)}")
    if len(frequency) < 3:
        raise MeasureError(f"too few points for a loop gain ({len(frequency)})")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("the loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("AC frequencies must be positive and increasing")
    if np.any(gain == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    return frequency, gain


def encirclements(gain):
    """Clockwise turns of T(jw) around -1, with w running from the top of the sweep down through 0 and back.

    The locus is closed across the real axis at the bottom of the sweep, which must hold T near
    T(0), and at the top, where |T| must be under unity.
    """
    path = np.concatenate([np.conj(gain[::-1]), gain, np.conj(gain[-1:])])
    turns = np.angle((1.0 + path[1:]) / (1.0 + path[:-1]))

    # Refuse a step so coarse that the turn around -1 is ambiguous
    largest = np.degrees(np.max(np.abs(turns)))
    if largest > LARGEST_TURN_DEG:
        raise MeasureError(f"the locus turns {largest:.3g} deg around -1 between two points, sweep more finely")
    return -int(round(np.sum(turns) / (2.0 * np.pi)))


def loop_margin(frequency, gain):
    """Phase margin of a loop gain T, read so that the closed loop is 1/(1 + T).

    The margin is the distance of T's phase from +-180 deg where |T| crosses unity, with the phase
    wrapped into (-180, 180], and the least over every crossing. The sign in which the loop was
    broken cannot fold it, so a loop that reads +-180 deg at DC is read like any other.

    The Nyquist criterion refuses what the margin alone cannot tell apart. A locus that encircles
    -1 clockwise N times leaves at least N closed-loop poles in the right half-plane whatever the
    open loop holds, so any clockwise encirclement fails. A loop whose T(0) lies left of -1 (a
    broken loop that leaves another one closed) needs one counter-clockwise encirclement, which
    stands for one open-loop pole in the right half-plane. The reading takes the open loop to hold
    exactly as many such poles as the counter-clockwise encirclements show.
    """
    frequency, gain = _sweep(frequency, gain)
    level = np.log(np.abs(gain))

    # Start at the loop's DC value and end under unity
    phase_dc = float(wrap_phase(np.degrees(np.angle(gain[0]))))
    off_axis = min(abs(phase_dc), 180.0 - abs(phase_dc))
    if off_axis > DC_PHASE_TOLERANCE_DEG:
        raise MeasureError(
            f"T is {off_axis:.3g} deg off the real axis at {frequency[0]:.6g} Hz, so the sweep does not start "
            f"under the loop's first pole")
    above = level >= 0.0
    if not np.any(above):
        raise MeasureError(f"|T| never reaches unity (at most {np.max(level) * 20 / np.log(10):.4g} dB)")
    if np.all(above):
        raise MeasureError(f"|T| never falls under unity (at least {np.min(level) * 20 / np.log(10):.4g} dB)")
    if above[-1]:
        raise MeasureError(f"|T| is above unity at the top of the sweep, {frequency[-1]:.6g} Hz")

    # Count the turns around -1 and refuse a clockwise one
    turns = encirclements(gain)
    if turns > 0:
        raise MeasureError(
            f"T encircles -1 clockwise {turns} time(s), so the closed loop has at least {turns} pole(s) "
            f"in the right half-plane")

    # Read the phase at every unity crossing, interpolated in log frequency
    margins = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        share = level[index] / (level[index] - level[index + 1])
        unity = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
        phase = np.degrees(np.angle(gain[index]) + share * np.angle(gain[index + 1] / gain[index]))
        wrapped = float(wrap_phase(phase))
        margins.append((180.0 - abs(wrapped), float(unity), wrapped))

    margin, unity, wrapped = min(margins)
    if not 0.0 <= margin <= 180.0:
        raise MeasureError(f"margin {margin:.6g} deg is outside 0 to 180 deg")
    return Margin(margin_deg=margin, unity_hz=unity, phase_unity_deg=wrapped,
                  gain_dc_db=float(level[0] * 20.0 / np.log(10.0)), phase_dc_deg=phase_dc,
                  encirclements=turns, crossings=len(margins))


def step_response(time, value, edge, settle=SETTLE_SHARE, tail=TAIL_SHARE):
    """Undershoot and settling of a record stepped at time edge.

    The excursion is the record's distance from its last value. Its largest value is the peak,
    whose size is the step, and the undershoot is the largest excursion after it on the other
    side of the last value, in % of the peak. For a step response that rises to its final value
    this is the overshoot. The record must sit still before the edge and settle to within
    `settle` of the peak before its last `tail` share.
    """
    time = np.asarray(time, dtype=float).ravel()
    value = np.asarray(value, dtype=float).ravel()
    if len(time) != len(value):
        raise MeasureError(f"unequal lengths: time {len(time)}, value {len(value)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the step record holds a value that is not finite")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    if not time[0] < edge < time[-1]:
        raise MeasureError(f"edge {edge:.6g} s is outside the record ({time[0]:.6g}, {time[-1]:.6g}) s")

    # Split the record at the edge
    before = time < edge
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"fewer than two points before the edge at {edge:.6g} s")
    baseline = value[before][-1]
    after = ~before
    elapsed = time[after] - edge
    shifted = value[after] - baseline
    window = elapsed >= (1.0 - tail) * elapsed[-1]
    if len(elapsed) < FEWEST_STEP_POINTS or np.count_nonzero(window) < FEWEST_TAIL_POINTS:
        raise MeasureError(f"{len(elapsed)} points after the edge, too short a record for a step")

    # Take the peak of the excursion from the last value
    final = shifted[-1]
    excursion = shifted - final
    top = int(np.argmax(np.abs(excursion)))
    peak = excursion[top]
    if peak == 0.0:
        raise MeasureError("the record does not move after the edge")
    band = settle * abs(peak)
    if np.max(np.abs(value[before] - baseline)) > band:
        raise MeasureError(f"the record moves by more than {settle * 100:g} % of its peak before the edge")

    # Find where the excursion last leaves the band, interpolated between samples
    outside = np.flatnonzero(np.abs(excursion) > band)
    last = int(outside[-1])
    if window[last]:
        raise MeasureError(
            f"the record does not settle within {settle * 100:g} % of its peak before its last "
            f"{tail * 100:g} %, it grows or rings to the end")
    leaving, entering = abs(excursion[last]), abs(excursion[last + 1])
    share = (leaving - band) / (leaving - entering)
    settling = elapsed[last] + share * (elapsed[last + 1] - elapsed[last])

    # Take the undershoot on the far side of the last value
    opposite = -np.sign(peak) * excursion[top:]
    undershoot = max(0.0, float(np.max(opposite))) / abs(peak) * 100.0
    return Step(undershoot_pct=undershoot, settling_s=float(settling), shift=float(final), peak=float(peak))
