"""Tests of the product fits and the DC grid commands."""

import numpy as np
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.fit import gain_ratio, nonlinearity, product_fit, ratio_error_pct
from tests.tables import figures, write_table

K_HIGH = 5000.0
FULL_SCALE_HIGH = 50e-6


def grid(iin_values, ib_values):
    iin, ib = np.meshgrid(iin_values, ib_values, indexing="ij")
    return iin.ravel(), ib.ravel()


def high_grid():
    return grid(np.arange(11) * 10e-6, np.arange(1, 6) * 20e-6)


def index_of(iin, ib, iin_point, ib_point):
    return int(np.flatnonzero(np.isclose(iin, iin_point, atol=1e-12) & np.isclose(ib, ib_point, atol=1e-12))[0])


def test_exact_product_fits_exactly():
    iin, ib = high_grid()
    result = nonlinearity(iin, ib, K_HIGH * iin * ib, FULL_SCALE_HIGH)

    assert result.k == pytest.approx(K_HIGH, rel=1e-12)
    assert result.worst_pct_fs < 1e-9


def test_bump_inside_grid():
    iin, ib = high_grid()
    io = K_HIGH * iin * ib
    io[index_of(iin, ib, 50e-6, 60e-6)] += 0.5e-6

    result = nonlinearity(iin, ib, io, FULL_SCALE_HIGH)

    # Sum of x^2 over the grid is 385e-10 * 220e-10 and x at the bump is 3e-9
    sum_square = 385e-10 * 220e-10
    assert result.k == pytest.approx(K_HIGH + 0.5e-6 * 3e-9 / sum_square, rel=1e-10)
    assert result.worst_pct_fs == pytest.approx(0.5 * (1 - 9e-18 / sum_square) / 50 * 100, rel=1e-9)
    assert (result.iin_at_worst, result.ib_at_worst) == pytest.approx((50e-6, 60e-6))


def test_bump_at_zero_input_leaves_gain():
    iin, ib = high_grid()
    io = K_HIGH * iin * ib
    io[index_of(iin, ib, 0.0, 100e-6)] += 0.5e-6

    result = nonlinearity(iin, ib, io, FULL_SCALE_HIGH)

    assert result.k == pytest.approx(K_HIGH, rel=1e-12)
    assert result.worst_pct_fs == pytest.approx(1.0, rel=1e-9)
    assert (result.iin_at_worst, result.ib_at_worst) == pytest.approx((0.0, 100e-6))


def test_double_output_doubles_figure():
    iin, ib = high_grid()
    io = K_HIGH * iin * ib
    io[index_of(iin, ib, 50e-6, 60e-6)] += 0.5e-6

    single = nonlinearity(iin, ib, io, FULL_SCALE_HIGH)
    double = nonlinearity(iin, ib, 2 * io, FULL_SCALE_HIGH)

    assert double.k == pytest.approx(2 * single.k, rel=1e-12)
    assert double.worst_pct_fs == pytest.approx(2 * single.worst_pct_fs, rel=1e-12)


def test_negative_bump_found_at_same_point():
    iin, ib = high_grid()
    io = K_HIGH * iin * ib
    io[index_of(iin, ib, 50e-6, 60e-6)] -= 0.5e-6

    result = nonlinearity(iin, ib, io, FULL_SCALE_HIGH)

    assert result.worst_pct_fs == pytest.approx(0.5 * (1 - 9e-18 / (385e-10 * 220e-10)) / 50 * 100, rel=1e-9)
    assert (result.iin_at_worst, result.ib_at_worst) == pytest.approx((50e-6, 60e-6))


@pytest.mark.parametrize("first_bump, last_bump, worst_ib", [
    (+0.3e-6, -0.6e-6, 100e-6),
    (-0.6e-6, +0.3e-6, 20e-6),
])
def test_larger_of_two_deviations_wins(first_bump, last_bump, worst_ib):
    iin, ib = high_grid()
    io = K_HIGH * iin * ib
    io[index_of(iin, ib, 0.0, 20e-6)] += first_bump
    io[index_of(iin, ib, 0.0, 100e-6)] += last_bump

    result = nonlinearity(iin, ib, io, FULL_SCALE_HIGH)

    assert result.worst_pct_fs == pytest.approx(1.2, rel=1e-9)
    assert (result.iin_at_worst, result.ib_at_worst) == pytest.approx((0.0, worst_ib))


