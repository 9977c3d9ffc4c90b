"""DC transfer of the IB transconductor."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.table import read_table

END_SHARE = 0.05
FLAT_SHARE = 0.1


@dataclass
class Transfer:
    fb: np.ndarray
    ib: np.ndarray
    floor: float
    clamp: float
    slope_sign: int

    def fb_at(self, target):
        if not self.floor < target < self.clamp:
            raise MeasureError(
                f"target {target:.6g} A is outside the range ({self.floor:.6g}, {self.clamp:.6g}) A")

        # Take the span from the floor to the clamp, without the saturated ends
        first, last = sorted((int(np.argmin(self.ib)), int(np.argmax(self.ib))))
        flat = 1e-3 * (self.clamp - self.floor)
        inside = np.flatnonzero((self.ib[first:last + 1] > self.floor + flat) & (self.ib[first:last + 1] < self.clamp - flat))
        if len(inside) < 2:
            raise MeasureError("fewer than two points between the floor and the clamp")
        first, last = first + inside[0] - 1, first + inside[-1] + 1
        fb = self.fb[first:last + 1]
        ib = self.ib[first:last + 1]

        step = np.diff(ib)
        if not (np.all(step > 0) or np.all(step < 0)):
            raise MeasureError(
                f"IB is not monotonic between FB {fb[0]:.6g} V and {fb[-1]:.6g} V")

        # Interpolate FB against IB, which np.interp needs rising
        if step[0] < 0:
            fb, ib = fb[::-1], ib[::-1]
        return float(np.interp(target, ib, fb))


def transfer(fb, ib):
    """IB against a rising FB, with the floor and the clamp that IB flattens to at the two ends of the sweep."""
    fb = np.asarray(fb, dtype=float).ravel()
    ib = np.asarray(ib, dtype=float).ravel()
    if len(fb) != len(ib):
        raise MeasureError(f"unequal lengths: fb {len(fb)}, ib {len(ib)}")
    if len(fb) < 3:
        raise MeasureError(f"too few points for a transfer ({len(fb)})")
    if np.any(np.diff(fb) <= 0):
        raise MeasureError("FB is not strictly increasing")

    floor = float(np.min(ib))
    clamp = float(np.max(ib))
    if clamp <= floor:
        raise MeasureError(f"IB is flat at {floor:.6g} A")

    # Fit the slope over the middle half of the swing
    low = floor + 0.25 * (clamp - floor)
    high = floor + 0.75 * (clamp - floor)
    middle = (ib >= low) & (ib <= high)
    if np.count_nonzero(middle) < 2:
        raise MeasureError("fewer than two points between 25 % and 75 % of the IB swing")
    slope = np.polyfit(fb[middle], ib[middle], 1)[0]
    if slope == 0:
        raise MeasureError("IB has zero slope in the middle of its swing")

    # Report a floor and a clamp only where IB has flattened at that end of the sweep
    reach = END_SHARE * (fb[-1] - fb[0])
    ends = [fb <= fb[0] + reach, fb >= fb[-1] - reach]
    for end in ends:
        if np.count_nonzero(end) < 3:
            raise MeasureError(f"fewer than three points in the last {END_SHARE * 100:g} % of the FB sweep")
    low_end, high_end = sorted(ends, key=lambda end: float(np.mean(ib[end])))
    for name, end in (("floor", low_end), ("clamp", high_end)):
        tilt = abs(np.polyfit(fb[end], ib[end], 1)[0] / slope)
        if tilt > FLAT_SHARE:
            raise MeasureError(
                f"no {name}: IB has not flattened at FB {fb[end][0]:.4g} to {fb[end][-1]:.4g} V, where its slope "
                f"is {tilt * 100:.3g} % of the mid-swing slope")

    return Transfer(fb=fb, ib=ib, floor=floor, clamp=clamp, slope_sign=1 if slope > 0 else -1)


def covers(result, low, high):
    return result.floor < low and result.clamp > high


def span(result, low, high):
    """FB distance between the points where IB is low and high."""
    return abs(result.fb_at(low) - result.fb_at(high))


def margins(result, low, high):
    """How far the floor lies under low and the clamp over high, in % of each."""
    return (low - result.floor) / low * 100.0, (result.clamp - high) / high * 100.0


def read_sweeps(paths, fb_name, names):
    """FB and the named columns of one or more sweeps, joined in order of rising FB.

    A sweep is run up and down from the middle, since an operating point at either end can fail
    to converge. The point where two sweeps meet is kept once.
    """
    tables = [read_table(path, [fb_name, *names]) for path in paths]
    for path, table in zip(paths, tables):
        step = np.diff(table[fb_name])
        if not (np.all(step > 0) or np.all(step < 0)):
            raise MeasureError(f"{path}: FB is not strictly monotonic within the sweep")
    fb = np.concatenate([table[fb_name] for table in tables])
    order = np.argsort(fb, kind="stable")
    keep = np.concatenate([[True], np.diff(fb[order]) > 0])
    return fb[order][keep], {name: np.concatenate([table[name] for table in tables])[order][keep] for name in names}
