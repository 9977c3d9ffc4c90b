"""Tests of the gain drift over temperature."""

import numpy as np
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.drift import gain_drift, worst
from tests.tables import figures, write_table

K0 = 5500.0
NAMES = ["temp-sweep", "v(grid_x)", "i(vin_sense)", "i(vib_sense)", "i(vout_sense)"]
SPAN = np.arange(-40.0, 126.0)


def linear(slope):
    return lambda temp: K0 * (1 + slope * (temp - 27))


def sweep(gain, temp=SPAN, ib=100e-6):
    """Rows at zero Iin for every temperature, then at full-scale Iin, as the bench writes them."""
    temp = np.asarray(temp, dtype=float)
    count = len(temp)

    # Give Io an offset that drifts, and the zero-Iin rows a leakage and an IB of their own
    offset = 0.4e-6 + 2e-9 * (temp - 27)
    iin_low, iin_high = np.full(count, 0.2e-6), np.full(count, 99.9e-6)
    ib_high = ib * (1 + 1e-4 * (temp - 27))
    ib_low = 0.97 * ib_high
    io_low = offset
    io_high = offset + gain(temp) * (iin_high - iin_low) * ib_high

    return [np.concatenate(pair) for pair in ((temp, temp), (np.zeros(count), np.ones(count)),
                                              (iin_low, iin_high), (ib_low, ib_high), (io_low, io_high))]


def drift_table(path, columns, names=NAMES):
    return write_table(path, names, columns)



def command(*paths, reference="27", extra=()):
    return ["drift", *map(str, paths), "--temp", "temp-sweep", "--level", "v(grid_x)", "--iin", "i(vin_sense)",
            "--ib", "i(vib_sense)", "--io", "i(vout_sense)", "--reference", reference, *extra]


def test_linear_drift_exact():
    drift = gain_drift(*sweep(linear(-1e-3)), 27.0)

    assert drift.k_reference == pytest.approx(K0, rel=1e-12)
    assert drift.ib_reference == pytest.approx(100e-6, rel=1e-12)
    assert drift.k == pytest.approx(linear(-1e-3)(SPAN), rel=1e-12)
    assert drift.ratio[0] == pytest.approx(1.067, rel=1e-12)
    assert drift.ratio[-1] == pytest.approx(0.902, rel=1e-12)


@pytest.mark.parametrize("top, worst_temp, pct", [
    (125.0, 125.0, 9.8),
    (80.0, -40.0, 6.7),
])
def test_worst_end(top, worst_temp, pct):
    drift = gain_drift(*sweep(linear(1e-3), np.arange(-40.0, top + 1)), 27.0)

    assert worst([drift]) == pytest.approx((pct, worst_temp, 0), rel=1e-10)


@pytest.mark.parametrize("slopes, index", [
    ((-1e-3, 0.5e-3), 0),
    ((0.5e-3, -1e-3), 1),
])
def test_worst_file(slopes, index):
    drifts = [gain_drift(*sweep(linear(slope)), 27.0) for slope in slopes]

    assert worst(drifts) == pytest.approx((9.8, 125.0, index), rel=1e-10)


def test_reference_between_grid_temperatures():
    # Interpolate k(27) between 25 and 30 C with weights 0.6 and 0.4, so a quadratic gives 1 + 6 * curve
    curve = 2e-5
    temp = np.arange(-40.0, 126.0, 5.0)
    drift = gain_drift(*sweep(lambda t: K0 * (1 + curve * (t - 27) ** 2), temp), 27.0)

    assert 27.0 not in temp
    assert drift.k_reference == pytest.approx(K0 * (1 + 6 * curve), rel=1e-12)
    assert drift.ratio[0] == pytest.approx((1 + curve * 67 ** 2) / (1 + 6 * curve), rel=1e-12)
    assert drift.ratio[-1] == pytest.approx((1 + curve * 98 ** 2) / (1 + 6 * curve), rel=1e-12)


