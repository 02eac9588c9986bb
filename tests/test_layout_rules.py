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


# Pad paths: a Metal3 line of a given width from the start onto a 10 um Metal2 plate over the end box,
# whose Metal1 strips take a column of Via1 each
def path_case(tmp_path, width, strip_cuts=10, via2_pitch=0.5):
    shapes = [((30, 0), (0, 0, 30, width)), ((10, 0), (20, 0, 30, 10))]
    x = 20.1
    while x + 0.19 <= 29.9:
        y = 0.1
        while y + 0.19 <= width - 0.1:
            shapes.append(((29, 0), (x, y, x + 0.19, y + 0.19)))
            y += via2_pitch
        x += via2_pitch
    for strip in (24.0, 26.0):
        shapes.append(((8, 0), (strip, 2, strip + 0.3, 8)))
        for index in range(strip_cuts):
            y = 2.1 + index * 0.5
            shapes.append(((19, 0), (strip + 0.055, y, strip + 0.245, y + 0.19)))
    return write(tmp_path, shapes)


def path_file(tmp_path, kind, extra=""):
    path = tmp_path / "paths.txt"
    path.write_text(f"path cell=case name=probe kind={kind} start_layer=Metal3 start=0,0,1,1 land=Metal2 "
                    f"end=22,2,28,8 window=-1,-1,31,11{extra}\n")
    return str(path)


def path_lines(gds, checks):
    layout, cell = measure_rules.load(gds)
    return measure_rules.measure_path(layout, cell, measure_rules.read_checks(checks)[0][1])


def test_clamp_path_reads_its_narrowest_metal(tmp_path):
    lines = path_lines(path_case(tmp_path, 8.0), path_file(tmp_path, "clamp"))
    assert "narrowest metal 8.00 um" in lines[0][0] and lines[0][1]
    assert "Via1 20" in lines[1][0] and lines[1][1]
    lines = path_lines(path_case(tmp_path, 4.0), path_file(tmp_path, "clamp"))
    assert "narrowest metal 4.00 um" in lines[0][0] and not lines[0][1]


def test_clamp_path_with_one_cut_per_drain_strip_fails(tmp_path):
    lines = path_lines(path_case(tmp_path, 8.0, strip_cuts=1), path_file(tmp_path, "clamp"))
    assert "Via1 2" in lines[1][0] and not lines[1][1]


def test_termination_path_is_held_to_the_kits_current_figures(tmp_path):
    # Metal3 carries 2 mA/um, so 2.5 um holds 5 mA and 1.5 um only 3 mA
    lines = path_lines(path_case(tmp_path, 2.5), path_file(tmp_path, "termination"))
    assert "carries 5.00 mA" in lines[0][0] and lines[0][1]
    assert lines[1][1]
    lines = path_lines(path_case(tmp_path, 1.5), path_file(tmp_path, "termination"))
    assert "carries 3.00 mA" in lines[0][0] and not lines[0][1]


def test_termination_path_with_too_few_cuts_fails(tmp_path):
    # a 2.5 um line with cuts 3 um apart holds 4 Via2, 1.6 mA against 4
    lines = path_lines(path_case(tmp_path, 2.5, via2_pitch=3.0), path_file(tmp_path, "termination"))
    assert "Via2 4" in lines[1][0] and not lines[1][1]


def test_input_path_is_held_to_the_stack_width(tmp_path):
    lines = path_lines(path_case(tmp_path, 3.0), path_file(tmp_path, "input"))
    assert "narrowest metal 3.00 um" in lines[0][0] and lines[0][1]
    assert "Via2" in lines[1][0] and "Via1" not in lines[1][0] and lines[1][1]
    lines = path_lines(path_case(tmp_path, 2.0), path_file(tmp_path, "input"))
    assert "narrowest metal 2.00 um" in lines[0][0] and not lines[0][1]


def test_a_path_that_never_reaches_its_end_fails(tmp_path):
    checks = path_file(tmp_path, "clamp")
    text = open(checks).read().replace("end=22,2,28,8", "end=40,2,45,8")
    open(checks, "w").write(text)
    lines = path_lines(path_case(tmp_path, 8.0), checks)
    assert "narrowest metal 0.00 um" in lines[0][0] and not lines[0][1]
    assert not lines[1][1]


def test_a_missing_or_garbled_path_file_fails(tmp_path):
    gds = path_case(tmp_path, 8.0)
    assert measure_rules.main(["--paths", str(tmp_path / "none.txt"), gds]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("path cell=case name=probe kind=clamp start=0,0,1\n")
    assert measure_rules.main(["--paths", str(garbled), gds]) == 1
    elsewhere = tmp_path / "elsewhere.txt"
    elsewhere.write_text(open(path_file(tmp_path, "clamp")).read().replace("cell=case", "cell=other"))
    assert measure_rules.main(["--paths", str(elsewhere), gds]) == 1


# Clamp rings: a 2 x 4 um device inside a 0.5 um ring of Activ
def ring_case(tmp_path, gap=False, implant=True, well=False):
    sides = [(-1.5, -1.5, 3.5, -1.0), (-1.5, 5.0, 3.5, 5.5), (-1.5, -1.5, -1.0, 5.5), (3.0, -1.5, 3.5, 5.5)]
    if gap:
        sides[3] = (3.0, -1.5, 3.5, 2.0)
    shapes = [(measure_rules.ACTIV, (0, 0, 2, 4))]
    for side in sides:
        shapes.append((measure_rules.ACTIV, side))
        x, y = (side[0] + side[2]) / 2, (side[1] + side[3]) / 2
        shapes.append((measure_rules.CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)))
        if implant:
            shapes.append((measure_rules.PSD, (side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)))
    if well:
        shapes.append((measure_rules.NWELL, (-2, -2, 4, 6)))
    return write(tmp_path, shapes)


def ring_lines(gds, kind="p"):
    layout, cell = measure_rules.load(gds)
    fields = {"cell": "case", "name": "probe", "kind": kind, "device": [0, 0, 2, 4]}
    return measure_rules.measure_ring(layout, cell, fields)


def test_a_closed_ring_holds(tmp_path):
    lines = ring_lines(ring_case(tmp_path))
    assert "closed, P+" in lines[0][0] and "4 contacts" in lines[0][0] and lines[0][1]


def test_an_open_ring_fails(tmp_path):
    lines = ring_lines(ring_case(tmp_path, gap=True))
    assert "open" in lines[0][0] and not lines[0][1]


def test_a_ring_of_the_wrong_implant_fails(tmp_path):
    assert not ring_lines(ring_case(tmp_path), kind="n")[0][1]
    assert ring_lines(ring_case(tmp_path, implant=False, well=True), kind="n")[0][1]
    assert not ring_lines(ring_case(tmp_path, implant=False, well=False), kind="n")[0][1]
