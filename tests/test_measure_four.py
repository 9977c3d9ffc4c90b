"""Tests of the four-quadrant grid and feedthrough figures."""

import numpy as np
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.four import change, grid
from measure.ranges import HIGH4Q, LOW4Q
from tests.tables import figures, write_table

K = 5000.0
COLUMNS = ["i(vin_sense)", "i(vibp_sense)", "i(vibn_sense)", "i(vout_sense)"]


def signed_grid(chosen=HIGH4Q):
    iin_levels = np.linspace(-1, 1, 21) * chosen.iin_full_scale
    swing_levels = np.linspace(-1, 1, 17) * chosen.ib_swing
    iin, swing = np.meshgrid(iin_levels, swing_levels, indexing="ij")
    iin, swing = iin.ravel(), swing.ravel()
    return iin, chosen.ib_mid + swing, chosen.ib_mid - swing


def test_exact_product_is_linear_and_right_in_every_quadrant():
    iin, ibp, ibn = signed_grid()
    result = grid(iin, ibp, ibn, K * iin * (ibp - ibn), HIGH4Q, (21, 17))

    assert result.k == pytest.approx(K, rel=1e-12)
    assert result.nl_pct_fs4 < 1e-9
    assert result.quadrants_right == 4
    assert abs(result.feedthrough_x_pct_fs4) < 1e-9
    assert abs(result.feedthrough_y_pct_fs4) < 1e-9


def test_full_scale_is_that_of_the_version():
    assert HIGH4Q.full_scale == pytest.approx(35e-6)
    assert LOW4Q.full_scale == pytest.approx(7e-6)


def test_sum_in_place_of_difference_fails_two_quadrants():
    iin, ibp, ibn = signed_grid()
    result = grid(iin, ibp, ibn, K * iin * (ibp + ibn), HIGH4Q, (21, 17))

    # Io follows the sign of Iin alone, so the corners with IBP < IBN read wrong
    assert result.quadrants_right == 2
    assert result.nl_pct_fs4 > 100


def test_feedthroughs_are_read_from_their_own_lines():
    iin, ibp, ibn = signed_grid()
    difference = ibp - ibn
    x = iin / HIGH4Q.iin_full_scale
    io = K * iin * difference + 1e-8 * x + 0.5e-8 * x ** 2 - 2e-8 * (difference / 70e-6) ** 2 + 3e-8
    result = grid(iin, ibp, ibn, io, HIGH4Q, (21, 17))

    # 15 nA at full-scale Iin along IBP = IBN, and -20 nA at full-scale IBP - IBN along Iin = 0, of 35 uA
    assert result.feedthrough_x_pct_fs4 == pytest.approx(1.5e-8 / 35e-6 * 100, rel=1e-6)
    assert result.feedthrough_y_pct_fs4 == pytest.approx(-2e-8 / 35e-6 * 100, rel=1e-6)


def test_change_picks_the_larger_excursion_in_both_orders():
    x = np.array([-1.0, 0.0, 1.0])
    assert change(x, np.array([3.0, 1.0, -4.0]), 100.0) == pytest.approx(-5.0)
    assert change(x, np.array([-4.0, 1.0, 3.0]), 100.0) == pytest.approx(-5.0)
    assert change(x, np.array([6.0, 1.0, -1.0]), 100.0) == pytest.approx(5.0)


def test_change_needs_a_line_through_zero():
    with pytest.raises(MeasureError):
        change(np.array([0.1, 0.2, 0.3]), np.zeros(3), 1.0)


def test_short_grid_fails():
    iin, ibp, ibn = signed_grid()
    with pytest.raises(MeasureError, match="21 x 17"):
        grid(iin[:-1], ibp[:-1], ibn[:-1], K * iin[:-1] * (ibp - ibn)[:-1], HIGH4Q, (21, 17))


def test_one_sided_grid_fails():
    iin, ibp, ibn = signed_grid()
    iin = np.abs(iin)
    with pytest.raises(MeasureError, match="Iin runs"):
        grid(iin, ibp, ibn, K * iin * (ibp - ibn), HIGH4Q, (21, 17))