def test_drift_cli(tmp_path, capsys):
    paths = [drift_table(tmp_path / f"drift_{share}.txt", sweep(linear(slope), ib=share * 1e-6))
             for share, slope in ((100, -0.5e-3), (60, -1e-3), (20, 0.2e-3))]

    code = main(command(*paths, extra=("--range", "1")))
    result = figures(capsys.readouterr().out)

    assert code == 0
    assert list(result)[:2] == ["gain_drift_pct", "drift_worst_temp"]
    assert result["gain_drift_pct"] == pytest.approx(9.8, rel=1e-9)
    assert result["drift_worst_temp"] == 125.0
    for number, (share, slope) in enumerate(((100, -0.5e-3), (60, -1e-3), (20, 0.2e-3)), start=1):
        assert result[f"ib_{number}_ua"] == pytest.approx(share, rel=1e-9)
        assert result[f"ratio_cold_{number}"] == pytest.approx(1 - 67 * slope, rel=1e-9)
        assert result[f"ratio_hot_{number}"] == pytest.approx(1 + 98 * slope, rel=1e-9)
        assert result[f"gain_ratio_ref_{number}"] == pytest.approx(1.1, rel=1e-9)


def test_drift_cli_low_range(tmp_path, capsys):
    path = drift_table(tmp_path / "drift.txt", sweep(linear(-1e-3), ib=20e-6))

    code = main(command(path, extra=("--range", "0")))
    result = figures(capsys.readouterr().out)

    assert code == 0
    assert result["gain_ratio_ref_1"] == pytest.approx(K0 / 25000.0, rel=1e-9)


def test_drift_cli_without_range(tmp_path, capsys):
    path = drift_table(tmp_path / "drift.txt", sweep(linear(-1e-3)))

    assert main(command(path)) == 0
    assert list(figures(capsys.readouterr().out)) == [
        "gain_drift_pct", "drift_worst_temp", "ib_1_ua", "ratio_cold_1", "ratio_hot_1"]


def garbled(path):
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def one_level(path):
    columns = sweep(linear(-1e-3))
    columns[1][:] = 1.0
    return drift_table(path, columns)


@pytest.mark.parametrize("make, reference, message", [
    (lambda path: path, "27", "file not found"),
    (lambda path: garbled(drift_table(path, sweep(linear(-1e-3)))), "27", "is not a number"),
    (lambda path: drift_table(path, sweep(linear(-1e-3)), NAMES[:4] + ["i(vother)"]), "27", "no column"),
    (one_level, "27", "exactly two"),
    (lambda path: drift_table(path, sweep(linear(-1e-3))), "130", "outside the swept span"),
    (lambda path: drift_table(path, sweep(linear(-1e-3))), "-41", "outside the swept span"),
], ids=["missing file", "garbled line", "missing column", "one level", "reference hot", "reference cold"])
def test_drift_cli_failures(tmp_path, capsys, make, reference, message):
    good = drift_table(tmp_path / "good.txt", sweep(linear(-1e-3)))
    bad = make(tmp_path / "bad.txt")

    code = main(command(good, bad, reference=reference))
    captured = capsys.readouterr()

    assert code != 0
    assert captured.out == ""
    assert message in captured.err


def test_mismatched_temperatures_raise():
    columns = sweep(linear(-1e-3))
    columns[0][len(SPAN) + 10] += 0.5

    with pytest.raises(MeasureError, match="different temperatures"):
        gain_drift(*columns, 27.0)


def test_zero_iin_step_raises():
    columns = sweep(linear(-1e-3))
    columns[2][len(SPAN) + 10] = columns[2][10]

    with pytest.raises(MeasureError, match="Iin step is zero at -30 C"):
        gain_drift(*columns, 27.0)


def test_falling_output_raises():
    temp, level, iin, ib, io = sweep(linear(-1e-3))

    with pytest.raises(MeasureError, match="not positive"):
        gain_drift(temp, level, iin, ib, -io, 27.0)
