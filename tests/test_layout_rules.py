"""Tests of our own LU.b and wide-metal spacing measurement, on small layouts with known answers."""

import klayout.db as db
import pytest

from layout import measure_rules


def write(tmp_path, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, (left, bottom, right, top) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def tie_figure(path):
    layout, cell = measure_rules.load(path)
    return measure_rules.tie_distance(layout, cell)[0]


# N+ Activ (no pSD, no well) and a substrate tie (Activ with pSD)
def nplus_and_tie(tmp_path, gap):
    return write(tmp_path, [
        (measure_rules.ACTIV, (0, 0, 2, 2)),
        (measure_rules.ACTIV, (2 + gap, 0, 4 + gap, 2)),
        (measure_rules.PSD, (2 + gap - 0.1, -0.1, 4.1 + gap, 2.1)),
    ])


def test_tie_distance_reads_the_far_edge_of_the_nplus_area(tmp_path):
    # the N+ box's far edge lies gap + 2 um from the tie
    assert tie_figure(nplus_and_tie(tmp_path, 10.0)) == pytest.approx(12.0, abs=0.15)
    assert tie_figure(nplus_and_tie(tmp_path, 25.0)) == pytest.approx(27.0, abs=0.15)


def test_tie_distance_ignores_nplus_inside_a_well(tmp_path):
    path = write(tmp_path, [
        (measure_rules.ACTIV, (0, 0, 2, 2)),
        (measure_rules.NWELL, (-1, -1, 3, 3)),
        (measure_rules.ACTIV, (60, 0, 62, 2)),
        (measure_rules.PSD, (59.9, -0.1, 62.1, 2.1)),
    ])
    assert tie_figure(path) == 0.0


def test_tie_distance_without_any_tie_is_infinite_and_broken(tmp_path):
    path = write(tmp_path, [(measure_rules.ACTIV, (0, 0, 2, 2))])
    assert tie_figure(path) == float("inf")
    assert not measure_rules.measure(path)[0][1]


def two_lines(tmp_path, layer, width, space, length=5.0):
    return write(tmp_path, [
        (layer, (0, 0, length, width)),
        (layer, (0, width + space, length, 2 * width + space)),
    ])


def least(path, name, wider, run, rule):
    layout, cell = measure_rules.load(path)
    return measure_rules.wide_spacing(layout, cell, name, wider, run, rule)


def test_wide_metal1_space_is_measured(tmp_path):
    assert least(two_lines(tmp_path, (8, 0), 0.5, 0.2), "Metal1", 0.3, 1.0, 0.22) == pytest.approx(0.2)
    assert least(two_lines(tmp_path, (8, 0), 0.5, 0.9), "Metal1", 0.3, 1.0, 0.22) == pytest.approx(0.9)


def test_narrow_lines_are_not_held_to_the_wide_rule(tmp_path):
    assert least(two_lines(tmp_path, (8, 0), 0.2, 0.2), "Metal1", 0.3, 1.0, 0.22) is None


def test_short_run_is_not_held_to_the_wide_rule(tmp_path):
    assert least(two_lines(tmp_path, (10, 0), 0.5, 0.2, length=0.8), "Metal2", 0.39, 1.0, 0.24) is None


def test_a_broken_wide_space_fails_the_script(tmp_path):
    path = two_lines(tmp_path, (10, 0), 0.5, 0.2)
    assert measure_rules.main([path]) == 1
    path = two_lines(tmp_path, (10, 0), 0.5, 0.3, length=5.0)
    assert measure_rules.main([path]) == 0


def test_a_missing_or_garbled_file_fails(tmp_path):
    assert measure_rules.main([str(tmp_path / "none.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert measure_rules.main([str(garbled)]) == 1