def test_negative_gain_reads_no_quadrant_right():
    iin, ibp, ibn = signed_grid()
    result = grid(iin, ibp, ibn, -K * iin * (ibp - ibn), HIGH4Q, (21, 17))

    assert result.k == pytest.approx(-K)
    assert result.quadrants_right == 0


def test_command_reports_the_low_range(tmp_path):
    iin, ibp, ibn = signed_grid(LOW4Q)
    io = 25000.0 * iin * (ibp - ibn)
    path = write_table(tmp_path / "grid4q.txt", COLUMNS, [iin, ibp, ibn, io])
    args = [str(path), "--iin", COLUMNS[0], "--ibp", COLUMNS[1], "--ibn", COLUMNS[2], "--io", COLUMNS[3],
            "--range", "0", "--grid", "21", "17"]

    assert main(["four_quadrant"] + args) == 0


def test_command_prints_figures(tmp_path, capsys):
    iin, ibp, ibn = signed_grid()
    io = 1.01 * K * iin * (ibp - ibn)
    path = write_table(tmp_path / "grid4q.txt", COLUMNS, [iin, ibp, ibn, io])
    code = main(["four_quadrant", str(path), "--iin", COLUMNS[0], "--ibp", COLUMNS[1], "--ibn", COLUMNS[2],
                 "--io", COLUMNS[3], "--range", "1", "--grid", "21", "17"])
    printed = figures(capsys.readouterr().out)

    assert code == 0
    assert printed["gain_ratio"] == pytest.approx(1.01)
    assert printed["quadrants_right"] == 4
    assert printed["full_scale_ua"] == pytest.approx(35.0)


def test_feedthrough_command_reads_both_sweeps(tmp_path, capsys):
    along = np.linspace(-1, 1, 21)
    zero = np.zeros_like(along)
    iin = along * 100e-6
    x = write_table(tmp_path / "x.txt", COLUMNS, [iin, zero + 65e-6, zero + 65e-6, 7e-8 * along + 1e-8])
    swing = np.linspace(-1, 1, 17) * 35e-6
    y = write_table(tmp_path / "y.txt", COLUMNS, [np.zeros_like(swing), 65e-6 + swing, 65e-6 - swing,
                                                   -3.5e-8 * swing / 35e-6 + 1e-8 * (swing / 35e-6) ** 2])
    code = main(["feedthrough", str(x), str(y), "--iin", COLUMNS[0], "--ibp", COLUMNS[1], "--ibn", COLUMNS[2],
                 "--io", COLUMNS[3], "--range", "1"])
    printed = figures(capsys.readouterr().out)

    assert code == 0
    assert printed["feedthrough_x_pct_fs4"] == pytest.approx(0.2)
    assert printed["feedthrough_y_pct_fs4"] == pytest.approx(4.5e-8 / 35e-6 * 100)


def test_feedthrough_command_refuses_a_sweep_short_of_its_span(tmp_path):
    along = np.linspace(-1, 1, 21)
    x = write_table(tmp_path / "x.txt", COLUMNS, [along * 50e-6, 65e-6 + 0 * along, 65e-6 + 0 * along, 0 * along])
    y = write_table(tmp_path / "y.txt", COLUMNS, [0 * along, 65e-6 + 35e-6 * along, 65e-6 - 35e-6 * along, 0 * along])
    code = main(["feedthrough", str(x), str(y), "--iin", COLUMNS[0], "--ibp", COLUMNS[1], "--ibn", COLUMNS[2],
                 "--io", COLUMNS[3], "--range", "1"])

    assert code == 1


def test_feedthrough_command_refuses_a_sweep_that_moved_the_other_input(tmp_path):
    along = np.linspace(-1, 1, 21)
    iin = along * 100e-6
    x = write_table(tmp_path / "x.txt", COLUMNS, [iin, 65e-6 + 5e-6 * along, 65e-6 - 5e-6 * along, 0 * along])
    y = write_table(tmp_path / "y.txt", COLUMNS, [0 * along, 65e-6 + 35e-6 * along, 65e-6 - 35e-6 * along, 0 * along])
    code = main(["feedthrough", str(x), str(y), "--iin", COLUMNS[0], "--ibp", COLUMNS[1], "--ibn", COLUMNS[2],
                 "--io", COLUMNS[3], "--range", "1"])

    assert code == 1