def test_fit_uses_pin_current_not_programmed():
    programmed, ib = grid(np.arange(11) * 2e-6, np.arange(1, 6) * 4e-6)
    pin = programmed - 0.18e-6
    io = 25000.0 * pin * ib

    on_pin = nonlinearity(pin, ib, io, 10e-6)
    on_programmed = nonlinearity(programmed, ib, io, 10e-6)

    # At zero programmed input, Io is -25000 * 0.18 uA * 20 uA, which is 0.9 % of 10 uA
    assert on_pin.k == pytest.approx(25000.0, rel=1e-12)
    assert on_pin.worst_pct_fs < 1e-9
    assert on_programmed.worst_pct_fs == pytest.approx(0.9, rel=1e-9)
    assert (on_programmed.iin_at_worst, on_programmed.ib_at_worst) == pytest.approx((0.0, 20e-6))


def test_ratio_and_gain_ratio():
    assert ratio_error_pct(5 * K_HIGH * 1.02, K_HIGH, 5) == pytest.approx(2.0, rel=1e-12)
    assert ratio_error_pct(5 * K_HIGH * 0.98, K_HIGH, 5) == pytest.approx(-2.0, rel=1e-12)
    assert gain_ratio(5100.0, K_HIGH) == pytest.approx(1.02, rel=1e-12)


@pytest.mark.parametrize("iin, ib, io", [
    ([], [], []),
    ([1.0, 2.0], [1.0], [1.0, 2.0]),
    ([0.0, 0.0], [1.0, 2.0], [1.0, 2.0]),
])
def test_bad_fit_input_raises(iin, ib, io):
    with pytest.raises(MeasureError):
        product_fit(iin, ib, io)


def test_linearity_cli(tmp_path, capsys):
    iin, ib = high_grid()
    io = K_HIGH * iin * ib
    io[index_of(iin, ib, 0.0, 100e-6)] += 0.5e-6
    path = write_table(tmp_path / "dc.txt", ["v-sweep", "i(vmin)", "i(vmib)", "i(vmout)"],
                       [iin, iin, ib, -io])

    code = main(["linearity", str(path), "--iin", "i(vmin)", "--ib", "I(VMIB)", "--io", "i(vmout)",
                 "--io-sign", "-1", "--full-scale", "50e-6", "--k-nominal", "4000", "--range", "1", "--grid", "11", "5"])
    result = figures(capsys.readouterr().out)

    assert code == 0
    assert result["nl_pct_fs"] == pytest.approx(1.0, rel=1e-6)
    assert result["k"] == pytest.approx(K_HIGH, rel=1e-9)
    assert result["gain_ratio"] == pytest.approx(1.25, rel=1e-9)
    assert result["io_zero_pct_fs"] == pytest.approx(1.0, rel=1e-6)


def test_linearity_cli_needs_zero_input(tmp_path, capsys):
    iin, ib = grid(np.arange(1, 11) * 10e-6, np.arange(1, 6) * 20e-6)
    path = write_table(tmp_path / "dc.txt", ["v-sweep", "i(vmin)", "i(vmib)", "i(vmout)"],
                       [iin, iin, ib, K_HIGH * iin * ib])

    code = main(["linearity", str(path), "--iin", "i(vmin)", "--ib", "i(vmib)", "--io", "i(vmout)",
                 "--range", "1", "--grid", "10", "5"])

    assert code != 0
    assert "Iin runs from 10 to 100 uA" in capsys.readouterr().err


def test_ratio_cli(tmp_path, capsys):
    iin_high, ib_high = high_grid()
    iin_low, ib_low = grid(np.arange(11) * 2e-6, np.arange(1, 6) * 4e-6)
    names = ["v-sweep", "i(vmin)", "i(vmib)", "i(vmout)"]
    high = write_table(tmp_path / "high.txt", names, [iin_high, iin_high, ib_high, K_HIGH * iin_high * ib_high])
    low = write_table(tmp_path / "low.txt", names, [iin_low, iin_low, ib_low, 5 * K_HIGH * 1.02 * iin_low * ib_low])

    code = main(["ratio", str(high), str(low), "--iin", "i(vmin)", "--ib", "i(vmib)", "--io", "i(vmout)",
                 "--design", "5", "--grid", "11", "5"])
    result = figures(capsys.readouterr().out)

    assert code == 0
    assert result["ratio_error_pct"] == pytest.approx(2.0, rel=1e-6)
    assert result["k_high"] == pytest.approx(K_HIGH, rel=1e-9)
    assert result["k_low"] == pytest.approx(25500.0, rel=1e-9)


