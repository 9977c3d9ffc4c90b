"""Tests of the latch-up and wide-line measurements on small drawn cases."""

import klayout.db as db
import pytest

from scripts import layout_rules

UM = 1000


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, (left, bottom, right, top) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(left * UM, bottom * UM, right * UM, top * UM))
    layout.write(str(path))
    return path


def nplus(left, bottom, right, top):
    return (layout_rules.ACTIV, (left, bottom, right, top))


def tie(left, bottom, right, top):
    return [(layout_rules.ACTIV, (left, bottom, right, top)), (layout_rules.PSD, (left, bottom, right, top))]


def metal2(left, bottom, right, top):
    return (layout_rules.METALS["Metal2"], (left, bottom, right, top))


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_latchup_distance_is_the_far_edge(tmp_path):
    path = write(tmp_path / "case.gds", [nplus(0, 0, 1, 1), *tie(25, 0, 26, 1)])
    assert layout_rules.latchup_distance(*read(path)) == pytest.approx(25.0, abs=0.02)


def test_latchup_takes_the_nearest_tie(tmp_path):
    shapes = [nplus(0, 0, 1, 1), *tie(30, 0, 31, 1), *tie(-13, 0, -12, 1)]
    assert layout_rules.latchup_distance(*read(write(tmp_path / "case.gds", shapes))) == pytest.approx(13.0, abs=0.02)


def test_latchup_ignores_n_plus_in_a_well(tmp_path):
    shapes = [nplus(0, 0, 1, 1), nplus(100, 0, 101, 1), (layout_rules.NWELL, (99, -1, 102, 2)), *tie(5, 0, 6, 1)]
    assert layout_rules.latchup_distance(*read(write(tmp_path / "case.gds", shapes))) == pytest.approx(5.0, abs=0.02)


def test_latchup_over_the_rule_fails(tmp_path, capsys):
    path = write(tmp_path / "case.gds", [nplus(0, 0, 1, 1), *tie(22, 0, 23, 1)])
    assert layout_rules.main(str(path)) == 1
    assert "latchup_distance_um = 22.00" in capsys.readouterr().out


def test_latchup_without_ties_fails(tmp_path):
    with pytest.raises(SystemExit, match="no substrate tie"):
        layout_rules.latchup_distance(*read(write(tmp_path / "case.gds", [nplus(0, 0, 1, 1)])))


@pytest.mark.parametrize("near, far", [((1.3, 1.5), (-0.8, -0.5)), ((1.5, 1.7), (-0.6, -0.3))])
def test_wide_line_takes_the_nearer_neighbour_on_either_side(tmp_path, near, far):
    shapes = [metal2(0, 0, 1, 5), metal2(near[0], 0, near[1], 5), metal2(far[0], 0, far[1], 5)]
    found, count = layout_rules.wide_line_space(*read(write(tmp_path / "case.gds", shapes)), "Metal2", 0.39, 1.0, 0.48)
    assert count == 1
    assert found == pytest.approx(min(near[0] - 1, 0 - far[1]), abs=1e-3)


def test_wide_line_ignores_a_short_run(tmp_path):
    shapes = [metal2(0, 0, 1, 5), metal2(1.2, 0, 1.4, 0.5)]
    found, _ = layout_rules.wide_line_space(*read(write(tmp_path / "case.gds", shapes)), "Metal2", 0.39, 1.0, 0.48)
    assert found is None


def test_narrow_lines_are_not_wide(tmp_path):
    shapes = [metal2(0, 0, 0.3, 5), metal2(0.5, 0, 0.8, 5)]
    found, count = layout_rules.wide_line_space(*read(write(tmp_path / "case.gds", shapes)), "Metal2", 0.39, 1.0, 0.48)
    assert (found, count) == (None, 0)


def test_wide_line_too_close_fails(tmp_path, capsys):
    shapes = [metal2(0, 0, 1, 5), metal2(1.2, 0, 1.4, 5), nplus(0, 10, 1, 11), *tie(3, 10, 4, 11)]
    assert layout_rules.main(str(write(tmp_path / "case.gds", shapes))) == 1
    assert "metal2_wide0.39_run1_space_um = 0.200" in capsys.readouterr().out


def test_clean_case_passes(tmp_path):
    shapes = [metal2(0, 0, 1, 5), metal2(1.3, 0, 1.5, 5), nplus(0, 10, 1, 11), *tie(3, 10, 4, 11)]
    assert layout_rules.main(str(write(tmp_path / "case.gds", shapes))) == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        layout_rules.main(str(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03this is no stream")
    with pytest.raises(SystemExit, match="cannot read"):
        layout_rules.main(str(path))


def test_line_just_over_the_width_is_wide(tmp_path):
    shapes = [metal2(0, 0, 0.45, 5), metal2(0.75, 0, 0.95, 5)]
    found, count = layout_rules.wide_line_space(*read(write(tmp_path / "case.gds", shapes)), "Metal2", 0.39, 1.0, 0.48)
    assert count == 1
    assert found == pytest.approx(0.3, abs=1e-3)
