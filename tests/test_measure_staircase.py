"""Tests of the RANGE staircase measurement."""

import numpy as np
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.staircase import find_steps

VDD = 3.3
STEPS = 16
DWELL = 4e-6
EDGE = 0.4e-6
LEAD = 8e-6
SAMPLE = 0.05e-6
IO_HIGH = 3.0e-6
IO_LOW = 2.9e-6
IDD = 0.5e-3
NAMES = ["time", "v(stair)", "v(range_pin)", "v(xdut.rh)", "i(vout_sense)", "i(vdd)"]


def corners():
    """Corners of the staircase, up to VDD and back, with a dwell at each level."""
    points = [(0.0, 0.0)]
    levels = list(range(1, STEPS + 1)) + list(range(STEPS - 1, -1, -1))
    start = LEAD
    for index, level in enumerate(levels):
        previous = levels[index - 1] if index else 0
        points += [(start + DWELL - EDGE, previous), (start + DWELL, level)]
        start += DWELL
    points.append((start + 2 * DWELL, 0))
    return np.array(points)


def step_window(index):
    """Time span of the flat part of step index (0 is the first hold at 0 V)."""
    if index == 0:
        return 0.0, LEAD + DWELL - EDGE
    start = LEAD + index * DWELL
    return start, start + DWELL - EDGE


class Record:
    def __init__(self, rise=0.65, fall=0.35):
        points = corners()
        self.time = np.arange(0.0, points[-1, 0] + SAMPLE / 2, SAMPLE)
        self.drive = np.interp(self.time, points[:, 0], points[:, 1]) * VDD / STEPS
        self.pin = 0.999 * self.drive

        # Follow the pin through the hysteresis, as a Schmitt trigger would
        state = False
        high = np.zeros(len(self.time), dtype=bool)
        for index, voltage in enumerate(self.pin):
            if not state and voltage > rise * VDD:
                state = True
            elif state and voltage < fall * VDD:
                state = False
            high[index] = state
        self.line = np.where(high, VDD, 0.0)
        self.io = np.where(high, IO_HIGH, IO_LOW)
        self.idd = np.full(len(self.time), IDD)

        # Spike both currents where the line switches, away from every step's end
        switching = np.flatnonzero(np.diff(high.astype(int)) != 0)
        for index in switching:
            self.io[index:index + 3] += 50e-6
            self.idd[index:index + 3] += 5e-3

    def settle(self, step, io=None, idd=None):
        """Set the settled Io or IDD over the second half of a step."""
        start, end = step_window(step)
        window = (self.time >= 0.5 * (start + end)) & (self.time <= end)
        if io is not None:
            self.io[window] = io
        if idd is not None:
            self.idd[window] = idd
        return self

    def cut(self, end):
        """Drop every sample after end."""
        keep = self.time <= end
        for name in ("time", "drive", "pin", "line", "io", "idd"):
            setattr(self, name, getattr(self, name)[keep])
        return self

    def write(self, path):
        lines = [" ".join(f"{name:<22}" for name in NAMES)]
        lines += [" ".join(f"{value: .15e}" for value in row)
                  for row in zip(self.time, self.drive, self.pin, self.line, self.io, -self.idd)]
        path.write_text("\n".join(lines) + "\n")
        return path


def measure(path, *extra, vdd=VDD):
    return main(["range", str(path), "--time", "time", "--drive", "v(stair)", "--pin", "v(range_pin)",
                 "--line", "v(xdut.rh)", "--io", "i(vout_sense)", "--idd", "i(vdd)", "--idd-sign", "-1",
                 "--vdd", str(vdd), "--dwell", str(DWELL), *extra])


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def run(tmp_path, capsys, record, *extra, vdd=VDD):
    code = measure(record.write(tmp_path / "range.txt"), *extra, vdd=vdd)
    captured = capsys.readouterr()
    return code, figures(captured.out) if code == 0 else captured.err


