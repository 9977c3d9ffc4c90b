"""Ranges of the multiplier."""

from dataclasses import dataclass

from measure import MeasureError


@dataclass(frozen=True)
class Range:
    name: str
    iin_full_scale: float
    ib_low: float
    ib_high: float
    full_scale: float
    k_nominal: float


HIGH = Range("high", 100e-6, 20e-6, 100e-6, 50e-6, 5000.0)
LOW = Range("low", 20e-6, 4e-6, 20e-6, 10e-6, 25000.0)
DESIGN_RATIO = LOW.k_nominal / HIGH.k_nominal


def select(flag):
    """The range that a bench's high_range parameter (1 or 0) selects."""
    text = str(flag).strip().lower()
    if text in ("1", "1.0", "high"):
        return HIGH
    if text in ("0", "0.0", "low"):
        return LOW
    raise MeasureError(f"high_range must be 1 or 0, not {flag!r}")


@dataclass(frozen=True)
class FourQuadrantRange:
    """A range of the four-quadrant version, with IBP = I_mid + d and IBN = I_mid - d, |d| up to ib_swing."""

    one_quadrant: Range
    ib_mid: float
    ib_swing: float

    @property
    def name(self):
        return self.one_quadrant.name

    @property
    def iin_full_scale(self):
        return self.one_quadrant.iin_full_scale

    @property
    def ib_full_scale(self):
        return self.one_quadrant.ib_high

    @property
    def full_scale(self):
        """FS4, the design output at full-scale Iin and IBP - IBN = 2 ib_swing."""
        return self.one_quadrant.k_nominal * self.iin_full_scale * 2.0 * self.ib_swing


# I_mid is the transconductor's own at FB = VREF, so each IB stays within its one-quadrant span
HIGH4Q = FourQuadrantRange(HIGH, 65e-6, 35e-6)
LOW4Q = FourQuadrantRange(LOW, 13e-6, 7e-6)
