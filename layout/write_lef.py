"""LEF abstract of a drawn macro: its outline, a pin for each port label and obstructions over all of it."""

import argparse
import pathlib
import re
import sys

import klayout.db as db

# Routing layers by GDS drawing layer, with the text layer that carries their labels
METALS = [("Metal1", (8, 0), (8, 25)), ("Metal2", (10, 0), (10, 25)), ("Metal3", (30, 0), (30, 25)),
          ("Metal4", (50, 0), (50, 25)), ("Metal5", (67, 0), (67, 25)), ("TopMetal1", (126, 0), (126, 25)),
          ("TopMetal2", (134, 0), (134, 25))]

# Direction and use of each port
# The N-well ports exist only so that simulation can add each well's junction to the substrate. Inside
# the macro the well is biased through rhigh, so the integrator leaves the pins unconnected.
PORTS = {
    "pad": ("INPUT", "SIGNAL"),
    "vterm": ("INPUT", "ANALOG"),
    "ibias": ("INPUT", "ANALOG"),
    "outp": ("OUTPUT", "ANALOG"),
    "outn": ("OUTPUT", "ANALOG"),
    "code0": ("INPUT", "SIGNAL"),
    "code1": ("INPUT", "SIGNAL"),
    "code2": ("INPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "nwell": ("INOUT", "ANALOG"),
    "pad_p": ("INPUT", "SIGNAL"),
    "pad_n": ("INPUT", "SIGNAL"),
    "code_p0": ("INPUT", "SIGNAL"),
    "code_p1": ("INPUT", "SIGNAL"),
    "code_p2": ("INPUT", "SIGNAL"),
    "code_n0": ("INPUT", "SIGNAL"),
    "code_n1": ("INPUT", "SIGNAL"),
    "code_n2": ("INPUT", "SIGNAL"),
    "nwell_p": ("INOUT", "ANALOG"),
    "nwell_n": ("INOUT", "ANALOG"),
}
LEAVE_OPEN = {"nwell", "nwell_p", "nwell_n"}


class LefError(Exception):
    """A layout or schematic from which no true abstract can be made."""


def subcircuit_ports(schematic, cell):
    """Port names of the cell's .subckt line, continuation lines included."""
    text = pathlib.Path(schematic).read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise LefError(f"{schematic} has no .subckt {cell}")
    return [name for name in match.group(1).split() if "=" not in name]


def pin_shapes(layout, cell):
    """{port: [(layer name, box in dbu)]}: each label in the top cell and the metal shape it sits on."""
    pins = {}
    for name, drawing, text in METALS:
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*drawing))).merged()
        for shape in cell.shapes(layout.layer(*text)).each():
            if not shape.is_text():
                continue
            port = shape.text_string
            point = shape.text_pos
            under = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if under.is_empty():
                raise LefError(f"label {port} on {name} sits on no {name} shape")
            boxes = [box for polygon in under.each() for box in db.Region(polygon).decompose_convex()
                     for box in [box.bbox()]]
            pins.setdefault(port, []).extend((name, box) for box in boxes)
    return pins


def lef_text(cell_name, width, height, pins, ports, dbu):
    def rect(box):
        return (f"RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;")

    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             "PROPERTYDEFINITIONS", "  PIN connection STRING ;", "END PROPERTYDEFINITIONS", "",
             f"MACRO {cell_name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {width * dbu:.3f} BY {height * dbu:.3f} ;", "  SYMMETRY X Y ;"]
    for port in ports:
        direction, use = PORTS[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in LEAVE_OPEN:
            lines.append("    PROPERTY connection \"open\" ;")
        lines.append("    PORT")
        for layer in [name for name, _, _ in METALS if any(entry[0] == name for entry in pins[port])]:
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {rect(box)}" for name, box in pins[port] if name == layer]
        lines += ["    END", f"  END {port}"]

    # The pad's lower metals are sparse on purpose, so every routing layer is closed over the whole macro
    lines.append("  OBS")
    for name, _, _ in METALS:
        lines += [f"    LAYER {name} ;", f"      {rect(db.Box(0, 0, width, height))}"]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, cell_name, schematic, out):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds} has no cell {cell_name}")
    outline = cell.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{cell_name} must have its lower left corner at the origin, not at {outline.left}, {outline.bottom}")

    ports = subcircuit_ports(schematic, cell_name)
    unknown = [port for port in ports if port not in PORTS]
    if unknown:
        raise LefError(f"no direction and use for the ports {', '.join(unknown)}")
    pins = pin_shapes(layout, cell)
    missing = [port for port in ports if port not in pins]
    if missing:
        raise LefError(f"{cell_name} has no label for the ports {', '.join(missing)}")
    strays = sorted(set(pins) - set(ports))
    if strays:
        raise LefError(f"{cell_name} labels {', '.join(strays)}, which the schematic has no port for")

    text = lef_text(cell_name, outline.right, outline.top, pins, ports, layout.dbu)
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text(text)
    return outline.right * layout.dbu, outline.top * layout.dbu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("schematic")
    parser.add_argument("lef")
    arguments = parser.parse_args()
    try:
        width, height = write_lef(arguments.gds, arguments.cell, arguments.schematic, arguments.lef)
    except (LefError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.cell} lef_width_um = {width:.3f} lef_height_um = {height:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