def test_clean_staircase(tmp_path, capsys):
    code, result = run(tmp_path, capsys, Record())

    # One sample on an edge moves the pin by about 26 mV
    assert code == 0
    assert result["io_high_ua"] == pytest.approx(3.0, abs=1e-9)
    assert result["io_low_ua"] == pytest.approx(2.9, abs=1e-9)
    assert result["departure_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    assert result["idd_peak_ma"] == pytest.approx(0.5, abs=1e-9)
    assert result["rh_rise_v"] == pytest.approx(0.65 * VDD, abs=0.015)
    assert result["rh_fall_v"] == pytest.approx(0.35 * VDD, abs=0.015)
    assert result["rh_rise_pct_vdd"] == pytest.approx(65.0, abs=0.5)


@pytest.mark.parametrize("rise, fall", [(0.7, 0.3), (0.55, 0.45)])
def test_thresholds_follow_the_trigger(tmp_path, capsys, rise, fall):
    code, result = run(tmp_path, capsys, Record(rise, fall))

    assert code == 0
    assert result["rh_rise_v"] == pytest.approx(rise * VDD, abs=0.015)
    assert result["rh_fall_v"] == pytest.approx(fall * VDD, abs=0.015)


def test_thresholds_come_from_the_pin(tmp_path, capsys):
    record = Record()
    record.pin = 0.5 * record.drive

    code, result = run(tmp_path, capsys, record)

    assert code == 0
    assert result["rh_rise_v"] == pytest.approx(0.5 * 0.65 / 0.999 * VDD, abs=0.015)


@pytest.mark.parametrize("early, late, worst_level", [(0, 1, 12), (1, 0, 14)])
def test_worst_departure_in_either_order(tmp_path, capsys, early, late, worst_level):
    # 0.5 uA over the high range is 1 % FS, 0.4 uA under the low range 4 % FS
    readings = [IO_HIGH + 0.5e-6, IO_LOW - 0.4e-6]
    record = Record().settle(14, io=readings[early]).settle(20, io=readings[late])

    code, result = run(tmp_path, capsys, record)

    # Step 14 is at level 14 on the way up, step 20 at level 12 on the way down
    assert code == 0
    assert result["departure_pct_fs"] == pytest.approx(4.0, abs=1e-6)
    assert result["departure_at_v"] == pytest.approx(0.999 * VDD * worst_level / STEPS, abs=1e-9)


@pytest.mark.parametrize("reading, expected", [(IO_HIGH + 0.5e-6, 1.0), (IO_LOW - 0.5e-6, 5.0)])
def test_departure_in_full_scale_of_the_nearer_range(tmp_path, capsys, reading, expected):
    code, result = run(tmp_path, capsys, Record().settle(5, io=reading))

    assert code == 0
    assert result["departure_pct_fs"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("reading, expected", [(IO_HIGH + 0.35e-6, 1.0), (IO_LOW - 0.35e-6, 5.0)])
def test_departure_in_the_four_quadrant_full_scale(tmp_path, capsys, reading, expected):
    # FS4 is 35 uA high and 7 uA low
    code, result = run(tmp_path, capsys, Record().settle(5, io=reading), "--four-quadrant")

    assert code == 0
    assert result["departure_pct_fs"] == pytest.approx(expected, abs=1e-6)


def test_mid_level_both_ranges_on(tmp_path, capsys):
    code, result = run(tmp_path, capsys, Record().settle(8, io=IO_HIGH + IO_LOW))

    assert code == 0
    assert result["departure_pct_fs"] == pytest.approx(2.9 / 50 * 100, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.8e-3, 0.7e-3), (0.7e-3, 0.8e-3)])
def test_idd_peak_in_either_order_and_not_the_switching_spike(tmp_path, capsys, first, second):
    record = Record().settle(6, idd=first).settle(25, idd=second)

    code, result = run(tmp_path, capsys, record)

    assert code == 0
    assert result["idd_peak_ma"] == pytest.approx(0.8, abs=1e-9)


def test_idd_of_the_wrong_sign_fails(tmp_path, capsys):
    record = Record()
    path = record.write(tmp_path / "range.txt")

    code = main(["range", str(path), "--time", "time", "--drive", "v(stair)", "--pin", "v(range_pin)",
                 "--line", "v(xdut.rh)", "--io", "i(vout_sense)", "--idd", "i(vdd)",
                 "--vdd", str(VDD), "--dwell", str(DWELL)])

    assert code != 0
    assert "IDD is not positive" in capsys.readouterr().err


