# Draws the faintpad core with klayout.db: run as `klayout -zz -r layout/draw_core.py -rd out=build/gds`
import os
import sys

import klayout.db as db

OUT = globals().get("out", "build/gds")

# Layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PASSIV = (9, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
DFPAD = (41, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
DIODE = (99, 31)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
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


def fail(message):
    """Stop with a non-zero exit. KLayout exits 0 on SystemExit with a message, so the code is given."""
    print(message, file=sys.stderr)
    raise SystemExit(1)


def pcell(name, **parameters):
    """One kit PCell from SG13_dev. Parameters are strings such as '2u'."""
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        fail(f"SG13_dev has no PCell {name}")
    return cell


def place(parent, child, x, y, rotation=0):
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, False, db.Point(um(x), um(y)))))


def write(cell):
    """Each cell goes to its own GDS with everything below it."""
    os.makedirs(OUT, exist_ok=True)
    cell.write(os.path.join(OUT, f"{cell.name}.gds"))


def snap(value):
    """To the kit's 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def cuts(cell, layer, size, pitch, left, bottom, right, top):
    """A centred array of square cuts that fits inside the box."""
    columns = max(1, int((right - left - size) / pitch + 1e-6) + 1)
    rows = max(1, int((top - bottom - size) / pitch + 1e-6) + 1)
    x0 = snap((left + right - (columns - 1) * pitch - size) / 2)
    y0 = snap((bottom + top - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            box(cell, layer, x, y, x + size, y + size)


def rim_sites(radius, pitch):
    """Evenly spaced points on a square path of the given half width, with the side each lies on."""
    count = int(2 * radius / pitch)
    sites = []
    for index in range(count + 1):
        along = snap(-radius + index * 2 * radius / count)
        sites += [(along, -radius, True), (along, radius, True)]
        if 0 < index < count:
            sites += [(-radius, along, False), (radius, along, False)]
    return sites


def square(cell, layer, x, y, size):
    """A square cut centred on (x, y), on the drawing grid."""
    left = snap(x - size / 2)
    bottom = snap(y - size / 2)
    box(cell, layer, left, bottom, left + size, bottom + size)


# fp_term
TERM_BUS_BOTTOM = -2.4
TERM_STACK = (7.0, 15.0)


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
        cuts(cell, VIA1, 0.19, 0.48, x + 0.07, -1.15, x + 3.93, -0.18)
    box(cell, METAL1, 0.02, -1.2, 3 * pitch + 3.98, -0.7)

    # Pad side on Metal2 under a stack to TopMetal1
    # Metal2 carries 2 mA/um and Via1 0.4 mA per cut, so the 4 mA peak needs a 2 um bus and ten cuts.
    box(cell, METAL2, 0.02, TERM_BUS_BOTTOM, 3 * pitch + 3.98, -0.13)
    via_stack(cell, TERM_STACK[0], TERM_BUS_BOTTOM, TERM_STACK[1], -0.13, METAL2, TOPMETAL1)
    box(cell, METAL1, 0.02, 3.7, 3 * pitch + 3.98, 4.2)
    label(cell, METAL1, "pad", 1.0, -0.95)
    label(cell, METAL1, "vterm", 1.0, 3.95)
    tie = pcell("ptap1", w="1u", l="1u")
    place(cell, tie, -3.0, 0)
    label(cell, METAL1, "vss", -2.5, 0.5)
    return cell


# fp_clamps
CLAMP_PLATE = 8.0      # pad-side landing over each clamp, as wide as its two 4 um drain strips together
RING_GAP = 0.7         # device Activ to the ring's inner edge
RING_WIDTH = 0.5
PMOS_AT = 9.0          # PMOS clamp origin; its ring sits over 4 um from the NMOS ring


def draw_ring(cell, left, bottom, right, top, plus):
    """A closed tap ring of Activ with contacts and Metal1, P+ for the substrate or N+ for a well."""
    width = RING_WIDTH
    sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
             (left, bottom, left + width, top), (right - width, bottom, right, top)]
    for x0, y0, x1, y1 in sides:
        box(cell, ACTIV, x0, y0, x1, y1)
        box(cell, METAL1, x0, y0, x1, y1)
        if plus:
            box(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    for x0, y0, x1, y1 in sides[:2]:
        cuts(cell, CONT, 0.16, 0.36, x0 + width + 0.07, y0 + 0.07, x1 - width - 0.07, y1 - 0.07)
    for x0, y0, x1, y1 in sides[2:]:
        cuts(cell, CONT, 0.16, 0.36, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)


def draw_clamps():
    """Grounded-gate NMOS in a P+ ring to vss and gate-tied PMOS in an N+ ring to vdd, four 4 um fingers each.

    The drains are the two inner strips of each device. Each clamp gets its own 8 um square stack from
    Metal2 to TopMetal1 over it, reached from the drain strips by a full column of Via1 on each.
    """
    cell = layout.create_cell("fp_clamps")
    nmos = pcell("nmos", w="16u", l="0.13u", ng="4")
    pmos = pcell("pmos", w="16u", l="0.13u", ng="4")
    sources = (0.07, 1.09, 2.11)
    drains = (0.58, 1.60)
    device_right, device_top = 2.34, 4.0
    centre_x, centre_y = device_right / 2, device_top / 2
    ring_left = -RING_GAP - RING_WIDTH
    ring_bottom = -1.2 - RING_WIDTH
    ring_right = device_right + RING_GAP + RING_WIDTH
    ring_top = device_top + RING_GAP + RING_WIDTH

    for device, x0, rail, plus in ((nmos, 0.0, "vss", True), (pmos, PMOS_AT, "vdd", False)):
        place(cell, device, x0, 0)

        # gates strapped below the fingers, contacted under the middle source
        box(cell, GATPOLY, x0 + 0.34, -0.5, x0 + 2.0, -0.18)
        box(cell, CONT, x0 + 1.09, -0.42, x0 + 1.25, -0.26)

        # sources and gate down to the ring
        for x in sources:
            box(cell, METAL1, x0 + x, ring_bottom + RING_WIDTH, x0 + x + 0.16, 0.0)

        # ring, with the well round the N+ one
        draw_ring(cell, x0 + ring_left, ring_bottom, x0 + ring_right, ring_top, plus)
        if not plus:
            box(cell, NWELL, x0 + ring_left - 0.31, ring_bottom - 0.31, x0 + ring_right + 0.31, ring_top + 0.31)
        label(cell, METAL1, rail, x0 + ring_left + RING_WIDTH / 2, centre_y)

        # drain strips widened for a full Via1 column each
        for x in drains:
            box(cell, METAL1, x0 + x - 0.065, 0.0, x0 + x + 0.225, device_top)
            cuts(cell, VIA1, 0.19, 0.41, x0 + x - 0.015, 0.05, x0 + x + 0.175, device_top - 0.05)

        # pad-side stack over the device
        half = CLAMP_PLATE / 2
        via_stack(cell, x0 + centre_x - half, centre_y - half, x0 + centre_x + half, centre_y + half,
                  METAL2, TOPMETAL1)

    # both stacks joined on TopMetal1
    half = CLAMP_PLATE / 2
    box(cell, TOPMETAL1, centre_x - half, centre_y - half, PMOS_AT + centre_x + half, centre_y + half)
    label(cell, TOPMETAL1, "pad", PMOS_AT / 2 + centre_x, centre_y)
    return cell


# Pad outline, shared by both pads
OPENING = 30.0     # half width of the passivation opening
PLATE = 32.1       # half width of the metal plates and of the pad marker
LEAD_END = 40.1    # right end of the top-metal lead
LEAD_HALF = 5.0


def draw_opening(cell):
    """Opening, marker, top plates and their lead to the right.

    A 64.2 um TopMetal1 leaves only 2.1 um beside the opening, too little for a
    0.9 um TopVia2 with 1.4 um of enclosure, so the TopVia2 array sits on the lead.
    The lead runs 8 um past the marker because the kit recommends 7 um for any
    metal that leaves a pad (Pad.fR).
    """
    box(cell, PASSIV, -OPENING, -OPENING, OPENING, OPENING)
    box(cell, DFPAD, -PLATE, -PLATE, PLATE, PLATE)
    for layer in (TOPMETAL1, TOPMETAL2):
        box(cell, layer, -PLATE, -PLATE, PLATE, PLATE)
        box(cell, layer, PLATE, -LEAD_HALF, LEAD_END, LEAD_HALF)
    cuts(cell, TOPVIA2, 0.9, 1.96, PLATE + 1.4, -LEAD_HALF + 1.4, LEAD_END - 1.4, LEAD_HALF - 1.4)
    label(cell, TOPMETAL2, "pad", LEAD_END - 1.0, 0.0)


def substrate_tie(cell, x, y):
    """A 1 um ptap1 with its lower left corner at (x, y), labelled vss."""
    place(cell, pcell("ptap1", w="1u", l="1u"), x, y)
    label(cell, METAL1, "vss", x + 0.5, y + 0.5)


# fp_pad
# Each lower metal costs mostly edge, so Metal1 to Metal5 are short stacked bars, not rings.
# They sit 4 um inside the plate edge, where their outer fringe still lands on the P+, and
# the N-well runs 4 um past the plates to take more of the top plates' fringe in series.
RIM = 28.0          # half width of the square on which the bars sit
BAR_SITES = (-24.0, -12.0, 0.0, 12.0, 24.0)
BAR_LENGTH = 2.0
LOWER = [(METAL1, VIA1, 0.19, 0.5), (METAL2, VIA2, 0.19, 0.5), (METAL3, VIA3, 0.19, 0.5),
         (METAL4, VIA4, 0.19, 0.5), (METAL5, TOPVIA1, 0.42, 0.62)]
WELL = 36.1         # half width of the N-well plate
RES_BOTTOM = -26.0


def draw_pad():
    """Sparse Metal1 to Metal5 bars over a P+ plate in an N-well, each biased through rhigh."""
    cell = layout.create_cell("fp_pad")
    draw_opening(cell)

    # Lower bars, five on each side, each a stack with one via to the layer above
    sites = [(along, side * RIM, True) for side in (-1, 1) for along in BAR_SITES]
    sites += [(side * RIM, along, False) for side in (-1, 1) for along in BAR_SITES]
    for metal, via, size, width in LOWER:
        for x, y, horizontal in sites:
            half_x, half_y = (BAR_LENGTH / 2, width / 2) if horizontal else (width / 2, BAR_LENGTH / 2)
            box(cell, metal, snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))
            square(cell, via, x, y, size)

    # P+ plate and N-well
    box(cell, ACTIV, -PLATE, -PLATE, PLATE, PLATE)
    box(cell, PSD, -PLATE - 0.18, -PLATE - 0.18, PLATE + 0.18, PLATE + 0.18)
    box(cell, DIODE, -PLATE - 0.02, -PLATE - 0.02, PLATE + 0.02, PLATE + 0.02)
    box(cell, NWELL, -WELL, -WELL, WELL, WELL)

    # Plate contacts along its left edge
    resistor_plate = -WELL - 1.9
    resistor_well = resistor_plate - 2.0
    contact_left = -PLATE + 0.07
    cuts(cell, CONT, 0.16, 0.34, contact_left, 18.0, contact_left + 0.16, 24.0)
    box(cell, METAL1, contact_left - 0.05, 17.9, contact_left + 0.21, 24.41)
    box(cell, METAL1, resistor_plate + 0.02, 24.0, contact_left + 0.21, 24.41)
    label(cell, METAL1, "plate", resistor_plate + 0.25, 24.2)

    # Bias resistors, 50 um of rhigh each
    resistor = pcell("rhigh", w="0.5u", l="50u", b="0", ps="0.18u")
    place(cell, resistor, resistor_plate, RES_BOTTOM)
    place(cell, resistor, resistor_well, RES_BOTTOM)

    # Well tie on a tab that reaches 11.2 um past the opening
    tie_x = min(-42.5, resistor_well - 3.0)
    tie_y = 27.5
    box(cell, NWELL, tie_x - 0.24, tie_y - 0.24, -WELL, tie_y + 1.24)
    place(cell, pcell("ntap1", w="1u", l="1u"), tie_x, tie_y)
    box(cell, METAL1, resistor_well + 0.02, 24.15, resistor_well + 0.48, tie_y + 0.75)
    box(cell, METAL1, tie_x + 0.08, tie_y + 0.25, resistor_well + 0.48, tie_y + 0.75)
    label(cell, METAL1, "nwell", tie_x + 0.5, tie_y + 0.5)

    # Supply ends
    box(cell, METAL1, resistor_well - 0.5, RES_BOTTOM - 1.0, resistor_well + 0.48, RES_BOTTOM - 0.15)
    label(cell, METAL1, "vdd", resistor_well - 0.01, RES_BOTTOM - 0.6)
    tie_bottom = -42.0
    box(cell, METAL1, resistor_plate + 0.02, tie_bottom + 0.5, resistor_plate + 0.48, RES_BOTTOM - 0.15)
    substrate_tie(cell, resistor_plate - 0.25, tie_bottom)
    return cell


def well_size(cell):
    """Area in um^2 and perimeter in um of the N-well under the opening, the numbers the well wrappers carry.

    In fp_core the clamps and the bank have wells of their own, so only the one under the pad counts.
    """
    return well_size_at(cell, 0, 0)


def well_size_at(cell, x, y):
    """The same for the well under the point (x, y) in um, the opening's centre in a cell that places the pad."""
    wells = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).merged()
    well = wells.interacting(db.Region(db.Box(um(x) - 1, um(y) - 1, um(x) + 1, um(y) + 1)))
    return well.area() * layout.dbu ** 2, well.perimeter() * layout.dbu


