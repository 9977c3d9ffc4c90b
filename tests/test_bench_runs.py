"""Tests of the command benches' ngspice runs."""

import os
import sys

import pytest

from benches.runs import simulate
from measure import MeasureError

CLEAN = """Circuit: * sweep

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 251
"""

FALLBACK = """Circuit: * sweep

Warning: singular matrix:  check node xdut.xcore.n1

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

No. of Data Rows : 251
"""

ERRORS = [
    "Error: no such vector i(vib_sweep)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node xdut.vl",
    "run simulation(s) aborted",
]


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put an ngspice first on PATH that prints a given log and writes a given table."""
    tools = tmp_path / "bin"
    tools.mkdir()
    run = tmp_path / "run"
    run.mkdir()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def install(log, output=None, code=0):
        # Write the table only after checking that the deck is in the working folder
        lines = [
            f"#!{sys.executable}",
            "import sys",
            "from pathlib import Path",
            "assert sys.argv[1] == '-b' and Path(sys.argv[2]).is_file(), sys.argv",
            f"print({log!r})",
        ]
        if output:
            lines.append(f"Path({output!r}).write_text('v(fb) i(vib_sweep)\\n1.5 6.5e-05\\n')")
        lines.append(f"sys.exit({code})")
        script = tools / "ngspice"
        script.write_text("\n".join(lines) + "\n")
        script.chmod(0o755)
        return run

    return install


def test_clean_log_returns_table(fake_ngspice):
    run = fake_ngspice(CLEAN, "sweep_up.txt")

    table = simulate("sweep", "vdd vdd 0 3.3", "sweep_up.txt")

    assert table == run / "sweep_up.txt"
    assert table.read_text().startswith("v(fb)")
    assert "No. of Data Rows" in (run / "sweep.log").read_text()
    assert "vdd vdd 0 3.3" in (run / "sweep.sp").read_text()


def test_fallback_note_raises(fake_ngspice):
    fake_ngspice(FALLBACK, "sweep_up.txt")

    with pytest.raises(MeasureError, match="transient fallback"):
        simulate("sweep", "vdd vdd 0 3.3", "sweep_up.txt")


@pytest.mark.parametrize("line", ERRORS)
def test_error_line_raises(fake_ngspice, line):
    fake_ngspice(f"{CLEAN}\n{line}\n", "sweep_up.txt")

    with pytest.raises(MeasureError, match="ngspice failed on sweep.sp"):
        simulate("sweep", "vdd vdd 0 3.3", "sweep_up.txt")


def test_exit_code_raises(fake_ngspice):
    fake_ngspice(CLEAN, "sweep_up.txt", code=1)

    with pytest.raises(MeasureError, match="exit code 1"):
        simulate("sweep", "vdd vdd 0 3.3", "sweep_up.txt")


def test_missing_table_raises(fake_ngspice):
    fake_ngspice(CLEAN)

    with pytest.raises(MeasureError, match="wrote no sweep_up.txt"):
        simulate("sweep", "vdd vdd 0 3.3", "sweep_up.txt")
