"""Tests of the wrdata reader."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.table import read_table

CASES = Path(__file__).parent / "cases" / "measure"


def write_text(path, text):
    path.write_text(text)
    return path


def test_reads_fixed_case_case_insensitive():
    table = read_table(CASES / "dc_grid_small.txt", ["I(VMEAS_IN)", "i(vmeas_out)"])

    assert set(table) == {"I(VMEAS_IN)", "i(vmeas_out)"}
    assert np.allclose(table["I(VMEAS_IN)"], [0, 0, 50e-6, 50e-6, 100e-6, 100e-6], rtol=0, atol=1e-18)
    assert table["i(vmeas_out)"][-1] == pytest.approx(-50e-6, rel=1e-12)


def test_fixed_case_through_cli(capsys):
    code = main(["linearity", str(CASES / "dc_grid_small.txt"),
                 "--iin", "i(vmeas_in)", "--ib", "i(vmeas_ib)", "--io", "i(vmeas_out)", "--io-sign", "-1",
                 "--full-scale", "50e-6", "--k-nominal", "5000", "--grid", "3", "2", "--iin-span", "0", "100e-6", "--ib-span", "50e-6", "100e-6"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    assert code == 0
    assert float(figures["k"]) == pytest.approx(5000.0, rel=1e-9)
    assert float(figures["gain_ratio"]) == pytest.approx(1.0, rel=1e-9)
    assert abs(float(figures["nl_pct_fs"])) < 1e-9
    assert abs(float(figures["io_zero_pct_fs"])) < 1e-9


GOOD_HEADER = "v(fb) i(vib)\n"
BROKEN = {
    "empty": "",
    "blank": "\n  \n",
    "header_only": GOOD_HEADER,
    "garbled": GOOD_HEADER + "0.0 1.0\n1.0e-6 1.0e-6x\n",
    "short_row": GOOD_HEADER + "0.0 1.0\n1.0e-6\n",
    "long_row": GOOD_HEADER + "0.0 1.0\n1.0e-6 1.0 2.0\n",
    "nan": GOOD_HEADER + "0.0 1.0\n1.0e-6 nan\n",
    "inf": GOOD_HEADER + "0.0 -inf\n1.0e-6 1.0\n",
    "cut_in_last_field": GOOD_HEADER + "0.0 1.0\n1.0e-6 2.5e-0",
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_file_raises_and_names_file(tmp_path, case):
    path = write_text(tmp_path / f"{case}.txt", BROKEN[case])

    with pytest.raises(MeasureError, match=f"{case}.txt"):
        read_table(path, ["v(fb)", "i(vib)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_table(tmp_path / "absent.txt", ["v(fb)"])


def test_missing_column_raises(tmp_path):
    path = write_text(tmp_path / "table.txt", GOOD_HEADER + "0.0 1.0\n")

    with pytest.raises(MeasureError, match="i\\(vout\\)"):
        read_table(path, ["v(fb)", "i(vout)"])


def test_duplicate_column_raises(tmp_path):
    path = write_text(tmp_path / "table.txt", "v-sweep v(fb) v(fb)\n0.0 1.0 2.0\n")

    with pytest.raises(MeasureError, match="2 times"):
        read_table(path, ["v(fb)"])


@pytest.mark.parametrize("case", sorted(BROKEN) + ["absent", "no_column"])
def test_cli_fails_on_bad_file(tmp_path, capsys, case):
    if case == "absent":
        path = tmp_path / "absent.txt"
    elif case == "no_column":
        path = write_text(tmp_path / "table.txt", "v(fb) i(vother)\n0.0 1.0\n")
    else:
        path = write_text(tmp_path / f"{case}.txt", BROKEN[case])

    code = main(["transfer", str(path), "--fb", "v(fb)", "--ib", "i(vib)",
                 "--low", "20e-6", "--high", "100e-6"])
    captured = capsys.readouterr()

    assert code != 0
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert path.name in captured.err