def tie_clearance(cell):
    """Smallest distance from the opening to any Activ but the pad's own plate, in um.

    A tie 8.5 um from the opening, behind the plate, passed the kit's DRC here, because the
    plate's own edge stands between them for Pad.d1R, so the script measures the distance itself.
    """
    opening = db.Box(um(-OPENING), um(-OPENING), um(OPENING), um(OPENING))
    nearest = None
    for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).merged().each():
        area = polygon.bbox()
        if area.overlaps(opening):
            continue
        dx = max(0, area.left - opening.right, opening.left - area.right)
        dy = max(0, area.bottom - opening.top, opening.bottom - area.top)
        distance = (dx ** 2 + dy ** 2) ** 0.5 * layout.dbu
        nearest = distance if nearest is None else min(nearest, distance)
    return nearest


# fp_refpad
STACK = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2]


def draw_refpad():
    """Solid Metal1 to TopMetal2 with vias between every pair of layers."""
    cell = layout.create_cell("fp_refpad")
    draw_opening(cell)
    for layer in (METAL1, METAL2, METAL3, METAL4, METAL5):
        box(cell, layer, -PLATE, -PLATE, PLATE, PLATE)
    for layer in (VIA1, VIA2, VIA3, VIA4):
        for x, y, _ in rim_sites(PLATE - 1.0, 2.0):
            square(cell, layer, x, y, 0.19)
    for x, y, _ in rim_sites(PLATE - 1.0, 2.0):
        square(cell, TOPVIA1, x, y, 0.42)
    substrate_tie(cell, -42.5, -0.5)
    return cell


# fp_kitpad
def draw_kitpad():
    """The kit's own bondpad PCell at its defaults, square and as large as our plates, beside a substrate tie."""
    cell = layout.create_cell("fp_kitpad")
    place(cell, pcell("bondpad", shape="square", diameter=f"{2 * PLATE}u"), 0, 0)
    label(cell, TOPMETAL2, "pad", 0.0, 0.0)
    substrate_tie(cell, -42.5, -0.5)
    return cell


def stack_nets(cell):
    """Nets formed by the pad stack, joined through its vias. The tie's Metal1 is left out."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = [l2n.make_layer(layout.layer(*layer), f"layer{index}") for index, layer in enumerate(STACK)]
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    plate = db.Box(um(-PLATE), um(-PLATE), um(PLATE), um(PLATE))
    count = 0
    # The netlist is flat, and its one circuit need not carry the cell's name.
    circuit = next(l2n.netlist().each_circuit_top_down())
    for net in circuit.each_net():
        touches = any(not l2n.shapes_of_net(net, layer, True).interacting(db.Region(plate)).is_empty()
                      for layer in layers)
        if touches:
            count += 1
    return count


# fp_bank
def draw_bank():
    """Seven 12 um cap_cmim units in one row, bits 2-1-2-0-2-1-2, with the code buffers at the left end.

    Each switch and pull-up sits under its own unit's Metal5 bottom plate and reaches it through a
    short via stack, because every fF on a bottom plate adds to the pad at code 000. The enables
    run on Metal3 just above the plates for the same reason.
    """
    cell = layout.create_cell("fp_bank")

    def via_column(x, bottom, count, vias):
        """A column of 0.19 um cuts centred on x, 0.41 um apart, on each via layer given."""
        for layer in vias:
            for index in range(count):
                y = bottom + 0.41 * index
                box(cell, layer, x - 0.095, y, x + 0.095, y + 0.19)

    plate = 13.2
    pitch = 14.0
    row_left = 15.0
    row_right = row_left + 6 * pitch + plate
    strap_right = row_right + pitch
    vss_strap = (-2.6, -1.0)
    vdd_rail = (12.3, 13.1)
    switch_y = 0.6
    enable_lines = [(13.80, 14.18), (14.50, 14.88), (15.20, 15.58)]
    code_lines = [4.0, 4.7, 5.4]

    # Supplies
    # The switches return the whole pad current through vss, so it is a strap of Metal1 to
    # Metal4 below the plates rather than a rail under them.
    for layer in (METAL1, METAL2, METAL3, METAL4):
        box(cell, layer, 0.0, vss_strap[0], strap_right, vss_strap[1])
    for layer in (VIA1, VIA2, VIA3):
        for row in (vss_strap[0] + 0.3, vss_strap[1] - 0.49):
            for index in range(int((strap_right - 0.6) / 0.8)):
                x = 0.3 + 0.8 * index
                box(cell, layer, x, row, x + 0.19, row + 0.19)
    box(cell, METAL1, 0.0, vdd_rail[0], row_right, vdd_rail[1])
    label(cell, METAL1, "vss", 0.2, sum(vss_strap) / 2)
    label(cell, METAL1, "vdd", 0.2, sum(vdd_rail) / 2)

    # Code buffers, two inverters for each bit
    tie = pcell("ptap1", w="1u", l="1u")
    well_tie = pcell("ntap1", w="1u", l="1u")
    place(cell, tie, 0.5, 2.0)
    box(cell, METAL1, 0.58, vss_strap[1] - 0.1, 1.42, 2.5)
    columns = [2.5, 4.4, 6.5, 8.4, 10.5, 12.4]
    for bit in range(3):
        for stage in range(2):
            x = columns[2 * bit + stage]
            nmos_width, pmos_width = (0.5, 1.0) if stage == 0 else (1.0, 2.0)
            nmos = pcell("nmos", w=f"{nmos_width}u", l="0.13u", ng="1")
            pmos = pcell("pmos", w=f"{pmos_width}u", l="0.13u", ng="1")
            pmos_y = 11.6 - pmos_width
            place(cell, nmos, x, 2.0)
            place(cell, pmos, x, pmos_y)
            box(cell, METAL1, x + 0.07, vss_strap[1] - 0.1, x + 0.23, 2.0 + nmos_width)
            box(cell, METAL1, x + 0.07, pmos_y, x + 0.23, vdd_rail[1])
            box(cell, METAL1, x + 0.58, 2.0, x + 0.74, pmos_y + pmos_width)
            box(cell, GATPOLY, x + 0.34, 2.0 + nmos_width, x + 0.47, pmos_y)

            # Input contact left of the gate line
            y = code_lines[bit] if stage == 0 else 6.5
            box(cell, GATPOLY, x - 0.22, y - 0.15, x + 0.47, y + 0.15)
            box(cell, CONT, x - 0.15, y - 0.08, x + 0.01, y + 0.08)
            box(cell, METAL1, x - 0.55, y - 0.15, x + 0.06, y + 0.15)
            if stage == 0:
                box(cell, VIA1, x - 0.50, y - 0.095, x - 0.31, y + 0.095)
                box(cell, METAL2, 0.0, y - 0.15, x - 0.26, y + 0.15)
                label(cell, METAL2, f"code{bit}", 0.2, y)
                box(cell, METAL1, x + 0.58, 6.35, columns[2 * bit + 1] - 0.5, 6.65)
            else:
                top = enable_lines[bit][1]
                box(cell, METAL1, x + 0.52, 7.4, x + 0.80, 7.9)
                box(cell, VIA1, x + 0.565, 7.55, x + 0.755, 7.74)
                box(cell, METAL2, x + 0.52, 7.5, x + 0.80, top + 0.005)
                box(cell, VIA2, x + 0.565, top - 0.285, x + 0.755, top - 0.095)
                box(cell, METAL3, x + 0.52, enable_lines[bit][0], row_right, top)
    box(cell, NWELL, 2.0, 9.2, 13.6, 13.44)
    for x in (3.7, 9.0):
        place(cell, well_tie, x, 12.2)

    # Units
    unit_cap = pcell("cmim", w="12u", l="12u")
    switch = pcell("nmos", w="14u", l="0.13u", ng="2")
    pull_up = pcell("pmos", w="0.15u", l="2u", ng="1")
    bits = [2, 1, 2, 0, 2, 1, 2]
    for index, bit in enumerate(bits):
        x = row_left + index * pitch
        place(cell, unit_cap, x + 0.6, 0.6)
        enable_top = enable_lines[bit][1]

        # Substrate tie and switch, sources widened outwards down to the strap
        y = switch_y
        place(cell, tie, x + 0.6, y)
        box(cell, METAL1, x + 0.68, vss_strap[1] - 0.1, x + 1.52, y + 0.5)
        place(cell, switch, x + 2.2, y)
        box(cell, METAL1, x + 2.13, vss_strap[1] - 0.1, x + 2.43, y + 0.3)
        box(cell, METAL1, x + 3.29, vss_strap[1] - 0.1, x + 3.59, y + 0.3)

        # Drain up to the bottom plate
        # Only the lower half of the drain strip is widened for the via stack, and no wider than
        # the vias need, because its sidewall coupling to the two source strips is the largest
        # part of the bottom-plate wiring.
        box(cell, METAL1, x + 2.755, y, x + 2.965, y + 3.38)
        for layer in (METAL2, METAL3, METAL4):
            box(cell, layer, x + 2.76, y, x + 2.96, y + 3.38)
        via_column(x + 2.86, y + 0.05, 8, (VIA1, VIA2, VIA3, VIA4))

        # Gate strap and its stub up to the enable line
        box(cell, GATPOLY, x + 2.54, y + 7.18, x + 3.18, y + 7.62)
        box(cell, CONT, x + 2.78, y + 7.33, x + 2.94, y + 7.49)
        box(cell, METAL1, x + 2.72, y + 7.28, x + 3.0, y + 7.98)
        box(cell, VIA1, x + 2.765, y + 7.74, x + 2.955, y + 7.93)
        box(cell, METAL2, x + 2.72, y + 7.69, x + 3.0, enable_top + 0.005)
        box(cell, VIA2, x + 2.765, enable_top - 0.285, x + 2.955, enable_top - 0.095)

        # Pull-up in its own well, tied to the vdd rail
        box(cell, NWELL, x + 5.4, 7.4, x + 9.6, 13.44)
        place(cell, well_tie, x + 7.0, 12.2)
        place(cell, pull_up, x + 6.0, 8.4)
        box(cell, METAL1, x + 6.01, 8.4, x + 6.29, vdd_rail[1])

        # Pull-up gate, contacted below the device
        box(cell, GATPOLY, x + 7.2, 7.78, x + 7.56, 8.3)
        box(cell, CONT, x + 7.3, 7.88, x + 7.46, 8.04)
        box(cell, METAL1, x + 7.24, 7.3, x + 7.52, 8.09)
        box(cell, VIA1, x + 7.285, 7.38, x + 7.475, 7.57)
        box(cell, METAL2, x + 7.24, 7.33, x + 7.52, enable_top + 0.005)
        box(cell, VIA2, x + 7.285, enable_top - 0.285, x + 7.475, enable_top - 0.095)

        # Pull-up drain up to the bottom plate
        box(cell, METAL1, x + 8.44, 8.4, x + 9.3, 8.7)
        for layer in (METAL2, METAL3, METAL4):
            box(cell, layer, x + 8.95, 8.3, x + 9.25, 8.8)
        via_column(x + 9.1, 8.455, 1, (VIA1, VIA2, VIA3, VIA4))

        # Top plates joined on TopMetal1
        if index < len(bits) - 1:
            box(cell, TOPMETAL1, x + 12.27, 4.6, x + pitch + 0.93, 8.6)

    # Dummy units at both ends
    # Only the MIM is repeated, with both plates on the vss strap, so the end units' plates see the
    # same neighbours as the others and the dummies add nothing to the pad.
    for x in (row_left - pitch, row_left + 7 * pitch):
        place(cell, unit_cap, x + 0.6, 0.6)
        box(cell, METAL5, x + 4.6, vss_strap[0], x + 8.6, 0.0)
        box(cell, TOPMETAL1, x + 4.6, vss_strap[0], x + 8.6, 1.5)
        cuts(cell, VIA4, 0.19, 0.5, x + 4.7, vss_strap[0] + 0.1, x + 8.5, vss_strap[1] - 0.1)
        cuts(cell, TOPVIA1, 0.42, 0.84, x + 5.05, vss_strap[0] + 0.45, x + 8.15, -0.45)

    label(cell, TOPMETAL1, "pad", row_left + 3 * pitch + 6.6, 6.6)
    return cell



# Receiver
# Every size comes from this table, in um, so that the drawing follows the schematic's sizing.
RX_SIZES = {
    "series_width": 4.0, "series_length": 0.5,
    "protect_width": 2.0, "protect_length": 0.13, "protect_fingers": 2,
    "load_width": 1.0, "load_length": 3.7,
    "pair_width": 10.8, "pair_length": 0.13, "pair_fingers": 4,
    "cross_width": 8.0, "cross_length": 0.13, "cross_fingers": 4,
    "cross_cap_side": 11.55, "cross_res_width": 0.5, "cross_res_length": 7.6,
    "cm_width": 0.5, "cm_length": 34.0,
    "replica_width": 4.8, "replica_length": 0.13, "replica_fingers": 3,
    "ref_width": 86.4, "ref_length": 0.3, "ref_fingers": 9,
    "shift_width": 8.0, "shift_length": 1.0, "shift_fingers": 2,
    "bleed_width": 4.8, "bleed_length": 0.3, "bleed_fingers": 1,
    "mim_width": 31.25, "mim_length": 21.65,
    "decap_width": 28.0, "decap_length": 7.15,
    "tail_finger_width": 9.6, "tail_length": 0.3, "tail_fingers": 37, "cross_tail_fingers": 4,
}
RING = 0.6          # width of the substrate and guard rings
CHUNK_GAP = 0.5     # diffusion gap between the pieces of one row


def microns(value):
    return f"{round(value, 4):g}u"


class Mos:
    """One kit MOS PCell placed at (x, y), with the places of its strips and gates."""

    def __init__(self, cell, kind, finger_width, length, fingers, x, y):
        self.finger_width = snap(finger_width)
        self.length = length
        self.fingers = fingers
        self.pitch = length + 0.38
        self.x = x
        self.y = y
        self.right = x + fingers * self.pitch + 0.3
        self.top = y + self.finger_width
        device = pcell(kind, w=microns(self.finger_width * fingers), l=microns(length), ng=str(fingers))
        place(cell, device, x, y)

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.length

    def gate_centre(self, index):
        left, right = self.gate(index)
        return (left + right) / 2


def via1(cell, x, y):
    box(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(cell, x, y):
    box(cell, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via3(cell, x, y):
    box(cell, METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL4, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via12(cell, x, y):
    """Via1 and Via2 stacked, with enough Metal2 between them for its minimum area."""
    via1(cell, x, y)
    via2(cell, x, y)
    box(cell, METAL2, x - 0.3, y - 0.145, x + 0.3, y + 0.145)


def via23(cell, x, y):
    via2(cell, x, y)
    via3(cell, x, y)
    box(cell, METAL3, x - 0.3, y - 0.145, x + 0.3, y + 0.145)


def strip_vias(cell, x, bottom, top):
    """A column of Via1 on a 0.16 um source or drain strip, which is widened under it."""
    box(cell, METAL1, x - 0.145, bottom, x + 0.145, top)
    cuts(cell, VIA1, 0.19, 0.5, x - 0.095, bottom + 0.05, x + 0.095, top - 0.05)


def gate_contact_below(cell, mos, index):
    """Poly pad and contact under one gate, 0.39 um below the diffusion; returns the contact's centre."""
    left, right = mos.gate(index)
    centre = (left + right) / 2
    half = max(mos.length / 2, 0.15)
    bottom = mos.y
    box(cell, GATPOLY, left, bottom - 0.32, right, bottom - 0.18)
    box(cell, GATPOLY, centre - half, bottom - 0.62, centre + half, bottom - 0.32)
    box(cell, CONT, centre - 0.08, bottom - 0.55, centre + 0.08, bottom - 0.39)
    box(cell, METAL1, centre - 0.08, bottom - 0.6, centre + 0.08, bottom - 0.34)
    return centre, bottom - 0.47


