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
    wells = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).merged()
    well = wells.interacting(db.Region(db.Box(-1, -1, 1, 1)))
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


def write_checks():
    """The pad paths and clamp rings for layout/measure_rules.py, in each cell's own um."""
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

for drawn in (term, clamps, bank, pad, refpad, kitpad, core):
    write(drawn)
write_checks()
