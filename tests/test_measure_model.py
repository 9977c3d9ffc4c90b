"""Tests of the conveyor model fit."""

import numpy as np
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.model import (PIN_COLUMNS, VOLTAGE_COLUMNS, Surface, corner_frequency, fit_line, fit_surface,
                           fit_table, guarded_root, reference_gain, same_points, worst_difference_pct)
from tests.tables import figures

FULL_SCALE = 100e-6
OUTPUT_FULL_SCALE = 50e-6
KNOWN = Surface(k=5093.0, p1=-0.031, p2=0.002, p3=0.033, ib_offset=1.0e-6, a=0.3e-6, b=-0.2e-6,
                iin_full_scale=FULL_SCALE, ib_full_scale=FULL_SCALE)


def fit_grid(columns=11, rows=5):
    iin, ib = np.meshgrid(np.linspace(0, 1, columns) * FULL_SCALE, np.linspace(0.2, 1, rows) * FULL_SCALE,
                          indexing="ij")
    return iin.ravel(), ib.ravel()


def write_table(path, names, columns):
    lines = [" ".join(f"{name:<22}" for name in names)]
    lines += [" ".join(f"{value: .14e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def pin_table(path, surface=KNOWN):
    iin, ib = fit_grid()
    io = surface.evaluate(iin, ib)
    vmid = np.full_like(iin, 1.65)
    columns = [iin, ib, io, vmid + 780.0 * iin, vmid, 1.4 + 1800.0 * ib]
    return write_table(path, PIN_COLUMNS + VOLTAGE_COLUMNS, columns)


def test_known_surface_is_recovered():
    iin, ib = fit_grid()
    fitted = fit_surface(iin, ib, KNOWN.evaluate(iin, ib), FULL_SCALE, FULL_SCALE)

    assert fitted.k == pytest.approx(KNOWN.k, rel=1e-9)
    for name in ("p1", "p2", "p3", "ib_offset", "a", "b"):
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=1e-6), name


def test_fitted_surface_predicts_points_between_the_fitted_ones():
    iin, ib = fit_grid()
    fitted = fit_surface(iin, ib, KNOWN.evaluate(iin, ib), FULL_SCALE, FULL_SCALE)
    between_iin, between_ib = np.meshgrid(np.linspace(0, 1, 21) * FULL_SCALE, np.linspace(0.2, 1, 17) * FULL_SCALE)

    error = worst_difference_pct(fitted.evaluate(between_iin, between_ib), KNOWN.evaluate(between_iin, between_ib),
                                 OUTPUT_FULL_SCALE)
    assert error < 1e-8


def test_offset_proportional_to_tail_current_is_fitted_within_limit():
    # 2 % FS offset at full-scale IB, beside a cubic in Iin that the surface cannot follow
    iin, ib = fit_grid()
    x = iin / FULL_SCALE
    offset = 0.02 * OUTPUT_FULL_SCALE * ib / FULL_SCALE
    io = 5000.0 * iin * ib * (1.0 - 0.002 * x**3) + offset
    fitted = fit_surface(iin, ib, io, FULL_SCALE, FULL_SCALE)

    levels = np.linspace(0.2, 1, 5) * FULL_SCALE
    miss = np.abs(fitted.offset(levels) - 0.02 * OUTPUT_FULL_SCALE * levels / FULL_SCALE)
    assert np.max(miss) / OUTPUT_FULL_SCALE * 100 < 0.05


def test_offset_sign_is_kept():
    iin, ib = fit_grid()
    io = 5000.0 * iin * ib - 1e-6 * ib / FULL_SCALE
    fitted = fit_surface(iin, ib, io, FULL_SCALE, FULL_SCALE)

    assert fitted.a == pytest.approx(-1e-6, rel=1e-6)
    assert fitted.offset(FULL_SCALE) == pytest.approx(-1e-6, rel=1e-6)


def test_gain_leaves_out_the_offset():
    iin, ib = fit_grid()
    plain = Surface(5000.0, 0, 0, 0, 0, 0, 0, FULL_SCALE, FULL_SCALE)
    shifted = Surface(5000.0, 0, 0, 0, 0, 3e-6, 1e-6, FULL_SCALE, FULL_SCALE)

    assert plain.gain(iin, ib) == pytest.approx(5000.0, rel=1e-12)
    assert shifted.gain(iin, ib) == pytest.approx(5000.0, rel=1e-12)
    assert Surface(4000.0, 0, 0, 0, 0, 0, 0, FULL_SCALE, FULL_SCALE).gain(iin, ib) == pytest.approx(4000.0)


def test_guarded_root_follows_sqrt_and_stays_finite():
    y = np.linspace(0.2, 1.0, 9)
    assert guarded_root(y) == pytest.approx(np.sqrt(y), rel=1e-5)
    assert np.all(np.isfinite(guarded_root(np.array([0.0, -1e-3, -1.0]))))
    assert guarded_root(-1.0) < guarded_root(0.0) < guarded_root(1e-3)


@pytest.mark.parametrize("case", ["no_zero_input", "two_ib_levels", "nan", "lengths", "negative_gain", "scale"])
def test_bad_grids_fail(case):
    iin, ib = fit_grid()
    io = KNOWN.evaluate(iin, ib)
    scale = FULL_SCALE
    if case == "no_zero_input":
        keep = iin > 0
        iin, ib, io = iin[keep], ib[keep], io[keep]
    elif case == "two_ib_levels":
        keep = ib < 0.5 * FULL_SCALE
        iin, ib, io = iin[keep], ib[keep], io[keep]
    elif case == "nan":
        io[7] = np.nan
    elif case == "lengths":
        io = io[:-1]
    elif case == "negative_gain":
        io = -io
    elif case == "scale":
        scale = 0.0
    with pytest.raises(MeasureError):
        fit_surface(iin, ib, io, scale, FULL_SCALE)


def test_table_fit_recovers_surface_and_pins(tmp_path):
    fit = fit_table(pin_table(tmp_path / "fit.txt"), FULL_SCALE, FULL_SCALE, OUTPUT_FULL_SCALE)

    assert fit.surface.k == pytest.approx(KNOWN.k, rel=1e-9)
    assert fit.residual_pct_fs < 1e-8
    assert fit.rin_ohm == pytest.approx(780.0, rel=1e-6)
    assert (fit.vib_v, fit.rib_ohm) == pytest.approx((1.4, 1800.0), rel=1e-6)
    assert fit.gain == pytest.approx(KNOWN.gain(*fit_grid()), rel=1e-12)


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


def test_table_without_voltages_fails(tmp_path):
    iin, ib = fit_grid()
    path = write_table(tmp_path / "fit.txt", PIN_COLUMNS, [iin, ib, KNOWN.evaluate(iin, ib)])
    with pytest.raises(MeasureError, match="no column"):
        fit_table(path, FULL_SCALE, FULL_SCALE, OUTPUT_FULL_SCALE)


def test_line_fit():
    current = np.linspace(20e-6, 100e-6, 5)
    assert fit_line(current, 1.4 + 1800.0 * current) == pytest.approx((1.4, 1800.0), rel=1e-9)
    with pytest.raises(MeasureError):
        fit_line(np.full(5, 50e-6), np.linspace(1, 2, 5))
    with pytest.raises(MeasureError):
        fit_line(current, 1.4 - 1800.0 * current)


SWEEP = np.logspace(1, 9, 321)


def first_order(frequency, pole):
    return 5.0 / (1.0 + 1j * frequency / pole)


def droop(frequency, zero, pole):
    """A pole-zero pair that lowers the gain by pole/zero between them."""
    return (1.0 + 1j * frequency / zero) / (1.0 + 1j * frequency / pole)


def test_corner_of_a_single_pole():
    assert corner_frequency(SWEEP, np.abs(first_order(SWEEP, 2.5e6)), 100.0) == pytest.approx(2.5e6, rel=2e-3)
    assert corner_frequency(SWEEP, np.abs(first_order(SWEEP, 1.25e6)), 100.0) == pytest.approx(1.25e6, rel=2e-3)


def test_corner_takes_the_first_crossing():
    gain = np.abs(first_order(SWEEP, 2e6))
    gain[SWEEP > 1e8] = 5.0
    assert corner_frequency(SWEEP, gain, 100.0) == pytest.approx(2e6, rel=2e-3)


def test_droop_above_the_reference_counts():
    # 2 dB of droop near 3 kHz leaves 1 dB for the pole; a reference above the droop would read about 2 MHz
    ratio = 10 ** (-2 / 20)
    gain = np.abs(first_order(SWEEP, 2e6) * droop(SWEEP, 3e3 / ratio, 3e3))
    corner = corner_frequency(SWEEP, gain, 100.0)

    assert reference_gain(SWEEP, gain, 100.0) == pytest.approx(5.0, rel=1e-3)
    assert corner == pytest.approx(2e6 * np.sqrt(2 * ratio**2 - 1), rel=5e-3)
    assert corner < 1.1e6


def test_droop_under_the_reference_fails():
    gain = np.abs(first_order(SWEEP, 2e6) * droop(SWEEP, 50.0, 30.0))

    with pytest.raises(MeasureError, match="decade under"):
        corner_frequency(SWEEP, gain, 100.0)


def test_sweep_that_starts_at_the_reference_fails():
    frequency = np.logspace(2, 9, 281)

    with pytest.raises(MeasureError, match="start a decade under"):
        corner_frequency(frequency, np.abs(first_order(frequency, 2e6)), 100.0)


@pytest.mark.parametrize("case", ["flat", "decreasing_frequency", "zero", "short"])
def test_bad_sweeps_fail(case):
    frequency = SWEEP
    gain = np.abs(first_order(frequency, 2e6))
    if case == "flat":
        gain = np.full_like(frequency, 5.0)
    elif case == "decreasing_frequency":
        frequency = frequency[::-1]
    elif case == "zero":
        gain[0] = 0.0
    elif case == "short":
        frequency, gain = frequency[:1], gain[:1]
    with pytest.raises(MeasureError):
        corner_frequency(frequency, gain, 100.0)


def test_worst_difference_in_both_orders():
    base = np.zeros(5)
    early = base.copy()
    early[1], early[3] = 2e-6, -0.5e-6
    late = base.copy()
    late[1], late[3] = -0.5e-6, 2e-6

    assert worst_difference_pct(early, base, OUTPUT_FULL_SCALE) == pytest.approx(4.0)
    assert worst_difference_pct(late, base, OUTPUT_FULL_SCALE) == pytest.approx(4.0)
    assert worst_difference_pct(base, early, OUTPUT_FULL_SCALE) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        worst_difference_pct(base, base[:-1], OUTPUT_FULL_SCALE)


def test_same_points_accepts_one_grid_and_refuses_another():
    iin, ib = fit_grid()
    model = {PIN_COLUMNS[0]: iin, PIN_COLUMNS[1]: ib}
    same_points(model, {PIN_COLUMNS[0]: iin + 1e-8, PIN_COLUMNS[1]: ib}, 1e-7, "high range")

    with pytest.raises(MeasureError, match="high range.*i\\(vib_sense\\)"):
        same_points(model, {PIN_COLUMNS[0]: iin, PIN_COLUMNS[1]: ib[::-1]}, 1e-7, "high range")
    with pytest.raises(MeasureError, match="differ in length"):
        same_points(model, {PIN_COLUMNS[0]: iin[:-1], PIN_COLUMNS[1]: ib[:-1]}, 1e-7, "high range")


def write_sweep(path, gain):
    return write_table(path, ["frequency", "gain"], [SWEEP, gain])


def test_bandwidth_command(tmp_path, capsys):
    path = write_sweep(tmp_path / "bandwidth.txt", np.abs(first_order(SWEEP, 2.5e6)))

    assert main(["bandwidth", str(path), "--gain", "gain", "--reference", "100"]) == 0
    printed = figures(capsys.readouterr().out)

    assert printed["f3db_mhz"] == pytest.approx(2.5, rel=2e-3)
    assert printed["f3db_hz"] == pytest.approx(2.5e6, rel=2e-3)
    assert printed["gain_low"] == pytest.approx(5.0, rel=1e-6)


def test_bandwidth_command_fails_on_a_droop_under_the_reference(tmp_path, capsys):
    path = write_sweep(tmp_path / "bandwidth.txt", np.abs(first_order(SWEEP, 2.5e6) * droop(SWEEP, 50.0, 30.0)))

    assert main(["bandwidth", str(path), "--gain", "gain", "--reference", "100"]) != 0
    captured = capsys.readouterr()
    assert "decade under" in captured.err
    assert captured.out == ""


def test_bandwidth_command_fails_on_a_garbled_table(tmp_path, capsys):
    path = write_sweep(tmp_path / "bandwidth.txt", np.abs(first_order(SWEEP, 2.5e6)))
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:15]
    path.write_text("\n".join(lines) + "\n")

    assert main(["bandwidth", str(path), "--gain", "gain", "--reference", "100"]) != 0
    assert "fields" in capsys.readouterr().err