def tie_ring(cell, left, bottom, right, top):
    """A closed P+ ring with contacts and Metal1 all round; the box is its outer edge."""
    sides = [(left, bottom, right, bottom + RING), (left, top - RING, right, top),
             (left, bottom, left + RING, top), (right - RING, bottom, right, top)]
    for side in sides:
        box(cell, ACTIV, *side)
        box(cell, METAL1, *side)
        box(cell, PSD, side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
    for y in (bottom, top - RING):
        cuts(cell, CONT, 0.16, 0.36, left + 0.07, y + 0.07, right - 0.07, y + RING - 0.07)
    for x in (left, right - RING):
        cuts(cell, CONT, 0.16, 0.36, x + 0.07, bottom + RING + 0.2, x + RING - 0.07, top - RING - 0.2)


def tail_row_order(sizes):
    """Pieces of the tail row from left to right: the bleed diode in the middle, the reference and the
    cross-coupled pair's two tails each spread evenly, the pair's tail in the slots left."""
    def pieces(fingers):
        return [2] * (fingers // 2) + [1] * (fingers % 2)

    tail = pieces(sizes["tail_fingers"])
    spread = [("ref", pieces(sizes["ref_fingers"])), ("cross1", pieces(sizes["cross_tail_fingers"])),
              ("cross2", pieces(sizes["cross_tail_fingers"]))]
    bleed = pieces(sizes["bleed_fingers"])
    count = len(tail) + len(bleed) + sum(len(parts) for _, parts in spread)
    slots = [None] * count
    start = count // 2 - len(bleed) // 2
    for index, fingers in enumerate(bleed):
        slots[start + index] = ("bleed", fingers)
    for role, parts in spread:
        for index, fingers in enumerate(sorted(parts)):
            target = (index + 0.5) * count / len(parts) - 0.5
            free = min((slot for slot in range(count) if slots[slot] is None), key=lambda slot: abs(slot - target))
            slots[free] = (role, fingers)
    for slot in range(count):
        if slots[slot] is None:
            slots[slot] = ("tail", tail.pop())
    return slots


def draw_rx():
    """The CML receiver: tail row along the bottom, protection, pair and loads on the left, bias on the right."""
    sizes = RX_SIZES
    cell = layout.create_cell("fp_rx")
    rail_top = 2.0

    # Tail row
    row_y = 3.2
    row_left = 2.0
    widths = {
        "tail": sizes["tail_finger_width"],
        "cross1": sizes["tail_finger_width"],
        "cross2": sizes["tail_finger_width"],
        "ref": sizes["ref_width"] / sizes["ref_fingers"],
        "bleed": sizes["bleed_width"] / sizes["bleed_fingers"],
    }
    lengths = {"tail": sizes["tail_length"], "cross1": sizes["tail_length"], "cross2": sizes["tail_length"],
               "ref": sizes["ref_length"], "bleed": sizes["bleed_length"]}
    order = tail_row_order(sizes)
    order = [("dummy", 2, order[0][0])] + [(role, fingers, role) for role, fingers in order] + \
            [("dummy", 2, order[-1][0])]
    tallest = max(widths.values())
    if min(widths.values()) < 4.7:
        fail("fp_rx: tail row fingers under 4.7 um leave no room for its five buses")
    # A 1 um tail bus, 0.5 um from the cross-coupled tails' buses, keeps the tail node light; the
    # drive bus runs on top, so the compensation MIM's riser leaves it crossing no other bus
    tail_bus = (row_y + 0.3, row_y + 1.3)
    cross_bus = {"cross1": (row_y + 1.8, row_y + 2.3), "cross2": (row_y + 2.7, row_y + 3.2)}
    ref_bus = (row_y + 3.6, row_y + 4.1)
    drive_bus = (row_y + 4.5, row_y + 5.0)
    strap = row_y + tallest + 0.12
    line = (strap + 0.12, strap + 0.38)
    x = row_left
    row = []
    for role, fingers, like in order:
        mos = Mos(cell, "nmos", widths[like], lengths[like], fingers, x, row_y)
        row.append((role, mos))
        x = mos.right + CHUNK_GAP
    row_right = row[-1][1].right

    for role, mos in row:
        for index in range(mos.fingers + 1):
            sx = mos.strip(index)
            if index % 2 == 0 or role == "dummy":
                box(cell, METAL1, sx - 0.08, rail_top - 0.2, sx + 0.08, row_y + 0.1)
            elif role == "tail":
                strip_vias(cell, sx, *tail_bus)
            elif role in cross_bus:
                strip_vias(cell, sx, *cross_bus[role])
            elif role == "ref":
                strip_vias(cell, sx, ref_bus[0], ref_bus[1])
            else:
                strip_vias(cell, sx, drive_bus[0], drive_bus[1])
        if role == "dummy":
            for index in range(mos.fingers):
                gate_contact_below(cell, mos, index)
            box(cell, METAL1, mos.x + 0.07, rail_top - 0.2, mos.right - 0.07, row_y - 0.34)
        elif role == "bleed":
            # diode: gate contacted below and joined to its own drain strip
            for index in range(mos.fingers):
                centre, _ = gate_contact_below(cell, mos, index)
                drain = mos.strip(index + 1 if index % 2 == 0 else index)
                box(cell, METAL1, min(centre, drain) - 0.08, row_y - 0.6, max(centre, drain) + 0.08, row_y - 0.34)
                box(cell, METAL1, drain - 0.08, row_y - 0.6, drain + 0.08, row_y + 0.1)
        else:
            for index in range(mos.fingers):
                left, right = mos.gate(index)
                box(cell, GATPOLY, left, mos.top, right, strap + 0.5)
                centre = (left + right) / 2
                box(cell, CONT, centre - 0.08, strap + 0.17, centre + 0.08, strap + 0.33)
            box(cell, GATPOLY, mos.gate(0)[0], strap, mos.gate(mos.fingers - 1)[1], strap + 0.5)
    gate_pieces = [mos for role, mos in row if role in ("tail", "cross1", "cross2", "ref")]
    box(cell, METAL1, gate_pieces[0].x, line[0], gate_pieces[-1].right, line[1])
    box(cell, METAL2, row_left, tail_bus[0], row_right, tail_bus[1])
    for bus in cross_bus.values():
        box(cell, METAL2, row_left, bus[0], row_right, bus[1])
    box(cell, METAL2, row_left, ref_bus[0], row_right, ref_bus[1])
    box(cell, METAL2, row_left, drive_bus[0], row_right, drive_bus[1])
    label(cell, METAL2, "tail", row_left + 0.5, sum(tail_bus) / 2)
    label(cell, METAL2, "tailx1", row_left + 0.5, sum(cross_bus["cross1"]) / 2)
    label(cell, METAL2, "tailx2", row_left + 0.5, sum(cross_bus["cross2"]) / 2)
    label(cell, METAL2, "ref", row_left + 0.5, sum(ref_bus) / 2)

    # Dummies to the rail through Metal3 where the row's buses are in the way
    def dummy_to_rail(mos, y):
        x = (mos.x + mos.right) / 2
        via12(cell, x, y)
        box(cell, METAL3, x - 0.15, 1.0, x + 0.15, y + 0.145)
        via2(cell, x, 1.0)

    # Protection, two halves in one guard ring, inp above inn
    # The inp half is mirrored, so both gates leave the ring next to each other, at the heights of the
    # pair's gate buses, and need no vertical run.
    series_width = sizes["series_width"]
    series_length = sizes["series_length"]
    protect_fingers = sizes["protect_fingers"]
    protect_width = sizes["protect_width"] / protect_fingers
    half_height = series_width + 1.2
    hx = 2.3
    hy_n = line[1] + 2.0
    hy_p = hy_n + half_height
    series = pcell("rppd", w=microns(series_width), l=microns(series_length), b="0", ps="0.18u")
    clamp_x = hx + series_length + 2.3
    clamp_right = clamp_x + protect_fingers * (sizes["protect_length"] + 0.38) + 0.3
    guard = (hx - 0.9, hy_n - 1.5, clamp_right + 1.8, hy_p + series_width + 1.5)
    outputs = {}
    for name, source, hy, mirrored in (("gatep", "inp", hy_p, True), ("gaten", "inn", hy_n, False)):
        origin = hx + series_length + 1.0
        cell.insert(db.CellInstArray(series.cell_index(), db.Trans(1, False, db.Point(um(origin), um(hy)))))
        pad_left = origin - series_length - 0.43
        pad_right = origin + 0.13
        middle = hy + series_width / 2
        strip_vias(cell, pad_left + 0.15, middle - 0.6, middle + 0.6)
        box(cell, METAL2, 0.0, middle - 0.4, pad_left + 0.3, middle + 0.4)
        label(cell, METAL2, source, 0.3, middle)

        clamp_y = hy + 0.7 if mirrored else hy + series_width - protect_width - 0.7
        clamp = Mos(cell, "nmos", protect_width, sizes["protect_length"], protect_fingers, clamp_x, clamp_y)
        gate_centre = (clamp.gate(0)[0] + clamp.gate(protect_fingers - 1)[1]) / 2
        if mirrored:
            poly = (clamp.top + 0.18, clamp.top + 0.62)
            strap = (clamp.top + 0.2, clamp.top + 0.6)
            source_run = (clamp.top - 0.1, clamp.top + 0.6)
            exit_y = clamp.y - 0.4
            drain_run = (exit_y - 0.15, clamp.y + 0.1)
        else:
            poly = (clamp.y - 0.62, clamp.y - 0.18)
            strap = (clamp.y - 0.6, clamp.y - 0.2)
            source_run = (clamp.y - 0.6, clamp.y + 0.1)
            exit_y = clamp.top + 0.4
            drain_run = (clamp.top - 0.1, exit_y + 0.15)
        contact = sum(poly) / 2
        box(cell, GATPOLY, clamp.gate(0)[0], poly[0], clamp.gate(protect_fingers - 1)[1], poly[1])
        box(cell, CONT, gate_centre - 0.08, contact - 0.08, gate_centre + 0.08, contact + 0.08)
        box(cell, METAL1, clamp.x + 0.07, strap[0], guard[2] - 0.3, strap[1])
        for index in range(protect_fingers + 1):
            sx = clamp.strip(index)
            run = source_run if index % 2 == 0 else drain_run
            box(cell, METAL1, sx - 0.08, run[0], sx + 0.08, run[1])
        box(cell, METAL1, pad_right, exit_y - 0.15, clamp.right + 0.645, exit_y + 0.15)
        via1(cell, clamp.right + 0.5, exit_y)
        outputs[name] = exit_y
    tie_ring(cell, *guard)
    box(cell, METAL1, 0.2, guard[1] + 1.0, guard[0] + 0.3, guard[1] + 2.0)

    # Gate buses straight out of the guard ring on Metal2, short Metal3 drops to the common-mode resistors
    x_n = guard[2] + 0.8
    x_p = x_n + 2.0
    cm_length = sizes["cm_length"]
    cm_width = sizes["cm_width"]
    bus_n = outputs["gaten"]
    bus_p = outputs["gatep"]
    bar_p = bus_n - 0.7
    bar_n = bar_p - cm_width - 1.0
    pair_y = bus_p + 0.9
    cm_x = x_p + 0.28
    resistor = pcell("rhigh", w=microns(cm_width), l=microns(cm_length), b="0", ps="0.18u")
    for bar in (bar_n, bar_p):
        cell.insert(db.CellInstArray(resistor.cell_index(), db.Trans(3, False, db.Point(um(cm_x), um(bar)))))
    cm_end = cm_x + cm_length + 0.28
    pad_y = {name: bar - cm_width / 2 for name, bar in (("gaten", bar_n), ("gatep", bar_p))}

    for x, name, bus in ((x_n, "gaten", bus_n), (x_p, "gatep", bus_p)):
        low = pad_y[name]
        box(cell, METAL3, x - 0.15, low - 0.145, x + 0.15, bus + 0.145)
        via2(cell, x, bus)
        via12(cell, x, low)
    box(cell, METAL1, x_n, pad_y["gaten"] - 0.145, x_p + 0.145, pad_y["gaten"] + 0.145)
    box(cell, METAL1, cm_end - 0.13, pad_y["gaten"] - 0.2, cm_end + 0.13, bus_p + 0.145)
    via1(cell, cm_end, bus_p)

    # Input pair, ABAB BABA by drain strip, sources at both ends, one dummy piece each side
    pair_fingers = sizes["pair_fingers"]
    if pair_fingers % 4:
        fail("fp_rx: the common-centroid pair needs a finger count divisible by four, so each half holds "
             "as many drains of one device as of the other")
    pair_width = sizes["pair_width"] / pair_fingers
    pair_length = sizes["pair_length"]
    left_dummy = Mos(cell, "nmos", pair_width, pair_length, 2, x_p + 1.0, pair_y)
    pair = Mos(cell, "nmos", pair_width, pair_length, 2 * pair_fingers, left_dummy.right + CHUNK_GAP, pair_y)
    right_dummy = Mos(cell, "nmos", pair_width, pair_length, 2, pair.right + CHUNK_GAP, pair_y)
    for dummy in (left_dummy, right_dummy):
        for index in range(2):
            gate_contact_below(cell, dummy, index)
        box(cell, METAL1, dummy.x + 0.07, pair_y - 0.6, dummy.right - 0.07, pair_y + 0.05)
        for index in range(3):
            box(cell, METAL1, dummy.strip(index) - 0.08, pair_y - 0.1, dummy.strip(index) + 0.08, pair_y + 0.3)
        dummy_to_rail(dummy, pair_y - 0.3)

    half = [("outn", "gatep") if index % 2 == 0 else ("outp", "gaten") for index in range(pair_fingers // 2)]
    drains = half + half[::-1]
    # The outputs keep 1.8 um apart here and on their way out, because their coupling counts twice in
    # the differential gain, and they clear the ibias line beside the replica.
    out_y = {"outn": pair.top + 1.1, "outp": pair.top + 2.9}
    pair_tail = (pair_y + 0.2, pair.top - 0.2)
    for index in range(2 * pair_fingers + 1):
        sx = pair.strip(index)
        if index % 2 == 0:
            strip_vias(cell, sx, *pair_tail)
        else:
            net = drains[index // 2][0]
            box(cell, METAL1, sx - 0.08, pair.top - 0.1, sx + 0.08, out_y[net])
            via1(cell, sx, out_y[net])
    for index in range(2 * pair_fingers):
        drain = index + 1 if index % 2 == 0 else index
        gate_net = drains[drain // 2][1]
        centre, y = gate_contact_below(cell, pair, index)
        bus = bus_p if gate_net == "gatep" else bus_n
        box(cell, METAL1, centre - 0.08, bus, centre + 0.08, y)
        via1(cell, centre, bus)
    last_gate = pair.gate_centre(2 * pair_fingers - 1) + 0.145
    box(cell, METAL2, guard[2] - 1.2, bus_n - 0.15, last_gate, bus_n + 0.15)
    box(cell, METAL2, guard[2] - 1.2, bus_p - 0.15, last_gate, bus_p + 0.15)
    label(cell, METAL2, "gatep", x_p + 1.0, bus_p)
    label(cell, METAL2, "gaten", x_p + 1.0, bus_n)
    box(cell, METAL2, pair.x, pair_tail[0], pair.right, pair_tail[1])

    # Tail straps on Metal3 at both ends of the pair
    # A plate as wide as the pair would lie over both gate buses and add to the input capacitance.
    for strap_x in (pair.x, pair.right - 1.0):
        box(cell, METAL3, strap_x, tail_bus[0], strap_x + 1.0, pair_tail[1])
        cuts(cell, VIA2, 0.19, 0.5, strap_x + 0.1, tail_bus[0] + 0.1, strap_x + 0.9, tail_bus[1] - 0.1)
        cuts(cell, VIA2, 0.19, 0.5, strap_x + 0.1, pair_tail[0] + 0.1, strap_x + 0.9, pair_tail[1] - 0.1)

    # Cross-coupled pair right of the input pair, in its row, one device beside the other
    # Device 1 drains into outp with its gates on outn, device 2 the other way. Each device's gates
    # are joined below the row and climb on Metal3 to the other output. Each device's sources reach
    # its own tail bus on a Metal3 strap beside it; the straps carry the 4 kohm between the sources
    # above the outputs, and stacks up to the 200 fF MIM above that (Metal5 for device 1's sources,
    # TopMetal1 for device 2's).
    cross_fingers = sizes["cross_fingers"]
    cross_width = sizes["cross_width"] / cross_fingers
    cross_strap = {"cross1": right_dummy.right + 0.5}
    cross = {"cross1": Mos(cell, "nmos", cross_width, sizes["cross_length"], cross_fingers,
                           cross_strap["cross1"] + 1.8, pair_y)}
    res_width = sizes["cross_res_width"]
    res_length = sizes["cross_res_length"]
    # The resistor lies rotated between the straps, its heads on their centres; each head's contact
    # sits 0.28 um beyond the rppd body
    head = 0.28
    cross_strap["cross2"] = cross_strap["cross1"] + res_length + 2 * head
    device_width = cross["cross1"].right - cross["cross1"].x
    cross["cross2"] = Mos(cell, "nmos", cross_width, sizes["cross_length"], cross_fingers,
                          snap(cross_strap["cross2"] - 0.5 - device_width), pair_y)
    if cross["cross2"].x < cross["cross1"].right + 0.5:
        fail("fp_rx: the cross-coupled pair's resistor is too short to leave room between its two devices")
    nets = {"cross1": ("outp", "outn"), "cross2": ("outn", "outp")}
    res_y = pair_y + 6.5
    stack_y = pair_y + 7.3
    for role, mos in cross.items():
        drain_net, gate_net = nets[role]
        for index in range(cross_fingers):
            gate_contact_below(cell, mos, index)
        box(cell, METAL1, mos.gate_centre(0) - 0.08, pair_y - 0.6, mos.gate_centre(cross_fingers - 1) + 0.08,
            pair_y - 0.34)
        riser = mos.strip(cross_fingers // 2)
        via12(cell, riser, pair_y - 0.47)
        box(cell, METAL3, riser - 0.15, pair_y - 0.615, riser + 0.15, out_y[gate_net] + 0.145)
        via2(cell, riser, out_y[gate_net])
        bar = (pair_y + 0.2, mos.top - 0.2)
        for index in range(cross_fingers + 1):
            sx = mos.strip(index)
            if index % 2:
                box(cell, METAL1, sx - 0.08, mos.top - 0.1, sx + 0.08, out_y[drain_net])
                via1(cell, sx, out_y[drain_net])
            else:
                strip_vias(cell, sx, *bar)
        x = cross_strap[role]
        if role == "cross1":
            box(cell, METAL2, x, bar[0], mos.strip(cross_fingers) + 0.145, bar[1])
        else:
            box(cell, METAL2, mos.strip(0) - 0.145, bar[0], x + 1.0, bar[1])
        bus = cross_bus[role]
        box(cell, METAL3, x, bus[0], x + 1.0, stack_y + 1.8)
        cuts(cell, VIA2, 0.19, 0.5, x + 0.1, bus[0] + 0.1, x + 0.9, bus[1] - 0.1)
        cuts(cell, VIA2, 0.19, 0.5, x + 0.1, bar[0] + 0.1, x + 0.9, bar[1] - 0.1)
        via12(cell, x + 0.5, res_y)
    resistor = pcell("rppd", w=microns(res_width), l=microns(res_length), b="0", ps="0.18u")
    place(cell, resistor, cross_strap["cross1"] + 0.5 + res_length + head, res_y - 0.25, rotation=1)
    cap_side = sizes["cross_cap_side"]
    cap_x = cross_strap["cross1"] + 0.2
    cap_y = stack_y + 2.7
    via_stack(cell, cross_strap["cross1"], stack_y, cross_strap["cross1"] + 1.0, stack_y + 1.8, METAL3, METAL5)
    box(cell, METAL5, cross_strap["cross1"], stack_y, cross_strap["cross1"] + 1.0, cap_y)
    via_stack(cell, cross_strap["cross2"] - 0.8, stack_y, cross_strap["cross2"] + 1.0, stack_y + 1.8, METAL3, TOPMETAL1)
    box(cell, TOPMETAL1, cross_strap["cross2"] - 0.8, stack_y, cross_strap["cross2"] + 1.0, cap_y + 1.0)
    if cross_strap["cross2"] + 1.0 > cap_x + cap_side - 0.2:
        fail("fp_rx: the cross-coupled pair's MIM does not reach over its second strap")
    place(cell, pcell("cmim", w=microns(cap_side), l=microns(cap_side)), cap_x, cap_y)

    # Loads side by side over the pair, each reached on Metal3
    load_width = sizes["load_width"]
    load_length = sizes["load_length"]
    load = pcell("rppd", w=microns(load_width), l=microns(load_length), b="0", ps="0.18u")
    centre = (pair.x + pair.right) / 2
    load_y = out_y["outp"] + 1.1
    load_x = {"outn": snap(centre - load_width - 0.6), "outp": snap(centre + 0.6)}
    for net, x in load_x.items():
        place(cell, load, x, load_y)
        middle = x + load_width / 2
        via12(cell, middle, load_y - 0.28)
        box(cell, METAL3, middle - 0.15, out_y[net] - 0.145, middle + 0.15, load_y - 0.28)
        via2(cell, middle, out_y[net])
        box(cell, METAL1, x + 0.02, load_y + load_length + 0.13, x + load_width - 0.02, load_y + load_length + 0.43)
        via1(cell, middle, load_y + load_length + 0.28)
    vdd_x = (load_x["outn"], load_x["outp"] + load_width)

    # Outputs to the right edge on Metal4
    out_start = pair.strip(1) - 0.145
    out_end = cross_strap["cross2"] + 1.6
    for net, y in out_y.items():
        box(cell, METAL2, out_start, y - 0.2, out_end + 0.145, y + 0.2)
        via23(cell, out_end, y)

    # Replica of the pair's device, in the pair's row
    replica_fingers = sizes["replica_fingers"]
    replica = Mos(cell, "nmos", sizes["replica_width"] / replica_fingers, sizes["replica_length"],
                  replica_fingers, out_end + 1.5, pair_y)

    # Substrate tie below the replica, which lies farthest from the rings, tied to the vss rail on Metal3
    substrate = (replica.x - 1.0, bus_p - 1.75)
    place(cell, pcell("ptap1", w="1u", l="1u"), *substrate)
    via12(cell, substrate[0] + 0.5, substrate[1] + 0.5)
    box(cell, METAL3, substrate[0] + 0.35, 1.0, substrate[0] + 0.65, substrate[1] + 0.645)
    via2(cell, substrate[0] + 0.5, 1.0)
    ref_bar = (pair_y + 0.3, pair_y + 0.8)
    ibias_y = replica.top + 0.55
    for index in range(replica_fingers + 1):
        sx = replica.strip(index)
        if index % 2 == 0:
            strip_vias(cell, sx, *ref_bar)
        else:
            box(cell, METAL1, sx - 0.08, replica.top - 0.1, sx + 0.08, replica.top + 0.7)
    last_drain = replica_fingers if replica_fingers % 2 else replica_fingers - 1
    box(cell, METAL1, replica.strip(1) - 0.08, replica.top + 0.4, replica.strip(last_drain) + 0.08, replica.top + 0.7)
    via1(cell, replica.strip(1), ibias_y)
    for index in range(replica_fingers):
        centre, y = gate_contact_below(cell, replica, index)
        box(cell, METAL1, centre - 0.08, bus_p, centre + 0.08, y)
        via1(cell, centre, bus_p)
    box(cell, METAL2, replica.gate_centre(0) - 0.145, bus_p - 0.15, cm_end + 0.145, bus_p + 0.15)
    label(cell, METAL2, "cm", cm_end - 1.0, bus_p)
    riser = (replica.x + replica.right) / 2
    box(cell, METAL2, replica.x, ref_bar[0], replica.right + 1.3, ref_bar[1])
    via2(cell, riser, sum(ref_bar) / 2)
    box(cell, METAL3, riser - 0.15, sum(ref_bus) / 2 - 0.145, riser + 0.15, sum(ref_bar) / 2)
    via2(cell, riser, sum(ref_bus) / 2)

    # Level shift in its own well at ibias
    shift_fingers = sizes["shift_fingers"]
    shift = Mos(cell, "pmos", sizes["shift_width"] / shift_fingers, sizes["shift_length"], shift_fingers,
                replica.right + 1.6, pair_y)
    drain_y = pair_y + 1.4
    for index in range(shift_fingers + 1):
        sx = shift.strip(index)
        if index % 2 == 0:
            via1(cell, sx, ibias_y)
        else:
            via12(cell, sx, drain_y)
            box(cell, METAL3, sx - 0.15, sum(drive_bus) / 2 - 0.145, sx + 0.15, drain_y)
            via2(cell, sx, sum(drive_bus) / 2)
    for index in range(shift_fingers):
        gate_contact_below(cell, shift, index)
    box(cell, METAL1, shift.x - 0.6, pair_y - 0.6, shift.gate_centre(shift_fingers - 1) + 0.08, pair_y - 0.34)
    box(cell, METAL1, shift.x - 0.6, pair_y - 0.6, shift.x - 0.3, sum(ref_bar) / 2 + 0.145)
    via1(cell, shift.x - 0.45, sum(ref_bar) / 2)
    well_tie = pcell("ntap1", w="1u", l="1u")
    tie_x = shift.right + 0.6
    place(cell, well_tie, tie_x, ibias_y - 0.5)
    via1(cell, tie_x + 0.5, ibias_y)
    box(cell, NWELL, shift.x - 0.9, pair_y - 0.9, tie_x + 1.24, max(shift.top + 0.31, ibias_y + 0.74))

    # Gate decoupling, its gate straight down to the row's gate line
    decap = Mos(cell, "nmos", sizes["decap_width"], sizes["decap_length"], 1, tie_x + 2.5, pair_y)
    left, right = decap.gate(0)
    box(cell, GATPOLY, left, pair_y - 0.62, right, pair_y - 0.18)
    cuts(cell, CONT, 0.16, 0.36, left + 0.2, pair_y - 0.55, left + 1.6, pair_y - 0.39)
    box(cell, METAL1, left + 0.13, pair_y - 0.6, left + 1.67, pair_y - 0.34)
    box(cell, METAL1, left + 0.3, line[0], left + 0.6, pair_y - 0.34)
    for index in range(2):
        sx = decap.strip(index)
        via12(cell, sx, pair_y + 0.4)
        box(cell, METAL3, sx - 0.15, 1.0, sx + 0.15, pair_y + 0.4)
        via2(cell, sx, 1.0)

    # Substrate tie beside the decoupling device, which lies farthest from the ring
    place(cell, pcell("ptap1", w="1u", l=microns(sizes["decap_width"])), decap.right + 0.6, pair_y)
    box(cell, METAL1, decap.right - 0.23, pair_y + 1.0, decap.right + 1.2, pair_y + 2.0)

    # Compensation capacitor: bottom plate down to the drive bus, top plate to ibias
    # It sits above the outputs, so they do not run under its bottom plate, and is wider than tall so
    # that the cell's top rail stays within reach of the core's vdd strap in the macro.
    mim_width = sizes["mim_width"]
    mim_length = sizes["mim_length"]
    mim_x = decap.right + 4.2
    mim_y = out_y["outp"] + 1.8
    drop = pair_y - 4.0
    place(cell, pcell("cmim", w=microns(mim_width), l=microns(mim_length)), mim_x, mim_y)
    via_stack(cell, mim_x + 0.2, drop, mim_x + 2.2, drop + 1.8, METAL2, METAL5)
    box(cell, METAL5, mim_x + 0.2, drop, mim_x + 2.2, mim_y)
    box(cell, METAL2, mim_x + 0.2, drive_bus[0], mim_x + 1.2, drop + 1.8)
    stack = (mim_x - 3.0, ibias_y - 2.6, mim_x - 1.2, ibias_y - 0.8)
    via_stack(cell, *stack, METAL2, TOPMETAL1)
    box(cell, TOPMETAL1, stack[0], stack[1], mim_x + 2.0, mim_y + 2.2)
    box(cell, METAL2, stack[0], stack[1], stack[2], ibias_y + 0.2)
    box(cell, METAL2, replica.strip(1) - 0.145, ibias_y - 0.2, stack[2], ibias_y + 0.2)

    # Cell outline, rails and substrate ring
    width = snap(max(row_right, mim_x + mim_width + 0.6) + 2.0)
    height = snap(max(mim_y + mim_length + 0.6, load_y + load_length + 0.5, guard[3]) + 2.8)
    tie_ring(cell, 0.2, 0.2, width - 0.2, height - 0.2)
    for layer in (METAL1, METAL2):
        box(cell, layer, 0.0, 0.0, width, rail_top)
    cuts(cell, VIA1, 0.19, 0.5, 0.1, 0.1, width - 0.1, rail_top - 0.1)
    box(cell, METAL2, 0.0, height - 2.0, width, height)
    box(cell, METAL2, vdd_x[0], load_y + load_length, vdd_x[1], height - 1.0)
    label(cell, METAL2, "vss", 1.0, 1.0)
    label(cell, METAL2, "vdd", 1.0, height - 1.0)

    # Pins on the right edge and ibias on the top edge
    box(cell, METAL2, row_right - 1.0, drive_bus[0], width, drive_bus[1])
    label(cell, METAL2, "bias_drive", width - 0.3, sum(drive_bus) / 2)
    gate_end = gate_pieces[-1].right - 0.3
    via1(cell, gate_end, sum(line) / 2)
    box(cell, METAL2, gate_end - 0.145, sum(line) / 2 - 0.15, width, sum(line) / 2 + 0.15)
    label(cell, METAL2, "bias_gate", width - 0.3, sum(line) / 2)
    for net, y in out_y.items():
        box(cell, METAL4, out_end - 0.145, y - 0.15, width, y + 0.15)
        label(cell, METAL4, net, width - 0.3, y)
    ibias_x = (stack[0] + stack[2]) / 2
    box(cell, METAL3, ibias_x - 0.3, stack[1], ibias_x + 0.3, height)
    label(cell, METAL3, "ibias", ibias_x, height - 0.3)
    return cell


# Routed core
# Coordinates are the pad's, with the centre of the opening at the origin.
BANK_AT = (-63.6, -57.2)      # middle unit under the pad, every Activ 14 um below the opening
CLAMPS_AT = (43.7, -2.0)      # clamp stacks level with the pad's lead, the NMOS ring 12.5 um from the opening
TERM_AT = (46.0, 7.4)
LEFT_VSS = (-72.5, -71.5)     # supply verticals on Metal2 beside the bank's left end
LEFT_VDD = (-70.0, -69.0)
RIGHT_VDD = (60.0, 61.0)
RIGHT_VSS = (62.0, 63.0)
CORE_LEFT = -75.0
METAL_STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIA_STACK = [(VIA1, 0.19, 0.5, 0.1), (VIA2, 0.19, 0.5, 0.1), (VIA3, 0.19, 0.5, 0.1),
             (VIA4, 0.19, 0.5, 0.1), (TOPVIA1, 0.42, 0.84, 0.45)]


def via_stack(cell, left, bottom, right, top, lowest, highest):
    """Metal plates from one metal up to another over the box, with via arrays between them."""
    first = METAL_STACK.index(lowest)
    last = METAL_STACK.index(highest)
    for metal in METAL_STACK[first:last + 1]:
        box(cell, metal, left, bottom, right, top)
    for via, size, pitch, inset in VIA_STACK[first:last]:
        cuts(cell, via, size, pitch, left + inset, bottom + inset, right - inset, top - inset)


def draw_core(pad, clamps, term, bank):
    """The pad with clamps and termination to its right and the bank below, and their wiring."""
    cell = layout.create_cell("fp_core")
    place(cell, pad, 0, 0)
    place(cell, bank, *BANK_AT)
    place(cell, clamps, *CLAMPS_AT)
    place(cell, term, *TERM_AT)
    bank_x, bank_y = BANK_AT
    bank_right = bank_x + 112.2

    # Pad node
    # The pad's TopMetal1 plate runs straight down onto the middle unit's top plate.
    box(cell, TOPMETAL1, -4.0, -50.0, 4.0, -32.1)
    # The lead's TopMetal1 runs on over both clamp stacks and up onto the termination's stack.
    clamps_x, clamps_y = CLAMPS_AT
    box(cell, TOPMETAL1, 40.0, -5.0, clamps_x - 2.0, 5.0)
    term_x, term_y = TERM_AT
    box(cell, TOPMETAL1, term_x + TERM_STACK[0], clamps_y + 5.0, term_x + TERM_STACK[1], term_y - 1.0)
    label(cell, TOPMETAL2, "pad", 39.1, 0.0)

    # Left supplies: pad bias and the bank's left end
    box(cell, METAL2, LEFT_VSS[0], bank_y - 2.6, LEFT_VSS[1], -41.3)
    for metal in (METAL1, METAL2):
        box(cell, metal, LEFT_VSS[0], bank_y - 2.6, bank_x + 0.5, bank_y - 1.0)
    box(cell, METAL1, LEFT_VSS[0], -41.9, -37.3, -41.3)
    cuts(cell, VIA1, 0.19, 0.5, LEFT_VSS[0] + 0.1, -41.9 + 0.1, LEFT_VSS[1] - 0.1, -41.3 - 0.1)
    box(cell, METAL2, LEFT_VDD[0], bank_y + 12.3, LEFT_VDD[1], -26.2)
    box(cell, METAL1, LEFT_VDD[0], bank_y + 12.3, bank_x + 0.5, bank_y + 13.1)
    cuts(cell, VIA1, 0.19, 0.5, LEFT_VDD[0] + 0.1, bank_y + 12.4, LEFT_VDD[1] - 0.1, bank_y + 13.0)
    box(cell, METAL1, LEFT_VDD[0], -27.0, -39.6, -26.2)
    cuts(cell, VIA1, 0.19, 0.5, LEFT_VDD[0] + 0.1, -26.9, LEFT_VDD[1] - 0.1, -26.3)
    label(cell, METAL2, "vss", sum(LEFT_VSS) / 2, -50.0)
    label(cell, METAL2, "vdd", sum(LEFT_VDD) / 2, -35.0)
    label(cell, METAL1, "nwell", -42.5, 28.0)

    # Right supplies: the bank's right end, clamps and the termination's tie
    box(cell, METAL2, RIGHT_VSS[0], bank_y - 2.6, RIGHT_VSS[1], -8.4)
    for metal in (METAL1, METAL2):
        box(cell, metal, bank_right - 0.5, bank_y - 2.6, RIGHT_VSS[1], bank_y - 1.0)
    box(cell, METAL2, RIGHT_VDD[0], bank_y + 12.3, RIGHT_VDD[1], -5.4)
    box(cell, METAL1, bank_right - 0.5, bank_y + 12.3, RIGHT_VDD[1], bank_y + 13.1)
    cuts(cell, VIA1, 0.19, 0.5, RIGHT_VDD[0] + 0.1, bank_y + 12.4, RIGHT_VDD[1] - 0.1, bank_y + 13.0)

    # Rings: vss from the P+ ring's bottom, vdd from the N+ ring's bottom, and the termination's tie onto the P+ ring
    ring_bottom = clamps_y - 1.7
    vdd_x = clamps_x + PMOS_AT - 0.5
    box(cell, METAL1, vdd_x, -6.0, vdd_x + 1.0, ring_bottom + 0.5)
    box(cell, METAL1, vdd_x, -6.0, RIGHT_VDD[1], -5.4)
    cuts(cell, VIA1, 0.19, 0.5, RIGHT_VDD[0] + 0.1, -5.9, RIGHT_VDD[1] - 0.1, -5.5)
    box(cell, METAL1, clamps_x - 0.5, -9.0, clamps_x + 0.5, ring_bottom + 0.5)
    box(cell, METAL1, clamps_x - 0.5, -9.0, RIGHT_VSS[1], -8.4)
    cuts(cell, VIA1, 0.19, 0.5, RIGHT_VSS[0] + 0.1, -8.9, RIGHT_VSS[1] - 0.1, -8.5)
    box(cell, METAL1, term_x - 2.92, clamps_y + 4.7, term_x - 2.08, term_y + 0.6)

    # Code inputs from the core's left edge on Metal3, over the supply verticals, down to the bank's Metal2 pins
    for name, y in (("code0", 4.0), ("code1", 4.7), ("code2", 5.4)):
        y += bank_y
        box(cell, METAL3, CORE_LEFT, y - 0.15, bank_x + 0.6, y + 0.15)
        box(cell, VIA2, bank_x + 0.305, y - 0.095, bank_x + 0.495, y + 0.095)
        label(cell, METAL3, name, CORE_LEFT + 0.2, y)

    label(cell, METAL1, "vterm", TERM_AT[0] + 1.0, TERM_AT[1] + 3.95)
    return cell


# faintpad, the whole macro
# The core sits at the lower left and the receiver to its right, both on the bottom edge, so that
# the bank's vss strap runs on into the receiver's vss rail. Coordinates are the macro's, with its
# lower left corner at the origin, and every place on the two cells is found from their own labels.
RX_GAP = 6.3          # core's right edge to the receiver
PAD_STACK = 2.6       # width of the pad node's via stack beside the receiver's input
VTERM_WIDTH = 1.0
BREAK_STRAP = 0.6


def labels_of(cell):
    """{name: (drawing layer, x, y)} for the text labels in the cell itself, in um."""
    found = {}
    for drawing, text in TEXT.items():
        for shape in cell.shapes(layout.layer(*text)).each():
            if shape.is_text():
                position = shape.text_dpos
                found[shape.text_string] = (drawing, position.x, position.y)
    return found


def shape_under(cell, drawing, x, y):
    """Bounding box, in um, of the merged metal under a point of the cell."""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*drawing))).merged()
    point = db.Region(db.Box(um(x) - 1, um(y) - 1, um(x) + 1, um(y) + 1))
    under = metal.interacting(point)
    if under.is_empty():
        fail(f"{cell.name}: nothing on layer {drawing} under ({x}, {y})")
    return under.bbox().to_dtype(layout.dbu)


def edge_band(cell, drawing, x, y, edge_x):
    """Bottom and top, in um, of the metal under a label where it meets the cell's edge at edge_x."""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*drawing))).merged()
    point = db.Region(db.Box(um(x) - 1, um(y) - 1, um(x) + 1, um(y) + 1))
    net = metal.interacting(point)
    at_edge = net & db.Region(db.Box(um(edge_x) - 50, um(y - 3), um(edge_x), um(y + 3)))
    if at_edge.is_empty():
        fail(f"{cell.name}: the metal under ({x}, {y}) does not reach x = {edge_x}")
    band = at_edge.bbox().to_dtype(layout.dbu)
    return band.bottom, band.top


def draw_top(core, rx):
    """fp_core and fp_rx side by side, the pad node through the receiver's protection, and the macro's pins."""
    cell = layout.create_cell("faintpad")
    core_box = core.dbbox()
    rx_box = rx.dbbox()
    core_x, core_y = -core_box.left, -core_box.bottom
    rx_x = snap(core_box.width() + RX_GAP)
    place(cell, core, core_x, core_y)
    place(cell, rx, rx_x, 0)
    top = core_box.height()
    core_labels = {name: (layer, x + core_x, y + core_y) for name, (layer, x, y) in labels_of(core).items()}
    rx_labels = {name: (layer, x + rx_x, y) for name, (layer, x, y) in labels_of(rx).items()}

    # Pad node on TopMetal1 from the lead, round the termination, down a stack to the receiver's input
    _, inp_x, inp_y = rx_labels["inp"]
    inp = shape_under(rx, METAL2, inp_x - rx_x, inp_y)
    stack_left = rx_x - PAD_STACK - 0.7
    stack_right = rx_x - 0.7
    _, lead_x, lead_y = core_labels["pad"]
    # The strap runs along the top of the clamps' stacks and overlaps the termination's, so their
    # TopMetal1 leaves no notch under 1.64 um (TM1.b).
    box(cell, TOPMETAL1, lead_x + 0.9, lead_y + 1.0, stack_right, lead_y + 4.0)
    box(cell, TOPMETAL1, stack_left, inp_y - 1.3, stack_right, lead_y + 4.0)
    via_stack(cell, stack_left, inp_y - 1.3, stack_right, inp_y + 1.3, METAL2, TOPMETAL1)
    box(cell, METAL2, stack_right, inp.bottom, rx_x + inp.right, inp.top)
    label(cell, TOPMETAL2, "pad", core_x, core_y)

    # vterm from the termination's bus to the top edge and to the receiver's reference input
    layer, term_x, term_y = core_labels["vterm"]
    bus = shape_under(core, layer, term_x - core_x, term_y - core_y)
    bus.move(core_x, core_y)
    vterm_left = snap(core_box.width() + 1.0)
    vterm_right = vterm_left + VTERM_WIDTH
    _, inn_x, inn_y = rx_labels["inn"]
    inn = shape_under(rx, METAL2, inn_x - rx_x, inn_y)
    box(cell, METAL1, bus.right - 0.5, bus.bottom, vterm_right, bus.top)
    cuts(cell, VIA1, 0.19, 0.5, vterm_left + 0.1, bus.bottom + 0.05, vterm_right - 0.1, bus.top - 0.05)
    box(cell, METAL2, vterm_left, inn.bottom, vterm_right, top)
    box(cell, METAL2, vterm_right, inn.bottom, rx_x + inn.right, inn.top)
    label(cell, METAL2, "vterm", (vterm_left + vterm_right) / 2, top - 0.3)

    # ibias straight up to the top edge
    _, ibias_x, ibias_y = rx_labels["ibias"]
    ibias = shape_under(rx, METAL3, ibias_x - rx_x, ibias_y)
    box(cell, METAL3, rx_x + ibias.left, rx_box.top - 1.0, rx_x + ibias.right, top)
    label(cell, METAL3, "ibias", rx_x + (ibias.left + ibias.right) / 2, top - 0.3)

    # vss: the bank's strap on into the receiver's bottom rail
    strap_bottom = core_y + BANK_AT[1] - 2.6
    strap_top = core_y + BANK_AT[1] - 1.0
    strap_right = core_x + RIGHT_VSS[1]
    shape_under(core, METAL2, RIGHT_VSS[1] - 0.5, BANK_AT[1] - 1.8)
    for metal in (METAL1, METAL2):
        box(cell, metal, strap_right - 0.5, strap_bottom, rx_x + 1.0, strap_top)
    cuts(cell, VIA1, 0.19, 0.5, strap_right, strap_bottom + 0.1, rx_x - 0.2, strap_top - 0.1)
    label(cell, METAL2, "vss", core_x + LEFT_VSS[0] + 0.5, strap_bottom + 0.8)

    # vdd: the core's right vdd vertical across to the receiver's top rail on Metal3
    _, vdd_x, vdd_y = rx_labels["vdd"]
    rail = shape_under(rx, METAL2, vdd_x - rx_x, vdd_y)
    rail_bottom, rail_top = rail.top - 1.8, rail.top - 0.2
    right_vdd = (core_x + RIGHT_VDD[0], core_x + RIGHT_VDD[1])
    box(cell, METAL3, right_vdd[0], rail_bottom, rx_x + 2.5, rail_top)
    cuts(cell, VIA2, 0.19, 0.5, right_vdd[0] + 0.1, rail_bottom + 0.1, right_vdd[1] - 0.1, rail_top - 0.1)
    cuts(cell, VIA2, 0.19, 0.5, rx_x + 0.5, rail_bottom + 0.1, rx_x + 2.4, rail_top - 0.1)

    # Loop break joined just outside the receiver's right edge
    edge = rx_x + rx_box.right
    right = edge + BREAK_STRAP
    bands = [edge_band(rx, METAL2, x - rx_x, y, rx_box.right) for name in ("bias_drive", "bias_gate")
             for _, x, y in [rx_labels[name]]]
    box(cell, METAL2, edge, min(band[0] for band in bands), right, max(band[1] for band in bands))

    # Outputs and the vdd rail carried to the macro's new right edge
    for name in ("outp", "outn"):
        _, x, y = rx_labels[name]
        bottom, top_edge = edge_band(rx, METAL4, x - rx_x, y, rx_box.right)
        box(cell, METAL4, edge - 0.3, bottom, right, top_edge)
        label(cell, METAL4, name, right - 0.2, (bottom + top_edge) / 2)
    box(cell, METAL2, edge - 0.3, rail.top - 2.0, right, rail.top)
    label(cell, METAL2, "vdd", right - 0.2, rail.top - 1.0)

    # Code inputs and the well stay where the core has them
    for name in ("code0", "code1", "code2", "nwell"):
        layer, x, y = core_labels[name]
        label(cell, layer, name, x, y)
    return cell


# faintpad_pair, two cores mirrored about one receiver
# The receiver is turned a quarter and flipped, so that both its inputs face up with inp on the left.
# The pair's axis runs midway between inp and inn, not through the receiver's middle: the two pad
# routes are then exact mirror images, and the receiver sits 7.2 um off it towards pad_p. Coordinates are
# the pair's, with its lower left corner at the origin.
# The receiver's vdd rail lies on pad_p's side only. At 3 um from pad_p's riser it gave pad_p 0.18 fF
# more than pad_n in extraction, at 6 um 0.07 fF and at 9 um 0.01 fF, so the receiver keeps 9 um away.
PAIR_GAP = 15.05      # core's inner edge to the receiver's vdd side
RX_LIFT = 4.0         # room under the receiver for the vss and vdd straps and the loop break
ROUTE_WIDTH = 3.0     # TopMetal1 of each pad route, as in faintpad
ROUTE_LIFT = 0.7      # receiver's input edge to the stacks
RISER_AT = 3.0        # core's inner edge to each pad route's riser
SUPPLY_RUN = (45.0, 46.6)
VDD_STRAP_TOP = 2.6
VSS_STRAP_TOP = 1.6
VDD_RISER_AT = 6.0    # receiver's vss side to the riser that brings pad_n's core onto the vdd strap
IBIAS_RISER_AT = 1.5  # receiver's vdd side to the ibias riser


def draw_pair(core, rx):
    """fp_core twice, mirrored about the axis between the receiver's inputs, and fp_rx between them."""
    cell = layout.create_cell("faintpad_pair")
    core_box = core.dbbox()
    rx_box = rx.dbbox()
    core_x, core_y = -core_box.left, -core_box.bottom
    core_right = core_box.width()
    top = core_box.height()
    local = labels_of(rx)
    inp_y, inn_y = local["inp"][2], local["inn"][2]
    axis = snap(core_right + PAIR_GAP + rx_box.top - (inp_y + inn_y) / 2)

    def mirror(x):
        return snap(2 * axis - x)

    def both(layer, left, bottom, right, top_edge):
        box(cell, layer, left, bottom, right, top_edge)
        box(cell, layer, mirror(right), bottom, mirror(left), top_edge)

    def both_cuts(layer, size, pitch, left, bottom, right, top_edge):
        cuts(cell, layer, size, pitch, left, bottom, right, top_edge)
        cuts(cell, layer, size, pitch, mirror(right), bottom, mirror(left), top_edge)

    # Placement
    place(cell, core, core_x, core_y)
    cell.insert(db.CellInstArray(core.cell_index(), db.Trans(2, True, um(mirror(core_x)), um(core_y))))
    rx_trans = db.DTrans(3, True, axis + (inp_y + inn_y) / 2, RX_LIFT + rx_box.right)
    cell.insert(db.CellInstArray(rx.cell_index(), rx_trans.to_itype(layout.dbu)))
    rx_area = rx_trans * rx_box
    core_labels = {name: (layer, x + core_x, y + core_y) for name, (layer, x, y) in labels_of(core).items()}

    def rx_shape(name):
        layer, x, y = local[name]
        return rx_trans * shape_under(rx, layer, x, y)

    def rx_rail(name):
        """The receiver's 2 um supply rail under a label, in the pair's um."""
        layer, x, y = local[name]
        shape = shape_under(rx, layer, x, y)
        band = db.DBox(shape.left, shape.top - 2.0, shape.right, shape.top) if name == "vdd" else \
            db.DBox(shape.left, shape.bottom, shape.right, shape.bottom + 2.0)
        return rx_trans * band

    # Pad routes on TopMetal1: along the clamps' stacks, up the riser beside the core, over the
    # receiver's input edge and down a stack onto inp, with pad_n's the mirror image
    inp = rx_shape("inp")
    inn = rx_shape("inn")
    if abs(mirror((inp.left + inp.right) / 2) - (inn.left + inn.right) / 2) > 0.001:
        fail("faintpad_pair: inp and inn are not mirror images about the axis")
    _, lead_x, lead_y = core_labels["pad"]
    riser = (core_right + RISER_AT, core_right + RISER_AT + ROUTE_WIDTH)
    stack_x = (inp.left + inp.right) / 2
    stack = (snap(stack_x - PAD_STACK / 2), rx_area.top + ROUTE_LIFT, snap(stack_x + PAD_STACK / 2),
             rx_area.top + ROUTE_LIFT + PAD_STACK)
    run = (stack[1], stack[1] + ROUTE_WIDTH)
    both(TOPMETAL1, lead_x + 0.9, lead_y + 1.0, riser[1], lead_y + 4.0)
    both(TOPMETAL1, riser[0], lead_y + 1.0, riser[1], run[1])
    both(TOPMETAL1, riser[0], run[0], stack[2], run[1])
    for metal in METAL_STACK[1:]:
        both(metal, *stack)
    for via, size, pitch, inset in VIA_STACK[1:]:
        both_cuts(via, size, pitch, stack[0] + inset, stack[1] + inset, stack[2] - inset, stack[3] - inset)
    both(METAL2, stack[0], rx_area.top, stack[2], stack[1])
    label(cell, TOPMETAL2, "pad_p", core_x, core_y)
    label(cell, TOPMETAL2, "pad_n", mirror(core_x), core_y)

    # vterm from each termination's bus up to one strap along the top edge
    layer, term_x, term_y = core_labels["vterm"]
    bus = shape_under(core, layer, term_x - core_x, term_y - core_y)
    bus.move(core_x, core_y)
    vterm = (core_right + 1.0, core_right + 1.0 + VTERM_WIDTH)
    both(METAL1, bus.right - 0.5, bus.bottom, vterm[1], bus.top)
    both_cuts(VIA1, 0.19, 0.5, vterm[0] + 0.1, bus.bottom + 0.05, vterm[1] - 0.1, bus.top - 0.05)
    both(METAL2, vterm[0], bus.bottom, vterm[1], top)
    box(cell, METAL2, vterm[0], top - VTERM_WIDTH, mirror(vterm[0]), top)
    label(cell, METAL2, "vterm", axis, top - 0.3)

    # vss: the banks' straps joined under the receiver, and the receiver's vss side dropped onto them
    strap_right = core_x + RIGHT_VSS[1]
    shape_under(core, METAL2, RIGHT_VSS[1] - 0.5, BANK_AT[1] - 1.8)
    for metal in (METAL1, METAL2):
        box(cell, metal, strap_right - 0.5, 0.0, mirror(strap_right - 0.5), VSS_STRAP_TOP)
    cuts(cell, VIA1, 0.19, 0.5, strap_right, 0.1, mirror(strap_right), VSS_STRAP_TOP - 0.1)
    vss_side = rx_rail("vss")
    for metal in (METAL1, METAL2):
        box(cell, metal, vss_side.left, 0.0, vss_side.right, vss_side.bottom + 0.5)
    label(cell, METAL2, "vss", core_x + LEFT_VSS[0] + 0.5, 0.8)

    # ibias from the receiver's vdd side down to the bottom edge
    # A receiver drawn taller puts its ibias pin above the vdd strap, and the exit then hops the strap
    # on Metal4.
    ibias = rx_shape("ibias")
    ibias_x = rx_area.left - IBIAS_RISER_AT
    box(cell, METAL3, ibias_x - 0.3, ibias.bottom, ibias.left + 0.3, ibias.top)
    if ibias.top > SUPPLY_RUN[0] - 2.0:
        hop = (SUPPLY_RUN[0] - 2.0, SUPPLY_RUN[1] + 2.0)
        box(cell, METAL3, ibias_x - 0.3, hop[1] - 0.6, ibias_x + 0.3, ibias.top)
        box(cell, METAL4, ibias_x - 0.3, hop[0], ibias_x + 0.3, hop[1])
        for y in (hop[0] + 0.3, hop[1] - 0.3):
            via3(cell, ibias_x, y)
        box(cell, METAL3, ibias_x - 0.3, 0.0, ibias_x + 0.3, hop[0] + 0.6)
    else:
        box(cell, METAL3, ibias_x - 0.3, 0.0, ibias_x + 0.3, ibias.top)
    label(cell, METAL3, "ibias", ibias_x, 0.3)

    # vdd: pad_p's core straight across to the receiver's vdd side on Metal3, pad_n's core down a riser
    # to a Metal3 strap under the receiver, which the vdd side reaches past the vss strap
    vdd_side = rx_rail("vdd")
    right_vdd = (core_x + RIGHT_VDD[0], core_x + RIGHT_VDD[1])
    box(cell, METAL3, right_vdd[0], SUPPLY_RUN[0], vdd_side.right - 0.1, SUPPLY_RUN[1])
    both_cuts(VIA2, 0.19, 0.5, right_vdd[0] + 0.1, SUPPLY_RUN[0] + 0.1, right_vdd[1] - 0.1, SUPPLY_RUN[1] - 0.1)
    cuts(cell, VIA2, 0.19, 0.5, vdd_side.left + 0.1, SUPPLY_RUN[0] + 0.1, vdd_side.right - 0.2,
         SUPPLY_RUN[1] - 0.1)
    riser_n = (rx_area.right + VDD_RISER_AT, rx_area.right + VDD_RISER_AT + 1.6)
    box(cell, METAL3, riser_n[0], SUPPLY_RUN[0], mirror(right_vdd[0]), SUPPLY_RUN[1])
    box(cell, METAL3, riser_n[0], 0.0, riser_n[1], SUPPLY_RUN[1])
    box(cell, METAL3, vdd_side.left, 0.0, riser_n[1], VDD_STRAP_TOP)
    box(cell, METAL2, vdd_side.left, VSS_STRAP_TOP + 0.4, vdd_side.right, vdd_side.bottom + 0.5)
    cuts(cell, VIA2, 0.19, 0.5, vdd_side.left + 0.1, VSS_STRAP_TOP + 0.5, vdd_side.right - 0.1, VDD_STRAP_TOP - 0.1)
    label(cell, METAL3, "vdd", vdd_side.right + 6.0, 0.3)

    # Loop break joined just under the receiver, as in faintpad
    bands = []
    for name in ("bias_drive", "bias_gate"):
        _, x, y = local[name]
        low, high = edge_band(rx, METAL2, x, y, rx_box.right)
        bands += [(rx_trans * db.DPoint(rx_box.right, low)).x, (rx_trans * db.DPoint(rx_box.right, high)).x]
    box(cell, METAL2, min(bands), rx_area.bottom - BREAK_STRAP, max(bands), rx_area.bottom)

    # Outputs straight down to the bottom edge, labelled at two heights so that both names can be read
    for name, height in (("outp", 0.2), ("outn", 2.4)):
        _, x, y = local[name]
        band = edge_band(rx, METAL4, x, y, rx_box.right)
        left, right = sorted((rx_trans * db.DPoint(rx_box.right, edge)).x for edge in band)
        box(cell, METAL4, left, 0.0, right, rx_area.bottom + 0.3)
        label(cell, METAL4, name, (left + right) / 2, height)

    # Codes at the outer edges, each core's own
    for bit in range(3):
        layer, x, y = core_labels[f"code{bit}"]
        label(cell, layer, f"code_p{bit}", x, y)
        label(cell, layer, f"code_n{bit}", mirror(x), y)

    # Each pad's well tie carried up to the top edge on a thin Metal1 line
    layer, well_x, well_y = core_labels["nwell"]
    both(METAL1, well_x - 0.15, well_y, well_x + 0.15, top)
    label(cell, METAL1, "nwell_p", well_x, top - 0.3)
    label(cell, METAL1, "nwell_n", mirror(well_x), top - 0.3)

    # Route figures for the log, centre lines in um
    lead_end = core_x + LEAD_END
    riser_x = sum(riser) / 2
    strap_y = lead_y + 2.5
    run_y = sum(run) / 2
    lengths = {"strap": riser_x - lead_end, "riser": run_y - strap_y, "run": stack_x - riser_x,
               "drop": run_y - rx_area.top}
    return cell, axis, lengths, (stack[0], rx_area.top, stack[2], stack[1])


def write_checks(axis, route_top):
    """The pad paths and clamp rings for layout/measure_rules.py, in each cell's own um.

    The pair repeats the core's entries for both cores, turned into its own coordinates, and adds each
    pad's route to the receiver's edge.
    """
    clamps_x, clamps_y = CLAMPS_AT
    term_x, term_y = TERM_AT
    devices = {"nmos_clamp": (0.0, 0.0, 2.34, 4.0), "pmos_clamp": (PMOS_AT, 0.0, PMOS_AT + 2.34, 4.0)}
    window = "32.1,-10,70,14"
    lead = f"32.1,{-LEAD_HALF},{LEAD_END},{LEAD_HALF}"

    def moved(area, x, y):
        left, bottom, right, top = area
        return f"{left + x:g},{bottom + y:g},{right + x:g},{top + y:g}"

    lines = []
    for name, kind in (("nmos_clamp", "p"), ("pmos_clamp", "n")):
        lines.append(f"ring cell=fp_clamps name={name} kind={kind} device={moved(devices[name], 0, 0)}")
        lines.append(f"ring cell=fp_core name={name} kind={kind} device={moved(devices[name], clamps_x, clamps_y)}")
        lines.append(f"path cell=fp_core name=pad_to_{name} kind=clamp start_layer=TopMetal1 start={lead} "
                     f"land=Metal2 end={moved(devices[name], clamps_x, clamps_y)} window={window}")
    heads = (0.02, -1.2, 3 * 6.0 + 3.98, -0.13)
    lines.append(f"path cell=fp_core name=pad_to_termination kind=termination start_layer=TopMetal1 start={lead} "
                 f"land=Metal2 end={moved(heads, term_x, term_y)} window={window}")

    # The pair: pad_p's core moved, pad_n's mirrored about the axis
    core_box = core.dbbox()
    core_x, core_y = -core_box.left, -core_box.bottom

    def in_pair(area, side):
        left, bottom, right, top = area
        if side == "n":
            left, right = 2 * axis - core_x - right, 2 * axis - core_x - left
        else:
            left, right = left + core_x, right + core_x
        return f"{snap(left):g},{snap(bottom + core_y):g},{snap(right):g},{snap(top + core_y):g}"

    core_window = (32.1, -10.0, 70.0, 14.0)
    lead_box = (32.1, -LEAD_HALF, LEAD_END, LEAD_HALF)
    for side in ("p", "n"):
        for name, kind in (("nmos_clamp", "p"), ("pmos_clamp", "n")):
            device = (devices[name][0] + clamps_x, devices[name][1] + clamps_y,
                      devices[name][2] + clamps_x, devices[name][3] + clamps_y)
            lines.append(f"ring cell=faintpad_pair name={name}_{side} kind={kind} device={in_pair(device, side)}")
            lines.append(f"path cell=faintpad_pair name=pad_{side}_to_{name} kind=clamp start_layer=TopMetal1 "
                         f"start={in_pair(lead_box, side)} land=Metal2 end={in_pair(device, side)} "
                         f"window={in_pair(core_window, side)}")
        term_heads = (heads[0] + term_x, heads[1] + term_y, heads[2] + term_x, heads[3] + term_y)
        lines.append(f"path cell=faintpad_pair name=pad_{side}_to_termination kind=termination start_layer=TopMetal1 "
                     f"start={in_pair(lead_box, side)} land=Metal2 end={in_pair(term_heads, side)} "
                     f"window={in_pair(core_window, side)}")

        # The route ends where its Metal2 meets the receiver's input edge
        stack_left, rx_edge, stack_right, stack_bottom = route_top
        if side == "n":
            stack_left, stack_right = 2 * axis - stack_right, 2 * axis - stack_left
        end = f"{snap(stack_left):g},{snap(rx_edge):g},{snap(stack_right):g},{snap(stack_bottom):g}"
        route_high = stack_bottom + max(ROUTE_WIDTH, PAD_STACK) - core_y
        window = in_pair((32.1, -10.0, axis - core_x, max(core_box.top, route_high)), side)
        lines.append(f"path cell=faintpad_pair name=pad_{side}_to_receiver kind=input start_layer=TopMetal1 "
                     f"start={in_pair(lead_box, side)} land=Metal2 end={end} window={window}")
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, "paths.txt"), "w") as stream:
        stream.write("\n".join(lines) + "\n")


