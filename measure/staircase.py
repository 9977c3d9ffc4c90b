"""Staircase steps and the switching points of a logic line."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError


@dataclass(frozen=True)
class Step:
    level: float
    first: int
    last: int


def find_steps(time, drive, dwell, tolerance):
    """The flat parts of the drive that last at least half a dwell, in time order."""
    time = np.asarray(time, dtype=float).ravel()
    drive = np.asarray(drive, dtype=float).ravel()
    if len(time) != len(drive):
        raise MeasureError(f"unequal lengths: time {len(time)}, drive {len(drive)}")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    if not dwell > 0 or not tolerance > 0:
        raise MeasureError("dwell and tolerance must be positive")

    # Split wherever the drive leaves the level its run started at
    # A smooth edge starts too slowly to show in the change from one sample to the next.
    runs = []
    first = 0
    for index in range(1, len(drive)):
        if abs(drive[index] - drive[first]) > tolerance:
            runs.append((first, index - 1))
            first = index
    runs.append((first, len(drive) - 1))

    # Keep the runs long enough to be steps, not pieces of an edge, each at its settled end
    return [Step(level=float(drive[last]), first=first, last=last)
            for first, last in runs if time[last] - time[first] >= 0.5 * dwell]


def staircase(steps, supply, tolerance):
    """Index of the top step, after checking that the steps climb from 0 to the supply and fall back to 0."""
    if len(steps) < 3:
        raise MeasureError(f"only {len(steps)} steps found, a staircase up and down needs at least 3")
    levels = np.array([step.level for step in steps])
    top = int(np.argmax(levels))

    # Check the holds at both rails
    if abs(levels[0]) > tolerance or abs(levels[-1]) > tolerance:
        raise MeasureError(f"the staircase starts at {levels[0]:.6g} V and ends at {levels[-1]:.6g} V, not at 0 V")
    if abs(levels[top] - supply) > tolerance:
        raise MeasureError(f"the staircase tops out at {levels[top]:.6g} V, not at VDD = {supply:.6g} V")

    # Check one climb, then one descent
    if not (np.all(np.diff(levels[:top + 1]) > 0) and np.all(np.diff(levels[top:]) < 0)):
        raise MeasureError("the steps do not rise to VDD and then fall back to 0 V")
    return top


def crossings(signal, threshold):
    """Sample indices after which the signal crosses the threshold, and +1 for a rise or -1 for a fall."""
    above = np.asarray(signal, dtype=float) > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    return index, np.where(above[index + 1], 1, -1)


def switching_point(line, pin, threshold, direction, name):
    """The pin voltage where the line crosses the threshold once, in the given direction."""
    index, sense = crossings(line, threshold)
    word = "rise" if direction > 0 else "fall"
    if len(index) == 0:
        raise MeasureError(f"the line does not {word} {name}")
    if len(index) > 1:
        raise MeasureError(f"the line switches {len(index)} times {name}, it must {word} once")
    if sense[0] != direction:
        raise MeasureError(f"the line {'rises' if direction < 0 else 'falls'} {name}, it must {word}")

    # Interpolate the pin voltage to the crossing
    at = int(index[0])
    fraction = (threshold - line[at]) / (line[at + 1] - line[at])
    return float(pin[at] + fraction * (pin[at + 1] - pin[at]))


def departures(io, references):
    """Departure of each reading from the nearer of the (value, full scale) references, in % of that full scale."""
    io = np.asarray(io, dtype=float).ravel()
    values = np.array([value for value, _ in references])
    scales = np.array([scale for _, scale in references])
    if not np.all(scales > 0):
        raise MeasureError("full scales must be positive")
    distance = np.abs(io[:, None] - values[None, :])
    nearer = np.argmin(distance, axis=1)
    return distance[np.arange(len(io)), nearer] / scales[nearer] * 100.0