def test_io_of_the_wrong_sign_fails(tmp_path, capsys):
    code, error = run(tmp_path, capsys, Record(), "--io-sign", "-1")

    assert code != 0
    assert "not positive" in error


def test_inverted_line_fails(tmp_path, capsys):
    record = Record()
    record.line = VDD - record.line

    code, error = run(tmp_path, capsys, record)

    assert code != 0
    assert "falls on the way up" in error


def test_line_that_never_switches_fails(tmp_path, capsys):
    record = Record()
    record.line = np.full(len(record.time), 0.5 * VDD - 0.2)

    code, error = run(tmp_path, capsys, record)

    assert code != 0
    assert "does not rise on the way up" in error


def test_chattering_line_fails(tmp_path, capsys):
    record = Record()
    start, end = step_window(12)
    record.line[(record.time > start) & (record.time < 0.5 * (start + end))] = 0.0

    code, error = run(tmp_path, capsys, record)

    assert code != 0
    assert "switches 3 times on the way up" in error


def test_staircase_short_of_vdd_fails(tmp_path, capsys):
    code, error = run(tmp_path, capsys, Record(), vdd=3.6)

    assert code != 0
    assert "not at VDD" in error


def test_staircase_that_ends_high_fails(tmp_path, capsys):
    record = Record().cut(step_window(20)[1])

    code, error = run(tmp_path, capsys, record)

    assert code != 0
    assert "ends at 2.475 V, not at 0 V" in error


def test_staircase_out_of_order_fails(tmp_path, capsys):
    record = Record()
    start, end = step_window(20)
    record.drive[(record.time >= start) & (record.time <= end)] = 14 * VDD / STEPS

    code, error = run(tmp_path, capsys, record)

    assert code != 0
    assert "do not rise to VDD and then fall back" in error


def test_dwell_too_long_finds_too_few_steps(tmp_path, capsys):
    path = Record().write(tmp_path / "range.txt")

    code = measure(path, "--dwell", "40e-6")

    assert code != 0
    assert "steps found" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", " ".join(NAMES) + "\n", " ".join(NAMES) + "\n0 0 0 0 1e-6x -1e-3\n"])
def test_empty_or_garbled_file_fails(tmp_path, capsys, text):
    path = tmp_path / "range.txt"
    path.write_text(text)

    code = measure(path)
    captured = capsys.readouterr()

    assert code != 0
    assert captured.out == ""
    assert "range.txt" in captured.err


def test_missing_file_and_column_fail(tmp_path, capsys):
    assert measure(tmp_path / "absent.txt") != 0
    assert "not found" in capsys.readouterr().err

    record = Record()
    path = record.write(tmp_path / "range.txt")
    path.write_text(path.read_text().replace("v(xdut.rh)", "v(xdut.rl)", 1))
    assert measure(path) != 0
    assert "v(xdut.rh)" in capsys.readouterr().err


def test_steps_with_smooth_edges():
    # A smoothstep edge changes by less than the tolerance from one sample to the next at its start
    time = np.linspace(0.0, 40e-6, 8001)
    phase = np.clip((time % 10e-6 - 9e-6) / 1e-6, 0.0, 1.0)
    drive = 0.05 * (np.floor(time / 10e-6) + phase * phase * (3 - 2 * phase))

    steps = find_steps(time, drive, 10e-6, 1e-3)

    assert [step.level for step in steps] == pytest.approx([0.0, 0.05, 0.1, 0.15], abs=1e-3)
    assert all(time[step.last] - time[step.first] > 8.9e-6 for step in steps)


def test_ramp_has_no_steps():
    time = np.linspace(0.0, 40e-6, 4001)

    assert find_steps(time, 1e4 * time, 4e-6, 1e-3) == []


def test_steps_reject_unordered_time():
    with pytest.raises(MeasureError, match="increasing"):
        find_steps([0.0, 2.0, 1.0], [0.0, 0.0, 0.0], 1.0, 1e-3)