# klayout -r runs this file as a script, not as __main__
term = draw_term()
clamps = draw_clamps()
bank = draw_bank()
pad = draw_pad()
refpad = draw_refpad()
kitpad = draw_kitpad()
core = draw_core(pad, clamps, term, bank)
rx = draw_rx()
macro = draw_top(core, rx)
pair, pair_axis, route, route_end = draw_pair(core, rx)

area, perimeter = well_size(pad)
print(f"fp_pad nwell_area_um2 = {area:.2f} nwell_perimeter_um = {perimeter:.2f}")
nets = stack_nets(refpad)
print(f"fp_refpad stack_nets = {nets}")
if nets != 1:
    fail("fp_refpad: the stack is not one net")
nets = stack_nets(kitpad)
print(f"fp_kitpad stack_nets = {nets}")
if nets != 1:
    fail("fp_kitpad: the stack is not one net")
area, perimeter = well_size(core)
print(f"fp_core nwell_area_um2 = {area:.2f} nwell_perimeter_um = {perimeter:.2f}")
for drawn in (pad, refpad, kitpad, core):
    clearance = tie_clearance(drawn)
    print(f"{drawn.name} tie_clearance_um = {clearance:.2f}")
    if clearance < 11.2:
        fail(f"{drawn.name}: an Activ lies within 11.2 um of the opening (Pad.d1R)")

