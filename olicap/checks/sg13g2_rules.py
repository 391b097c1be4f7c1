"""Latch-up tie reach and spacing beside wide lines on an SG13G2 GDS."""

import argparse
import pathlib
import sys

import klayout.db as kdb

from olicap.kits import sg13g2

# layers of the kit's deck that our layer table leaves out
DECK_LAYERS = {
    "nSD.block": (7, 21),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
}

TIE_REACH = 20.0
# vertices on the circle at every 1.4 degrees, on the axes and diagonals among them
CIRCLE_POINTS = 256

# rule, layer, least space, line width and parallel run (both exceeded strictly)
WIDE_LINE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
]
for _number in range(2, 6):
    WIDE_LINE_RULES += [
        (f"M{_number}.e", f"Metal{_number}", 0.24, 0.39, 1.0),
        (f"M{_number}.f", f"Metal{_number}", 0.60, 10.0, 10.0),
    ]
WIDE_LINE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# wide-line selection on these layers leaves out the inductor marker
EXCLUDED_FROM_WIDE = {"TopMetal2": "IND"}


class RuleError(Exception):
    pass


class Layers:
    """Flattened, merged regions of one cell, read once for each layer."""

    def __init__(self, layout, cell):
        self.layout, self.cell, self.dbu = layout, cell, layout.dbu
        self._regions = {}

    def __getitem__(self, name):
        if name not in self._regions:
            number, datatype = sg13g2.LAYERS.get(name) or DECK_LAYERS[name]
            index = self.layout.find_layer(number, datatype)
            region = kdb.Region()
            if index is not None:
                region = kdb.Region(self.cell.begin_shapes_rec(index)).merged()
            self._regions[name] = region
        return self._regions[name]


def _place(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def _um(value):
    return f"{value:g} um"


def tie_reach(layers):
    """LU.b: N+ active in the p-well with no substrate tie within reach."""
    dbu = layers.dbu
    digisub = layers["DigiSub"]
    digisub_border = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = kdb.Region(layers.cell.bbox()) - layers["PWell.block"] - layers["NWell"] - digisub_border
    active, psd = layers["Activ"], layers["pSD"]
    nplus = (active - (psd | layers["nSD.block"])) & pwell
    ties = active & psd & pwell

    # Every part of the N+ must lie within the reach, measured round. The kit's deck grows the
    # ties in octagonal steps and passes an N+ area that touches the grown ties anywhere, which
    # lets the far end of a long strip, or a square 21 um away 22.5 degrees off the axes, through.
    radius = round(TIE_REACH / dbu)
    circle = kdb.Polygon.ellipse(kdb.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else kdb.Region()

    description = f"N+ active farther than {_um(TIE_REACH)} from every substrate tie"
    return [("LU.b", description, polygon.bbox()) for polygon in (nplus - reach).merged().each()]


def wide_line_space(layers, rule, layer, space, width, run):
    """Edge pairs closer than space between any shape and a line wider than width, over a run above run."""
    dbu = layers.dbu
    metal = layers[layer]
    candidates = metal
    if layer in EXCLUDED_FROM_WIDE:
        candidates = metal - layers[EXCLUDED_FROM_WIDE[layer]]

    # A line exactly width wide shrinks to nothing, so only wider lines survive.
    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Measure Euclidean space, as the deck does, and filter on the projected run (inclusive,
    # so one database unit is added). With the projection metric the shielded check misses a
    # narrow end folded back beside the wide part of its own polygon.
    pairs = metal.separation_check(wide, round(space / dbu), False, kdb.Region.Euclidian, None,
                                   round(run / dbu) + 1, None)
    description = f"{layer} space under {_um(space)} beside a line wider than {_um(width)} over a run above {_um(run)}"
    boxes = sorted({pair.bbox() for pair in pairs.each()}, key=lambda box: (box.left, box.bottom, box.right, box.top))
    return [(rule, description, box) for box in boxes]


def check(gds, cell_name=None):
    """Cell name and violations (rule, description, box in um) of one GDS."""
    gds = pathlib.Path(gds)
    if not gds.exists():
        raise RuleError(f"{gds}: no such file")
    if not gds.is_file():
        raise RuleError(f"{gds}: not a file")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"{gds}: can't be read as a layout ({str(error).splitlines()[0]})") from None

    if cell_name is None:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"{gds}: the layout has no cells")
        if len(tops) > 1:
            raise RuleError(f"{gds}: several top cells ({', '.join(sorted(cell.name for cell in tops))}), name one")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{gds}: no cell named {cell_name}")
    if cell.bbox().empty():
        raise RuleError(f"{gds}: cell {cell.name} is empty")

    layers = Layers(layout, cell)
    violations = tie_reach(layers)
    for rule in WIDE_LINE_RULES:
        violations += wide_line_space(layers, *rule)
    return cell.name, [(rule, description, box.to_dtype(layout.dbu)) for rule, description, box in violations]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olicap.checks.sg13g2_rules", description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("cell", nargs="?", help="cell to check (default: the only top cell)")
    options = parser.parse_args(argv)
    try:
        name, violations = check(options.gds, options.cell)
    except RuleError as error:
        print(f"sg13g2_rules: {error}", file=sys.stderr)
        return 2

    for rule, description, box in violations:
        print(f"{rule}: {description} at {_place(box)}")
    if violations:
        print(f"sg13g2_rules {name}: {len(violations)} violations")
        return 1
    print(f"sg13g2_rules {name}: clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
