"""Small SG13G2 layouts at the limits of olicap.checks.sg13g2_rules, written as GDS on demand."""

import argparse
import math
import pathlib

import klayout.db as kdb
import klayout.rdb as rdb

from olicap.checks import sg13g2_rules
from olicap.kits import sg13g2

LAYERS = sg13g2.LAYERS | sg13g2_rules.DECK_LAYERS
DBU = 0.001
GRID = 0.005
GALLERY_PITCH = 200.0


def _nm(value):
    return round(value / DBU)


def _box(x1, y1, x2, y2):
    return kdb.Box(_nm(x1), _nm(y1), _nm(x2), _nm(y2))


def _insert(layout, cell, shapes, dx=0.0, dy=0.0):
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(_box(x1 + dx, y1 + dy, x2 + dx, y2 + dy))


def write(path, shapes, cell="TOP"):
    """One cell with the given (layer, box in um) shapes."""
    layout = kdb.Layout()
    layout.dbu = DBU
    _insert(layout, layout.create_cell(cell), shapes)
    layout.write(str(path))
    return path


def write_nested(path, shapes, child_shapes, at, cell="TOP"):
    """A cell with its own shapes and one instance of a child cell placed at (x, y) um."""
    layout = kdb.Layout()
    layout.dbu = DBU
    top, child = layout.create_cell(cell), layout.create_cell(f"{cell}_child")
    _insert(layout, top, shapes)
    _insert(layout, child, child_shapes)
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(_nm(at[0]), _nm(at[1]))))
    layout.write(str(path))
    return path


# latch-up

def tie(x, y, size=1.0):
    return [("Activ", (x, y, x + size, y + size)), ("pSD", (x, y, x + size, y + size))]


def nplus(x, y, width=1.0, height=1.0):
    return [("Activ", (x, y, x + width, y + height))]


def tie_beside(distance):
    """A 1 um tie with a 1 um N+ square to its right whose far edge lies distance um (at least 1) from it."""
    return tie(0.0, 0.0) + nplus(distance, 0.0)


def tie_diagonal(distance, angle=45.0):
    """An N+ square whose far corner lies distance um from the tie's corner, angle degrees above the x axis."""
    dx = round(distance * math.cos(math.radians(angle)) / GRID) * GRID
    dy = round(distance * math.sin(math.radians(angle)) / GRID) * GRID
    return tie(0.0, 0.0) + nplus(dx, dy)


def two_ties(near, far, near_first):
    """An N+ square between two ties: its far edge lies near um from the left tie and far um from the
    right one (both at least 1)."""
    left = tie(0.0, 0.0)
    right = tie(near + far, 0.0)
    ties = left + right if near_first else right + left
    return ties + nplus(near, 0.0)


def long_nplus(near_gap, length):
    """A long N+ strip starting near_gap um from the tie."""
    return tie(0.0, 0.0) + nplus(1.0 + near_gap, 0.0, length, 1.0)


def tie_in_nwell(gap):
    """p+ active inside an n-well, gap um from an N+ square outside it."""
    return tie(0.0, 0.0) + [("NWell", (-1.0, -1.0, 2.0, 2.0))] + nplus(2.0 + gap, 0.0)


def nplus_in_nwell():
    """An n-well tap with no substrate tie anywhere."""
    return nplus(0.0, 0.0) + [("NWell", (-1.0, -1.0, 2.0, 2.0))]


# wide lines

def line_pair(layer, wide, narrow, run, gap, wide_left=True, length=None):
    """A wide vertical line and a narrow one of length run, gap um apart, centred on each other."""
    length = length or run + 4.0
    bottom = (length - run) / 2
    if wide_left:
        return [(layer, (0.0, 0.0, wide, length)),
                (layer, (wide + gap, bottom, wide + gap + narrow, bottom + run))]
    return [(layer, (0.0, bottom, narrow, bottom + run)),
            (layer, (narrow + gap, 0.0, narrow + gap + wide, length))]


def folded_line():
    """A wide Metal1 line whose narrow end folds back 0.2 um beside it, all one polygon."""
    return [("Metal1", (0.0, 0.0, 0.5, 4.0)), ("Metal1", (0.0, 4.0, 1.0, 4.2)), ("Metal1", (0.7, 1.0, 1.0, 4.0))]


# rule, layer, space, width and run thresholds, narrow line width, and the values used when
# another threshold is under test: a line clearly wide, a run clearly long and a space under the limit
FAMILIES = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0, 0.16, 0.5, 2.0, 0.2),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0, 0.16, 12.0, 12.0, 0.5),
]
for _number in range(2, 6):
    FAMILIES += [
        (f"M{_number}.e", f"Metal{_number}", 0.24, 0.39, 1.0, 0.2, 0.5, 2.0, 0.22),
        (f"M{_number}.f", f"Metal{_number}", 0.60, 10.0, 10.0, 0.2, 12.0, 12.0, 0.5),
    ]
FAMILIES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 2.0, 6.0, 60.0, 4.0))

