"""Figures of the four-quadrant product k*Iin*(IBP - IBN)."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.fit import check_grid, product_fit

# A point belongs to a line of the grid within this share of the swept span
LINE_TOLERANCE = 0.01


@dataclass
class Grid:
    k: float
    nl_pct_fs4: float
    quadrants_right: int
    feedthrough_x_pct_fs4: float
    feedthrough_y_pct_fs4: float


def line(values, level, span):
    chosen = np.abs(values - level) <= LINE_TOLERANCE * span
    if not np.any(chosen):
        raise MeasureError(f"no point at {level * 1e6:.4g} uA within {LINE_TOLERANCE:.0%} of the span")
    return chosen


def change(x, io, full_scale):
    """Largest change of Io from its reading at x = 0 along a line, signed, in % of full scale."""
    x, io = np.asarray(x, dtype=float), np.asarray(io, dtype=float)
    if len(x) != len(io) or len(x) < 3:
        raise MeasureError(f"a line needs at least three points of x and Io, got {len(x)} and {len(io)}")
    if not (np.min(x) < 0 < np.max(x)):
        raise MeasureError("the line does not cross zero")
    zero = int(np.argmin(np.abs(x)))
    moved = io - io[zero]
    worst = int(np.argmax(np.abs(moved)))
    return float(moved[worst]) / full_scale * 100.0


def grid(iin, ibp, ibn, io, chosen, levels):
    """nl4q, the quadrants and the feedthroughs over a signed grid of Iin and IBP - IBN."""
    iin, ibp, ibn, io = (np.asarray(values, dtype=float).ravel() for values in (iin, ibp, ibn, io))
    if not (len(iin) == len(ibp) == len(ibn) == len(io)):
        raise MeasureError(f"unequal lengths: iin {len(iin)}, ibp {len(ibp)}, ibn {len(ibn)}, io {len(io)}")
    difference = ibp - ibn
    iin_span, difference_span = chosen.iin_full_scale, 2.0 * chosen.ib_swing
    check_grid(iin, difference, levels, (-iin_span, iin_span), (-difference_span, difference_span))
    full_scale = chosen.full_scale

    # Fit the product and find the largest residual; a wrong sign shows in the quadrants
    k = product_fit(iin, difference, io)
    nl = float(np.max(np.abs(io - k * iin * difference))) / full_scale * 100.0

    # Compare the sign of Io at the four corners with the product's
    right = 0
    for iin_end in (-iin_span, iin_span):
        for difference_end in (-difference_span, difference_span):
            corner = line(iin, iin_end, iin_span) & line(difference, difference_end, difference_span)
            right += int(np.all(np.sign(io[corner]) == np.sign(iin_end * difference_end)))

    # Read Io along IBP = IBN and along Iin = 0
    along_x = line(difference, 0.0, difference_span)
    along_y = line(iin, 0.0, iin_span)
    return Grid(k=k, nl_pct_fs4=nl, quadrants_right=right,
                feedthrough_x_pct_fs4=change(iin[along_x], io[along_x], full_scale),
                feedthrough_y_pct_fs4=change(difference[along_y], io[along_y], full_scale))
