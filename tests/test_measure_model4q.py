"""Tests of the four-quadrant conveyor model fit."""

import numpy as np
import pytest

from measure import MeasureError
from measure.model import same_points
from measure.model4q import PIN_COLUMNS, TERMS, VOLTAGE_COLUMNS, Surface, fit_surface, fit_table
from measure.ranges import HIGH4Q, LOW4Q
from tests.tables import write_table

FULL_SCALE = 100e-6
MID = 65e-6
SWING = 35e-6
OUTPUT_FULL_SCALE = 35e-6
KNOWN = Surface(k=5352.0, px=-0.0017, pxx=0.0039, pyy=-0.042, ap=-0.064e-6, bp=0.011e-6, an=0.092e-6,
                bn=-0.098e-6, iin_full_scale=FULL_SCALE, ib_full_scale=FULL_SCALE)


def grid(columns=11, rows=5):
    iin, swing = np.meshgrid(np.linspace(-1, 1, columns) * FULL_SCALE, np.linspace(-1, 1, rows) * SWING,
                             indexing="ij")
    iin, swing = iin.ravel(), swing.ravel()
    return iin, MID + swing, MID - swing


def pin_table(path, surface=KNOWN):
    iin, ibp, ibn = grid()
    vmid = np.full_like(iin, 1.65)
    columns = [iin, ibp, ibn, surface.evaluate(iin, ibp, ibn),
               vmid + 703.0 * iin, vmid, 1.58 + 1700.0 * ibp, 1.52 + 1900.0 * ibn]
    return write_table(path, PIN_COLUMNS + VOLTAGE_COLUMNS, columns)


def test_product_has_the_sign_of_iin_and_of_ibp_less_ibn():
    plain = Surface(5000.0, 0, 0, 0, 0, 0, 0, 0, FULL_SCALE, FULL_SCALE)

    assert plain.evaluate(50e-6, 100e-6, 30e-6) == pytest.approx(17.5e-6, rel=1e-12)
    assert plain.evaluate(-50e-6, 100e-6, 30e-6) == pytest.approx(-17.5e-6, rel=1e-12)
    assert plain.evaluate(50e-6, 30e-6, 100e-6) == pytest.approx(-17.5e-6, rel=1e-12)
    assert plain.evaluate(50e-6, 65e-6, 65e-6) == 0.0


def test_offsets_of_the_two_cores_take_their_own_pins():
    offset_p = Surface(5000.0, 0, 0, 0, 1e-6, 0, 0, 0, FULL_SCALE, FULL_SCALE)
    offset_n = Surface(5000.0, 0, 0, 0, 0, 0, 1e-6, 0, FULL_SCALE, FULL_SCALE)

    assert offset_p.evaluate(0.0, 80e-6, 50e-6) == pytest.approx(0.8e-6, rel=1e-12)
    assert offset_n.evaluate(0.0, 80e-6, 50e-6) == pytest.approx(-0.5e-6, rel=1e-12)


def test_known_surface_is_recovered():
    iin, ibp, ibn = grid()
    fitted = fit_surface(iin, ibp, ibn, KNOWN.evaluate(iin, ibp, ibn), FULL_SCALE, FULL_SCALE)

    for name in TERMS:
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=1e-6), name


def test_fitted_surface_predicts_points_between_the_fitted_ones():
    iin, ibp, ibn = grid()
    fitted = fit_surface(iin, ibp, ibn, KNOWN.evaluate(iin, ibp, ibn), FULL_SCALE, FULL_SCALE)
    between = grid(21, 17)

    error = np.max(np.abs(fitted.evaluate(*between) - KNOWN.evaluate(*between))) / OUTPUT_FULL_SCALE * 100
    assert error < 1e-8


def test_odd_compression_in_iin_goes_to_the_even_term():
    iin, ibp, ibn = grid()
    x = iin / FULL_SCALE
    io = 5000.0 * iin * (ibp - ibn) * (1.0 - 0.01 * x * x)
    fitted = fit_surface(iin, ibp, ibn, io, FULL_SCALE, FULL_SCALE)

    assert fitted.pxx == pytest.approx(-0.01, rel=1e-6)
    assert fitted.px == pytest.approx(0.0, abs=1e-9)
    assert fitted.k == pytest.approx(5000.0, rel=1e-9)


def test_offset_signs_are_kept():
    iin, ibp, ibn = grid()
    io = 5000.0 * iin * (ibp - ibn) + 1e-6 * ibp / FULL_SCALE - 0.5e-6 * ibn / FULL_SCALE
    fitted = fit_surface(iin, ibp, ibn, io, FULL_SCALE, FULL_SCALE)

    assert fitted.ap == pytest.approx(1e-6, rel=1e-6)
    assert fitted.an == pytest.approx(0.5e-6, rel=1e-6)
    assert fitted.offset(MID, MID) == pytest.approx(0.5e-6 * MID / FULL_SCALE, rel=1e-6)