def sweep_grid(iin_full_scale, ib_low, ib_high):
    """The 21 x 17 grid of the linearity deck, Iin stepped inside IB as ngspice writes it."""
    ib, iin = np.meshgrid(np.linspace(ib_low, ib_high, 17), np.linspace(0, iin_full_scale, 21), indexing="ij")
    return iin.ravel(), ib.ravel()


def write_grid(path, iin, ib, k, rows=None, bump=0.0):
    io = k * iin * ib
    io[index_of(iin, ib, 0.5 * np.max(iin), np.max(ib))] += bump
    table = write_table(path, ["v-sweep", "i(vmin)", "i(vmib)", "i(vmout)"], [iin, iin, ib, io])
    if rows is not None:
        lines = table.read_text().splitlines()
        table.write_text("\n".join(lines[:rows + 1]) + "\n")
    return table


def linearity_command(path):
    return ["linearity", str(path), "--iin", "i(vmin)", "--ib", "i(vmib)", "--io", "i(vmout)",
            "--range", "1", "--grid", "21", "17"]


def test_linearity_of_the_whole_grid(tmp_path, capsys):
    iin, ib = sweep_grid(100e-6, 20e-6, 100e-6)
    path = write_grid(tmp_path / "grid.txt", iin, ib, K_HIGH, bump=0.5e-6)

    assert main(linearity_command(path)) == 0
    result = figures(capsys.readouterr().out)

    # The bump pulls k up by 0.5 uA * 5e-9 over the sum of (Iin IB)^2
    shift = 0.5e-6 * 5e-9 / np.sum((iin * ib) ** 2)
    assert result["k"] == pytest.approx(K_HIGH + shift, rel=1e-9)
    assert result["nl_pct_fs"] == pytest.approx((0.5e-6 - shift * 5e-9) / FULL_SCALE_HIGH * 100, rel=1e-6)


def test_linearity_refuses_a_truncated_grid(tmp_path, capsys):
    iin, ib = sweep_grid(100e-6, 20e-6, 100e-6)
    path = write_grid(tmp_path / "grid.txt", iin, ib, K_HIGH, rows=60)

    assert main(linearity_command(path)) != 0
    captured = capsys.readouterr()
    assert "60 points, the sweep asks for 21 x 17 = 357" in captured.err
    assert "nl_pct_fs" not in captured.out


@pytest.mark.parametrize("iin_full_scale, ib_low, ib_high, named", [
    (95e-6, 20e-6, 100e-6, "Iin runs from 0 to 95 uA"),
    (100e-6, 20e-6, 90e-6, "IB runs from 20 to 90 uA"),
    (100e-6, 25e-6, 100e-6, "IB runs from 25 to 100 uA"),
])
def test_linearity_refuses_a_grid_short_of_its_span(tmp_path, capsys, iin_full_scale, ib_low, ib_high, named):
    iin, ib = sweep_grid(iin_full_scale, ib_low, ib_high)
    path = write_grid(tmp_path / "grid.txt", iin, ib, K_HIGH)

    assert main(linearity_command(path)) != 0
    assert named in capsys.readouterr().err


def ratio_files(tmp_path, high_rows=None, low_rows=None):
    high = write_grid(tmp_path / "high.txt", *sweep_grid(100e-6, 20e-6, 100e-6), K_HIGH, high_rows)
    low = write_grid(tmp_path / "low.txt", *sweep_grid(20e-6, 4e-6, 20e-6), 5 * K_HIGH * 1.02, low_rows)
    return ["ratio", str(high), str(low), "--iin", "i(vmin)", "--ib", "i(vmib)", "--io", "i(vmout)",
            "--design", "5", "--grid", "21", "17"]


def test_ratio_of_whole_grids(tmp_path, capsys):
    assert main(ratio_files(tmp_path)) == 0

    assert figures(capsys.readouterr().out)["ratio_error_pct"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("high_rows, low_rows, named", [(60, None, "high.txt"), (None, 60, "low.txt")])
def test_ratio_refuses_a_truncated_grid(tmp_path, capsys, high_rows, low_rows, named):
    assert main(ratio_files(tmp_path, high_rows, low_rows)) != 0

    captured = capsys.readouterr()
    assert f"{named}: the grid holds 60 points" in captured.err
    assert captured.out == ""


def test_ratio_refuses_ranges_swapped(tmp_path, capsys):
    command = ratio_files(tmp_path)
    command[1], command[2] = command[2], command[1]

    assert main(command) != 0
    assert "Iin runs from 0 to 20 uA, the sweep asks for 0 to 100 uA" in capsys.readouterr().err
