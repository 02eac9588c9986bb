import pathlib
import re

import klayout.db as db
import pytest

from layout.write_lef import LefError, write_lef

METAL1 = (8, 0)
METAL2 = (10, 0)
TEXT1 = (8, 25)
TEXT2 = (10, 25)


def small_macro(folder, labels, origin=(0, 0)):
    """A 20 x 10 um cell with a Metal1 bar under each label, and its schematic."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("macro")
    x0, y0 = origin
    cell.shapes(layout.layer(*METAL1)).insert(db.Box(x0, y0, x0 + 20000, y0 + 10000))
    for name, (x, y), layer in labels:
        drawing, text = layer
        cell.shapes(layout.layer(*drawing)).insert(db.Box(x0 + x - 500, y0 + y - 500, x0 + x + 500, y0 + y + 500))
        cell.shapes(layout.layer(*text)).insert(db.Text(name, db.Trans(db.Point(x0 + x, y0 + y))))
    layout.write(str(folder / "macro.gds"))
    ports = " ".join(name for name, _, _ in labels)
    (folder / "macro.spice").write_text(f".subckt macro {ports}\n.ends macro\n")
    return folder / "macro.gds", folder / "macro.spice"


def rects(text, block):
    """Layer and rectangles of one PIN or the OBS block of a LEF."""
    found = re.search(rf"^  {block}\n(.*?)^  END", text, re.MULTILINE | re.DOTALL)
    assert found, block
    layers = {}
    layer = None
    for line in found.group(1).splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            layers.setdefault(layer, []).append(tuple(float(value) for value in words[1:5]))
    return layers


def test_pins_and_full_obstruction(tmp_path):
    gds, schematic = small_macro(tmp_path, [("pad", (2000, 5000), (METAL2, TEXT2)), ("vss", (18000, 1000), (METAL1, TEXT1))])
    width, height = write_lef(gds, "macro", schematic, tmp_path / "macro.lef")
    assert (width, height) == (20.0, 10.0)
    text = (tmp_path / "macro.lef").read_text()
    assert "SIZE 20.000 BY 10.000 ;" in text
    assert rects(text, "PIN pad") == {"Metal2": [(1.5, 4.5, 2.5, 5.5)]}
    assert "USE GROUND ;" in text

    # The vss label sits on the cell's whole Metal1 plate, which becomes its pin
    assert rects(text, "PIN vss") == {"Metal1": [(0.0, 0.0, 20.0, 10.0)]}
    obstruction = rects(text, "OBS")
    assert set(obstruction) == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
    assert all(boxes == [(0.0, 0.0, 20.0, 10.0)] for boxes in obstruction.values())


def test_well_pin_is_left_open(tmp_path):
    gds, schematic = small_macro(tmp_path, [("nwell", (5000, 5000), (METAL1, TEXT1)), ("pad", (2000, 5000), (METAL2, TEXT2))])
    write_lef(gds, "macro", schematic, tmp_path / "macro.lef")
    text = (tmp_path / "macro.lef").read_text()
    well = re.search(r"^  PIN nwell\n(.*?)^  END nwell", text, re.MULTILINE | re.DOTALL).group(1)
    assert 'PROPERTY connection "open" ;' in well
    pad = re.search(r"^  PIN pad\n(.*?)^  END pad", text, re.MULTILINE | re.DOTALL).group(1)
    assert "PROPERTY" not in pad


def test_port_without_label_fails(tmp_path):
    gds, schematic = small_macro(tmp_path, [("pad", (2000, 5000), (METAL2, TEXT2))])
    schematic.write_text(".subckt macro pad vss\n.ends macro\n")
    with pytest.raises(LefError, match="no label for the ports vss"):
        write_lef(gds, "macro", schematic, tmp_path / "macro.lef")


def test_label_off_its_metal_fails(tmp_path):
    gds, schematic = small_macro(tmp_path, [("pad", (2000, 5000), (METAL1, TEXT2))])
    with pytest.raises(LefError, match="sits on no Metal2"):
        write_lef(gds, "macro", schematic, tmp_path / "macro.lef")


def test_unknown_port_fails(tmp_path):
    gds, schematic = small_macro(tmp_path, [("spare", (2000, 5000), (METAL1, TEXT1))])
    with pytest.raises(LefError, match="no direction and use"):
        write_lef(gds, "macro", schematic, tmp_path / "macro.lef")


def test_cell_off_the_origin_fails(tmp_path):
    gds, schematic = small_macro(tmp_path, [("pad", (2000, 5000), (METAL2, TEXT2))], origin=(1000, 0))
    with pytest.raises(LefError, match="origin"):
        write_lef(gds, "macro", schematic, tmp_path / "macro.lef")


def test_missing_files_fail(tmp_path):
    gds, schematic = small_macro(tmp_path, [("pad", (2000, 5000), (METAL2, TEXT2))])
    with pytest.raises(LefError, match="has no cell other"):
        write_lef(gds, "other", schematic, tmp_path / "macro.lef")
    schematic.write_text(".subckt other pad\n.ends other\n")
    with pytest.raises(LefError, match="no .subckt macro"):
        write_lef(gds, "macro", schematic, tmp_path / "macro.lef")
    with pytest.raises((OSError, RuntimeError)):
        write_lef(tmp_path / "none.gds", "macro", schematic, tmp_path / "macro.lef")
    assert not pathlib.Path(tmp_path / "macro.lef").exists()


def test_pair_well_pins_are_left_open(tmp_path):
    gds, schematic = small_macro(tmp_path, [("nwell_p", (5000, 5000), (METAL1, TEXT1)),
                                            ("nwell_n", (15000, 5000), (METAL1, TEXT1)),
                                            ("code_n2", (18000, 9000), (METAL2, TEXT2))])
    write_lef(gds, "macro", schematic, tmp_path / "macro.lef")
    text = (tmp_path / "macro.lef").read_text()
    for well in ("nwell_p", "nwell_n"):
        block = re.search(rf"^  PIN {well}\n(.*?)^  END {well}", text, re.MULTILINE | re.DOTALL).group(1)
        assert 'PROPERTY connection "open" ;' in block
    code = re.search(r"^  PIN code_n2\n(.*?)^  END code_n2", text, re.MULTILINE | re.DOTALL).group(1)
    assert "DIRECTION INPUT ;" in code and "PROPERTY" not in code


ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_drawn_pair_abstract():
    """The pair's LEF from make layout: every port a pin at the outer edge, bar the bond pads, all obstructed."""
    lef = ROOT / "build" / "lef" / "faintpad_pair.lef"
    if not lef.exists():
        pytest.fail(f"{lef} is missing: run make layout first")
    text = lef.read_text()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    width, height = float(size.group(1)), float(size.group(2))
    schematic = (ROOT / "cells" / "faintpad_pair.spice").read_text().replace("\n+", " ")
    ports = re.search(r"^\.subckt faintpad_pair (.*)$", schematic, re.MULTILINE).group(1).split()
    assert len(ports) == 16
    for port in ports:
        pin = rects(text, f"PIN {port}")
        boxes = [box for layer in pin.values() for box in layer]
        assert boxes, port
        if port in ("pad_p", "pad_n"):
            assert list(pin) == ["TopMetal2"]
            continue
        on_edge = any(box[0] <= 0.001 or box[1] <= 0.001 or box[2] >= width - 0.001 or box[3] >= height - 0.001
                      for box in boxes)
        assert on_edge, f"{port} does not reach the pair's outer edge"
    for well in ("nwell_p", "nwell_n"):
        block = re.search(rf"^  PIN {well}\n(.*?)^  END {well}", text, re.MULTILINE | re.DOTALL).group(1)
        assert 'PROPERTY connection "open" ;' in block
    obstruction = rects(text, "OBS")
    assert set(obstruction) == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
    assert all(boxes == [(0.0, 0.0, width, height)] for boxes in obstruction.values())