def test_gain_leaves_out_the_offset():
    iin, ibp, ibn = grid()
    shifted = Surface(5000.0, 0, 0, 0, 3e-6, 1e-6, -2e-6, 0.5e-6, FULL_SCALE, FULL_SCALE)

    assert shifted.gain(iin, ibp, ibn) == pytest.approx(5000.0, rel=1e-12)
    assert Surface(4000.0, 0, 0, 0, 0, 0, 0, 0, FULL_SCALE, FULL_SCALE).gain(iin, ibp, ibn) == pytest.approx(4000.0)


@pytest.mark.parametrize("case", ["no_zero_input", "positive_iin_only", "positive_swing_only", "nan", "lengths",
                                  "negative_gain", "scale"])
def test_bad_grids_fail(case):
    iin, ibp, ibn = grid()
    keep = {"no_zero_input": iin != 0, "positive_iin_only": iin >= 0, "positive_swing_only": ibp >= ibn}.get(case)
    if keep is not None:
        iin, ibp, ibn = iin[keep], ibp[keep], ibn[keep]
    io = KNOWN.evaluate(iin, ibp, ibn)
    scale = FULL_SCALE
    if case == "nan":
        io[7] = np.nan
    elif case == "lengths":
        io = io[:-1]
    elif case == "negative_gain":
        io = -io
    elif case == "scale":
        scale = 0.0
    with pytest.raises(MeasureError):
        fit_surface(iin, ibp, ibn, io, scale, FULL_SCALE)


def test_table_fit_recovers_surface_and_pins(tmp_path):
    fit = fit_table(pin_table(tmp_path / "fit.txt"), FULL_SCALE, FULL_SCALE, OUTPUT_FULL_SCALE)

    assert fit.surface.k == pytest.approx(KNOWN.k, rel=1e-9)
    assert fit.residual_pct_fs < 1e-8
    assert fit.rin_ohm == pytest.approx(703.0, rel=1e-6)
    assert (fit.vibp_v, fit.ribp_ohm) == pytest.approx((1.58, 1700.0), rel=1e-6)
    assert (fit.vibn_v, fit.ribn_ohm) == pytest.approx((1.52, 1900.0), rel=1e-6)
    assert fit.gain == pytest.approx(KNOWN.gain(*grid()), rel=1e-12)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        fit_table(tmp_path / "absent.txt", FULL_SCALE, FULL_SCALE, OUTPUT_FULL_SCALE)


def test_garbled_table_fails(tmp_path):
    path = pin_table(tmp_path / "fit.txt")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        fit_table(path, FULL_SCALE, FULL_SCALE, OUTPUT_FULL_SCALE)


def test_table_without_the_ibn_pin_fails(tmp_path):
    iin, ibp, ibn = grid()
    names = [name for name in PIN_COLUMNS + VOLTAGE_COLUMNS if name != "v(ibn)"]
    columns = [iin, ibp, ibn, KNOWN.evaluate(iin, ibp, ibn), 1.65 + 703.0 * iin, np.full_like(iin, 1.65),
               1.58 + 1700.0 * ibp]
    path = write_table(tmp_path / "fit.txt", names, columns)
    with pytest.raises(MeasureError, match="no column"):
        fit_table(path, FULL_SCALE, FULL_SCALE, OUTPUT_FULL_SCALE)


def test_full_scale_of_each_range():
    assert HIGH4Q.full_scale == pytest.approx(35e-6, rel=1e-12)
    assert LOW4Q.full_scale == pytest.approx(7e-6, rel=1e-12)
    assert HIGH4Q.ib_mid + HIGH4Q.ib_swing == pytest.approx(HIGH4Q.one_quadrant.ib_high)
    assert LOW4Q.ib_mid - LOW4Q.ib_swing >= LOW4Q.one_quadrant.ib_low


def test_same_points_checks_every_input_column():
    iin, ibp, ibn = grid()
    model = dict(zip(PIN_COLUMNS[:3], (iin, ibp, ibn)))
    same_points(model, dict(zip(PIN_COLUMNS[:3], (iin + 1e-8, ibp, ibn))), 1e-7, "high range", PIN_COLUMNS[:3])

    with pytest.raises(MeasureError, match="i\\(vibn_sense\\)"):
        same_points(model, dict(zip(PIN_COLUMNS[:3], (iin, ibp, ibn[::-1]))), 1e-7, "high range", PIN_COLUMNS[:3])
