"""Tests of the area estimate on small made-up subcircuits."""

import json

import pytest

from scripts import area_estimate
from scripts.area_estimate import DIFFUSION, AreaError

UM = 1e-6

BLOCK = """* Made-up block
.subckt block A B VSS
* one finger, two fingers, a resistor and a capacitor
xm1 A A VSS VSS sg13_hv_nmos w=10u l=2u
xm2 B A VSS VSS sg13_hv_pmos w=10u l=2u ng=2 $ two 5 um fingers
xr1 A B VSS rppd w=1u l=20u
xc1 A VSS cap_cmim w=10u l=10u
cw A VSS 50f
.ends block
"""

TOP = """* Made-up top
.subckt top A B VSS
xone A B VSS block
xtwo A B VSS block
.ends top
"""


def fingers(width, length, count):
    return width / count * (count * length + (count + 1) * DIFFUSION)


def block_area_um2():
    return (fingers(10 * UM, 2 * UM, 1) + fingers(10 * UM, 2 * UM, 2) + 20 * UM * UM + 100 * UM * UM) * 1e12


def test_block_gives_its_known_area():
    print("summing the made-up block")
    library = area_estimate.parse(BLOCK, "block.sp")
    assert area_estimate.own_area(library["block"]) == pytest.approx(block_area_um2(), rel=1e-9)


def test_fingers_share_the_total_width():
    print("checking a two-finger device against a swapped and a doubled one")
    two = area_estimate.device_area("sg13_hv_nmos", {"w": "10u", "l": "2u", "ng": "2"}, "case")
    assert two == pytest.approx(5 * UM * (4 * UM + 3 * DIFFUSION))
    swapped = area_estimate.device_area("sg13_hv_nmos", {"w": "2u", "l": "10u", "ng": "2"}, "case")
    doubled = area_estimate.device_area("sg13_hv_nmos", {"w": "20u", "l": "2u", "ng": "2"}, "case")
    assert abs(swapped / two - 1) > 0.1
    assert doubled == pytest.approx(2 * two)


def test_continuation_and_comments_parse():
    print("parsing a device split over continuation lines")
    text = """* Continued
.subckt split A VSS
* a comment line
xm1 A A VSS VSS sg13_hv_nmos $ the sizes follow
+ w=10u $ width
* a comment between the parts
+ l=2u
+ ng=2
.ends split
"""
    library = area_estimate.parse(text, "split.sp")
    assert area_estimate.own_area(library["split"]) == pytest.approx(fingers(10 * UM, 2 * UM, 2) * 1e12)


def test_instances_count_their_children(tmp_path):
    print("estimating a top of two blocks")
    (tmp_path / "block.sp").write_text(BLOCK)
    (tmp_path / "top.sp").write_text(TOP)
    library = area_estimate.read_library(tmp_path)
    assert area_estimate.counts(library, "top") == {"top": 1, "block": 2}
    rows, factor = area_estimate.estimate(library, 2 * block_area_um2(), top="top", drawn="block")
    assert factor == pytest.approx(2.0)
    assert rows == [("block", 2, pytest.approx(block_area_um2()), 2 * block_area_um2(), True)]


def test_report_gives_the_drawn_area(tmp_path):
    print("reading the drawn area from a report")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"core.area_um2": 1234.5}}))
    assert area_estimate.drawn_area(report) == 1234.5


@pytest.mark.parametrize("size", ["w=abc", "w=4uu", "w="])
def test_garbled_size_fails(size):
    print(f"parsing a device with {size}")
    text = f".subckt bad A VSS\nxm1 A A VSS VSS sg13_hv_nmos {size} l=1u\n.ends bad\n"
    with pytest.raises(AreaError, match="bad.sp:2"):
        area_estimate.parse(text, "bad.sp")


def test_missing_size_fails():
    print("parsing a device without l")
    with pytest.raises(AreaError, match="no l"):
        area_estimate.parse(".subckt bad A VSS\nxr1 A VSS VSS rppd w=1u\n.ends bad\n", "bad.sp")


def test_unknown_element_fails():
    print("parsing an ideal resistor")
    with pytest.raises(AreaError, match="not handled"):
        area_estimate.parse(".subckt bad A VSS\nr1 A VSS 1k\n.ends bad\n", "bad.sp")


def test_unknown_subcircuit_fails(tmp_path):
    print("estimating a top whose child is missing")
    (tmp_path / "top.sp").write_text(TOP)
    with pytest.raises(AreaError, match="no subcircuit block"):
        area_estimate.counts(area_estimate.read_library(tmp_path), "top")


def test_missing_files_fail(tmp_path):
    print("running on an empty folder and a missing report")
    with pytest.raises(SystemExit, match="no .sp files"):
        area_estimate.main(["--circuits", str(tmp_path), "--core-area", "100"])
    missing = tmp_path / "report.json"
    with pytest.raises(SystemExit, match="not found"):
        area_estimate.main(["--circuits", str(tmp_path), "--report", str(missing)])


def test_report_without_the_figure_fails(tmp_path):
    print("reading a report without the area")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {}}))
    with pytest.raises(AreaError, match="core.area_um2"):
        area_estimate.drawn_area(report)


def test_project_circuits_parse(capsys):
    print("estimating the project's own circuits")
    assert area_estimate.main(["--core-area", "26538"]) == 0
    output = capsys.readouterr().out
    assert "estimates from this one factor" in output
    for block in ("bias", "transconductor", "tail_mirror", "input_network", "output_mirror", "core"):
        assert f"| {block} | 1 |" in output