area, perimeter = well_size_at(macro, macro.dbbox().left - core.dbbox().left, macro.dbbox().bottom - core.dbbox().bottom)
print(f"faintpad nwell_area_um2 = {area:.2f} nwell_perimeter_um = {perimeter:.2f}")
box_um = macro.dbbox()
print(f"faintpad width_um = {box_um.width():.2f} height_um = {box_um.height():.2f}")

box_um = pair.dbbox()
print(f"faintpad_pair width_um = {box_um.width():.2f} height_um = {box_um.height():.2f} axis_um = {pair_axis:.2f}")
for side, x in (("p", box_um.left - core.dbbox().left), ("n", 2 * pair_axis - box_um.left + core.dbbox().left)):
    area, perimeter = well_size_at(pair, x, box_um.bottom - core.dbbox().bottom)
    print(f"faintpad_pair nwell_{side} nwell_area_um2 = {area:.2f} nwell_perimeter_um = {perimeter:.2f}")
total = sum(route.values())
parts = " ".join(f"{name}_um = {length:.2f}" for name, length in route.items())
print(f"faintpad_pair pad route each side: {parts} total_um = {total:.2f}, TopMetal1 {ROUTE_WIDTH:g} um wide, "
      f"stack {PAD_STACK:g} um square")

for drawn in (term, clamps, bank, pad, refpad, kitpad, core, rx, macro, pair):
    write(drawn)
write_checks(pair_axis, route_end)
