"""Our own measurement of two kit rules on a GDS: LU.b and the spacing beside wide metal lines."""

import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0

# layer: (wider than, parallel run above, space); Metal2 to Metal5 also need 0.6 um beside
# lines whose width and run both pass 10 um
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# spaces are looked for up to this far past the rule, so the least space found is a figure, not a flag
SEARCH_UM = 2.0


class RuleError(Exception):
    """A layout that can't be measured."""


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise RuleError(f"{path}: {len(tops)} top cells, name one")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_distance(layout, cell):
    """Largest distance in um from any N+ Activ outside a well to the nearest substrate tie, and the N+ area.

    N+ is Activ without pSD outside NWell; a substrate tie is Activ with pSD outside NWell.
    """
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0, 0.0
    if ties.is_empty():
        return float("inf"), nplus.area() * layout.dbu ** 2
    step = 0.1
    reach = 0.0
    while not (nplus - ties.sized(int(round(reach / layout.dbu)))).is_empty():
        reach += step
        if reach > 1000:
            return float("inf"), nplus.area() * layout.dbu ** 2
    return round(reach, 1), nplus.area() * layout.dbu ** 2


def wide_spacing(layout, cell, name, wider, run, rule):
    """Least space in um between a line wider than `wider` and any other metal of the same layer over a run above `run`.

    None where the layer has no such line or nothing lies within SEARCH_UM past the rule.
    """
    metal = region(layout, cell, METALS[name])
    half = int(round(wider / 2 / layout.dbu))
    wide = metal.sized(-half - 1).sized(half + 1) & metal
    if wide.is_empty():
        return None
    reach = int(round((rule + SEARCH_UM) / layout.dbu))
    pairs = metal.space_check(reach, False, db.Metrics.Projection, None, int(round(run / layout.dbu)) + 1, None)
    touching = wide.sized(1)
    least = None
    for pair in pairs.each():
        first, second = pair.first, pair.second
        if not (touching.interacting(db.Region(first.bbox().enlarged(1, 1))).is_empty()
                and touching.interacting(db.Region(second.bbox().enlarged(1, 1))).is_empty()):
            space = pair.distance() * layout.dbu
            least = space if least is None else min(least, space)
    return least


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    lines = []
    reach, area = tie_distance(layout, cell)
    lines.append((f"LU.b largest N+ to substrate tie distance = {reach:.1f} um (rule 20 um, N+ area {area:.1f} um2)",
                  reach <= TIE_REACH_UM))
    for name, wider, run, rule in WIDE_RULES:
        least = wide_spacing(layout, cell, name, wider, run, rule)
        shown = "none within reach" if least is None else f"{least:.3f} um"
        lines.append((f"{name} beside lines wider than {wider:g} um over a run above {run:g} um: "
                      f"least space {shown} (rule {rule:g} um)", least is None or least >= rule - 1e-6))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to measure, where a file has several top cells")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            lines = measure(path, args.cell)
        except RuleError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for text, held in lines:
            print(f"{path}: {text}: {'held' if held else 'BROKEN'}")
            failed |= not held
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