# width and run steps just past each threshold
WIDTH_STEP = {0.30: 0.31, 0.39: 0.40, 10.0: 10.05, 5.0: 5.05}
RUN_STEP = {1.0: 1.05, 10.0: 10.05, 50.0: 50.05}


def _label(value):
    return f"{value:g}".replace(".", "p")


def limit_cases():
    """Name, shapes and the rules expected to fire, for every case just inside and just past a limit."""
    cases = [
        ("lu_b_19p9", tie_beside(19.9), set()),
        ("lu_b_20p1", tie_beside(20.1), {"LU.b"}),
        ("lu_b_diagonal_19p9", tie_diagonal(19.9), set()),
        ("lu_b_diagonal_20p1", tie_diagonal(20.1), {"LU.b"}),
    ]
    for rule, layer, space, width, run, narrow, wide, long, close in FAMILIES:
        stem = rule.replace(".", "").lower()
        for gap, expected in ((space + 0.005, set()), (space - 0.005, {rule})):
            cases.append((f"{stem}_space_{_label(gap)}", line_pair(layer, wide, narrow, long, gap), expected))
        for value, expected in ((width, set()), (WIDTH_STEP[width], {rule})):
            cases.append((f"{stem}_width_{_label(value)}", line_pair(layer, value, narrow, long, close), expected))
        for value, expected in ((run, set()), (RUN_STEP[run], {rule})):
            cases.append((f"{stem}_run_{_label(value)}", line_pair(layer, wide, narrow, value, close), expected))
    return cases


def other_cases():
    """Cases where the rule's wording and the deck's measurement part."""
    return [
        ("lu_b_whole_square_20p1", tie_beside(21.1), {"LU.b"}),
        ("lu_b_far_end_45", long_nplus(5.0, 40.0), {"LU.b"}),
        ("lu_b_off_axis_21", tie_diagonal(21.0, 22.5), {"LU.b"}),
        ("m1e_folded_line", folded_line(), {"M1.e"}),
    ]


def gallery_cases():
    return limit_cases() + other_cases()


def _columns(count):
    return math.ceil(math.sqrt(count))


def _slots(count):
    columns = _columns(count)
    return [((index % columns) * GALLERY_PITCH, (index // columns) * GALLERY_PITCH) for index in range(count)]


def write_gallery(path):
    """Every case side by side in one flat cell, for a single run of the kit's deck."""
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell("rule_cases")
    cases = gallery_cases()
    for (name, shapes, _), (x, y) in zip(cases, _slots(len(cases))):
        _insert(layout, top, shapes, x, y)
    layout.write(str(path))
    return path


def _case_at(x, y):
    names = [name for name, _, _ in gallery_cases()]
    column, row = round(x / GALLERY_PITCH), round(y / GALLERY_PITCH)
    index = row * _columns(len(names)) + column
    if not (0 <= column < _columns(len(names)) and 0 <= index < len(names)):
        raise ValueError(f"no case at ({x}, {y})")
    return names[index]


def deck_findings(report, rules):
    """Rules the kit's deck reported in each case of the gallery, read from its marker database."""
    database = rdb.ReportDatabase("")
    database.load(str(report))
    found = {}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        if rule not in rules:
            continue
        for value in item.each_value():
            if value.is_edge_pair():
                centre = value.edge_pair().bbox().center()
            elif value.is_polygon():
                centre = value.polygon().bbox().center()
            else:
                raise ValueError(f"{report}: a {rule} marker that is neither an edge pair nor a polygon")
            found.setdefault(_case_at(centre.x, centre.y), []).append(rule)
    return found


def script_findings(gallery):
    _, violations = sg13g2_rules.check(gallery)
    found = {}
    for rule, _, box in violations:
        found.setdefault(_case_at(box.center().x, box.center().y), []).append(rule)
    return found


def tally(gallery, report):
    rules = {rule for rule, *_ in sg13g2_rules.WIDE_LINE_RULES} | {"LU.b"}
    ours, deck = script_findings(gallery), deck_findings(report, rules)
    rows = []
    for name, _, expected in gallery_cases():
        rows.append((name, " ".join(sorted(expected)) or "-", " ".join(sorted(ours.get(name, []))) or "-",
                     " ".join(sorted(deck.get(name, []))) or "-"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tests.cases.sg13g2_rule_cases",
                                     description="Write every case as its own GDS and all of them in one gallery, "
                                                 "or compare our findings on the gallery with the kit's deck.")
    parser.add_argument("folder", type=pathlib.Path, help="folder of the case GDS files")
    parser.add_argument("--deck-report", type=pathlib.Path, help="the deck's marker database for the gallery")
    options = parser.parse_args(argv)
    gallery = options.folder / "rule_cases.gds"
    if options.deck_report:
        rows = [("case", "expected", "sg13g2_rules", "deck")] + tally(gallery, options.deck_report)
        widths = [max(len(row[column]) for row in rows) for column in range(4)]
        for row in rows:
            print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
        return 0

    options.folder.mkdir(parents=True, exist_ok=True)
    for name, shapes, _ in gallery_cases():
        write(options.folder / f"{name}.gds", shapes, name)
    write_gallery(gallery)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
