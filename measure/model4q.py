"""Fitted surface and pins of the four-quadrant conveyor model."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.fit import product_fit
from measure.model import finite_vectors, fit_line, guarded_root, worst_difference_pct
from measure.table import read_table

PIN_COLUMNS = ["i(vin_sense)", "i(vibp_sense)", "i(vibn_sense)", "i(vout_sense)"]
VOLTAGE_COLUMNS = ["v(iin)", "v(vmid)", "v(ibp)", "v(ibn)"]
TERMS = ["k", "px", "pxx", "pyy", "ap", "bp", "an", "bn"]


@dataclass(frozen=True)
class Surface:
    """Io = f(Iin, IBP) - f(Iin, IBN), f = k Iin IB (1 + px x + pxx x^2 + pyy y^2) + a y + b sqrt(y).

    x = Iin/Iin,FS is signed and y = IB/IB,FS. The product terms are shared by the two cores, and
    each core has its own offset terms (ap, bp on IBP, an, bn on IBN).
    """

    k: float
    px: float
    pxx: float
    pyy: float
    ap: float
    bp: float
    an: float
    bn: float
    iin_full_scale: float
    ib_full_scale: float

    def product(self, iin, ib):
        """One core's product without its offset."""
        iin = np.asarray(iin, dtype=float)
        ib = np.asarray(ib, dtype=float)
        x = iin / self.iin_full_scale
        y = ib / self.ib_full_scale
        return self.k * iin * ib * (1.0 + self.px * x + self.pxx * x * x + self.pyy * y * y)

    def offset(self, ibp, ibn):
        """Output at Iin = 0, the P core's offset less the N core's."""
        yp = np.asarray(ibp, dtype=float) / self.ib_full_scale
        yn = np.asarray(ibn, dtype=float) / self.ib_full_scale
        return self.ap * yp + self.bp * guarded_root(yp) - self.an * yn - self.bn * guarded_root(yn)

    def evaluate(self, iin, ibp, ibn):
        return self.product(iin, ibp) - self.product(iin, ibn) + self.offset(ibp, ibn)

    def gain(self, iin, ibp, ibn):
        """Best-fit k of the product part alone against Iin (IBP - IBN) over the given points."""
        iin, ibp, ibn = (np.asarray(values, dtype=float).ravel() for values in (iin, ibp, ibn))
        return product_fit(iin, ibp - ibn, self.product(iin, ibp) - self.product(iin, ibn))


def fit_surface(iin, ibp, ibn, io, iin_full_scale, ib_full_scale):
    """Least-squares fit of the eight-term surface to a DC grid of signed Iin and IBP - IBN."""
    if not (iin_full_scale > 0 and ib_full_scale > 0):
        raise MeasureError(f"full scales must be positive, got {iin_full_scale} and {ib_full_scale}")
    iin, ibp, ibn, io = finite_vectors(iin=iin, ibp=ibp, ibn=ibn, io=io)
    x = iin / iin_full_scale
    yp = ibp / ib_full_scale
    yn = ibn / ib_full_scale
    swing = ibp - ibn

    # Check that the grid spans both signs of both inputs and holds Iin = 0
    for name, values in (("Iin", x), ("IBP - IBN", swing / ib_full_scale)):
        levels = np.unique(np.round(values, 3))
        if len(levels) < 3 or not (levels[0] < 0 < levels[-1]):
            raise MeasureError(f"the grid needs at least three levels of {name}, of both signs")
    if not np.any(np.abs(x) < 1e-3):
        raise MeasureError("the grid holds no point at Iin = 0, so the offsets are not fitted")

    # Solve with every column scaled to unit size
    product = iin * swing
    cube = iin * (ibp**3 - ibn**3) / ib_full_scale**2
    basis = np.column_stack([product, product * x, product * x * x, cube,
                             yp, guarded_root(yp), -yn, -guarded_root(yn)])
    size = np.max(np.abs(basis), axis=0)
    if np.any(size == 0.0):
        raise MeasureError("a term of the surface is zero at every point")
    solution, _, rank, _ = np.linalg.lstsq(basis / size, io, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError(f"the grid determines only {rank} of the {basis.shape[1]} terms")

    c0, c1, c2, c3, ap, bp, an, bn = solution / size
    if not c0 > 0:
        raise MeasureError(f"fitted gain {c0:.6g} is not positive")
    return Surface(k=float(c0), px=float(c1 / c0), pxx=float(c2 / c0), pyy=float(c3 / c0),
                   ap=float(ap), bp=float(bp), an=float(an), bn=float(bn),
                   iin_full_scale=float(iin_full_scale), ib_full_scale=float(ib_full_scale))


@dataclass(frozen=True)
class RangeFit:
    surface: Surface
    gain: float
    residual_pct_fs: float
    rin_ohm: float
    vibp_v: float
    ribp_ohm: float
    vibn_v: float
    ribn_ohm: float


def fit_table(path, iin_full_scale, ib_full_scale, full_scale):
    """Surface and pins of one range from a DC grid table of pin currents and voltages."""
    table = read_table(path, PIN_COLUMNS + VOLTAGE_COLUMNS)
    iin, ibp, ibn, io = (table[column] for column in PIN_COLUMNS)
    surface = fit_surface(iin, ibp, ibn, io, iin_full_scale, ib_full_scale)
    residual = worst_difference_pct(surface.evaluate(iin, ibp, ibn), io, full_scale)

    # Fit the input pin over the points that carry current, of either sign
    driven = np.abs(iin) > 0.05 * iin_full_scale
    if np.count_nonzero(driven) < 2:
        raise MeasureError(f"{path}: fewer than two points with |Iin| above 5 % of full scale")
    _, rin = fit_line(iin[driven], table["v(iin)"][driven] - table["v(vmid)"][driven])
    vibp, ribp = fit_line(ibp, table["v(ibp)"])
    vibn, ribn = fit_line(ibn, table["v(ibn)"])
    return RangeFit(surface, surface.gain(iin, ibp, ibn), residual, rin, vibp, ribp, vibn, ribn)
