"""Broken copies of the generated cells for the ring check's tests."""

import json
import shutil

import klayout.db as kdb

from olicap import kits


def _open(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def _kit(gds):
    """The kit that the cell's declaration names."""
    return kits.load(json.loads(gds.with_suffix(".json").read_text())["kit"])


def _layer(layout, name, kit):
    return layout.layer(*kit.LAYERS[name])


def copy_cell(gds, folder, name=None):
    """The GDS and its declaration in another folder, optionally under another file name."""
    name = name or gds.stem
    target = folder / f"{name}.gds"
    shutil.copy(gds, target)
    shutil.copy(gds.with_suffix(".json"), target.with_suffix(".json"))
    return target


def erase(gds, box, layers):
    """Cut a window out of the given layers, shapes and cuts alike."""
    layout, cell = _open(gds)
    kit = _kit(gds)
    window = kdb.Region(kdb.DBox(*box).to_itype(layout.dbu))
    for name in layers:
        index = _layer(layout, name, kit)
        kept = kdb.Region(cell.shapes(index)) - window
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    layout.write(str(gds))


def drop_inside(gds, box, layers):
    """Delete every shape of the given layers that lies wholly inside the window."""
    layout, cell = _open(gds)
    kit = _kit(gds)
    window = kdb.DBox(*box)
    for name in layers:
        shapes = cell.shapes(_layer(layout, name, kit))
        doomed = [shape for shape in shapes.each() if shape.dbbox().inside(window)]
        for shape in doomed:
            shapes.erase(shape)
    layout.write(str(gds))


def add_box(gds, layer, box):
    layout, cell = _open(gds)
    cell.shapes(_layer(layout, layer, _kit(gds))).insert(kdb.DBox(*box))
    layout.write(str(gds))


def shift_inside(gds, layer, box, dx):
    """Move the shapes of one layer that lie inside the window by dx um."""
    layout, cell = _open(gds)
    window = kdb.DBox(*box)
    shapes = cell.shapes(_layer(layout, layer, _kit(gds)))
    for shape in [shape for shape in shapes.each() if shape.dbbox().inside(window)]:
        shape.transform(kdb.DTrans(dx, 0))
    layout.write(str(gds))


def unit_box(gds, row, column):
    """The capacitor box of the unit at a full-grid position, rows counted from the bottom."""
    layout, cell = _open(gds)
    kit = _kit(gds)
    capacitor = _layer(layout, kit.MIM["capacitor"], kit)
    boxes = [polygon.bbox() for polygon in kdb.Region(cell.shapes(capacitor)).merged().each()]
    xs = sorted({box.center().x for box in boxes})
    ys = sorted({box.center().y for box in boxes})
    box = next(box for box in boxes if box.center().x == xs[column] and box.center().y == ys[row])
    return box.to_dtype(layout.dbu)


def rewrite_declaration(gds, change):
    path = gds.with_suffix(".json")
    declaration = json.loads(path.read_text())
    change(declaration)
    path.write_text(json.dumps(declaration))
