# Draws the faintpad core with klayout.db: run as `klayout -zz -r layout/draw_core.py -rd out=build/gds`
import os

import klayout.db as db

OUT = globals().get("out", "build/gds")

# Layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PASSIV = (9, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
DFPAD = (41, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25),
        METAL5: (67, 25), TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def um(value):
    return int(round(value * 1000))


def box(cell, layer, left, bottom, right, top):
    """A rectangle in um."""
    cell.shapes(layout.layer(*layer)).insert(db.Box(um(left), um(bottom), um(right), um(top)))


def label(cell, layer, name, x, y):
    """A port label on a metal's text purpose, which Magic and the kit's LVS read as a pin."""
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(db.Point(um(x), um(y)))))


def pcell(name, **parameters):
    """One kit PCell from SG13_dev. Parameters are strings such as '2u'."""
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise SystemExit(f"SG13_dev has no PCell {name}")
    return cell


def place(parent, child, x, y, rotation=0):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, False, db.Point(um(x), um(y)))))


def write(cell):
    """Each cell goes to its own GDS with everything below it."""
    os.makedirs(OUT, exist_ok=True)
    cell.write(os.path.join(OUT, f"{cell.name}.gds"))


# fp_term
def draw_term():
    """Four 4 um rppd bars side by side, pad side at the bottom, vterm at the top."""
    cell = layout.create_cell("fp_term")
    bar = pcell("rppd", w="4u", l="2.815u", b="0", ps="0.18u")
    pitch = 6.0
    for index in range(4):
        x = index * pitch
        place(cell, bar, x, 0)
        box(cell, METAL1, x + 0.02, -1.2, x + 3.98, -0.13)
        box(cell, METAL1, x + 0.02, 2.945, x + 3.98, 4.2)
    box(cell, METAL1, 0.02, -1.2, 3 * pitch + 3.98, -0.7)
    box(cell, METAL1, 0.02, 3.7, 3 * pitch + 3.98, 4.2)
    label(cell, METAL1, "pad", 1.0, -0.95)
    label(cell, METAL1, "vterm", 1.0, 3.95)
    tie = pcell("ptap1", w="1u", l="1u")
    place(cell, tie, 26.0, 0)
    label(cell, METAL1, "vss", 26.5, 0.5)
    return cell


# fp_clamps
def draw_clamps():
    """Grounded-gate NMOS and gate-tied PMOS, four 4 um fingers each.

    The drains are the two inner strips of each device, so the pad sees two minimum drains per clamp.
    """
    cell = layout.create_cell("fp_clamps")
    nmos = pcell("nmos", w="16u", l="0.13u", ng="4")
    pmos = pcell("pmos", w="16u", l="0.13u", ng="4")
    sources = (0.07, 1.09, 2.11)
    drains = (0.58, 1.60)

    for device, x0, rail in ((nmos, 0.0, "vss"), (pmos, 6.0, "vdd")):
        place(cell, device, x0, 0)

        # gates strapped below the fingers, contacted under the middle source
        box(cell, GATPOLY, x0 + 0.34, -0.5, x0 + 2.0, -0.18)
        box(cell, CONT, x0 + 1.09, -0.42, x0 + 1.25, -0.26)

        # sources and gate to the rail
        for x in sources:
            box(cell, METAL1, x0 + x, -1.2, x0 + x + 0.16, 0.0)
        box(cell, METAL1, x0 - 1.5, -1.6, x0 + 2.34, -1.0)

        # drains to the pad strap on Metal2
        for x in drains:
            box(cell, METAL1, x0 + x - 0.065, 4.0, x0 + x + 0.225, 5.0)
            box(cell, VIA1, x0 + x - 0.015, 4.6, x0 + x + 0.175, 4.79)
        box(cell, METAL2, x0 + 0.4, 4.45, x0 + 1.95, 4.95)

    # pad strap joining both clamps
    box(cell, METAL2, 0.4, 4.45, 7.95, 4.95)
    label(cell, METAL2, "pad", 4.0, 4.7)

    # substrate tie beside the NMOS, well tie beside the PMOS
    place(cell, pcell("ptap1", w="1u", l="4u"), -1.5, 0)
    box(cell, METAL1, -1.42, -1.6, -0.58, 0.2)
    label(cell, METAL1, "vss", -1.0, -1.3)
    place(cell, pcell("ntap1", w="1u", l="4u"), 9.0, 0)
    box(cell, NWELL, 5.69, -0.31, 10.24, 4.31)
    box(cell, METAL1, 6.0 - 1.5, -1.6, 9.92, -1.0)
    box(cell, METAL1, 9.08, -1.6, 9.92, 0.2)
    label(cell, METAL1, "vdd", 9.5, -1.3)
    return cell


if __name__ == "__main__" or True:
    for drawn in (draw_term(), draw_clamps()):
        write(drawn)
