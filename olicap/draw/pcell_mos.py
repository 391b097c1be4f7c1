"""MOS rows on SG13G2 from the kit's SG13_dev PCells, wired as the rows of olicap.draw.mos."""

import os
import pathlib
import sys

import klayout.db as kdb

from olicap.draw.mos import (BUS_PITCH, BUS_WIDTH, ROW_SPACE, Device, Row, join_buses, pairs,  # noqa: F401
                             plan_row, plan_with_dummies, schematic_devices, stack_rows, transistor, wire_row)

STRAP = 0.16
STRAP_LAYER = "Metal1"
PAD_WIDTH = 0.21
PAD_HEIGHT = 0.29
LANDING_WIDTH = PAD_WIDTH
GATE_STRAP_DROP = 0.0
BUS_GAP = 0.70

# where the PCell puts a finger: its left region's contacts are centred this far from its origin
REGION_OFFSET = 0.15


def pcell_library(kit):
    """Imports the kit's SG13_dev library into KLayout once, or fails saying why."""
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for folder in (root, root / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except Exception as error:
        raise RuntimeError(f"the {kit.PCELL_LIBRARY} PCells of {root} can't be loaded: {error}") from error
    if kdb.Library.library_by_name(kit.PCELL_LIBRARY, kit.TECHNOLOGY) is None:
        raise RuntimeError(f"loading {root} registered no {kit.PCELL_LIBRARY} library")


def _micron(value):
    return f"{round(value, 3):g}u"


def _on_grid(value, grid=0.01):
    return abs(value / grid - round(value / grid)) < 1e-6


def check_size(kit, finger_width, length):
    mos = kit.MOS
    if not mos["length"][0] <= length <= mos["length"][1]:
        raise ValueError(f"length {length} is outside {mos['length']}")
    if not mos["finger_width"][0] <= finger_width <= mos["finger_width"][1]:
        raise ValueError(f"finger width {finger_width} is outside {mos['finger_width']}")
    # the PCell leaves out the contacts of a finger that is off the 10 nm grid
    if not (_on_grid(finger_width) and _on_grid(length)):
        raise ValueError(f"finger width {finger_width} and length {length} must be multiples of 10 nm")


def finger_cell(canvas, kind, finger_width, length):
    """The kit's one-gate PCell as a region per kept layer, origin at its left Activ corner."""
    kit = canvas.kit
    pcell_library(kit)
    layout = canvas.layout
    layout.technology_name = kit.TECHNOLOGY
    variant = layout.create_cell(kit.MOS[kind]["pcell"], kit.PCELL_LIBRARY,
                                 {"w": _micron(finger_width), "l": _micron(length), "ng": "1"})
    if variant is None:
        raise RuntimeError(f"the {kit.PCELL_LIBRARY} library has no PCell {kit.MOS[kind]['pcell']}")
    shapes = {}
    for name in kit.MOS["pcell_layers"]:
        number, datatype = kit.LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is not None:
            # merged() copies the shapes, because a Region made from a cell still reads that
            # cell and the cell is deleted below
            shapes[name] = kdb.Region(variant.begin_shapes_rec(index)).merged()
    layout.delete_cell(variant.cell_index())
    if not shapes.get("Activ") or not shapes.get("GatPoly") or not shapes.get("Cont"):
        raise RuntimeError(f"the {kit.MOS[kind]['pcell']} PCell drew no device at w={finger_width} l={length}")
    return shapes


def head_centre_of(kit, finger_width):
    return finger_width + kit.MOS["head_rise"]


def head_top(kit, finger_width):
    return head_centre_of(kit, finger_width) + kit.CUTS["Cont"]["size"] / 2 + kit.RULES["Metal1.Cont_end_enclosure"]


def draw_row(canvas, kind, islands, finger_width, length, x0, y0, flip=False):
    """Draw one row with its bottom Activ edge at y0 (top edge when flip), with a dummy finger at
    each end. Returns the Row and the y of its gate contacts, both in the row's own sense."""
    kit = canvas.kit
    mos = kit.MOS
    check_size(kit, finger_width, length)
    sd = mos["sd_width"]
    pitch = length + sd
    regions, fingers = plan_with_dummies(islands, length, sd, mos["island_gap"], x0)
    regions = [(x, net) for x, net, _ in regions]

    def y(value):
        return y0 - value if flip else y0 + value

    def box(layer, left, bottom, right, top):
        canvas.box(layer, left, y(bottom), right, y(top))

    # One ng=1 PCell a finger, each placed so that it overlaps its neighbour by one source or
    # drain region. Merged layer by layer, the row matches the kit's own multi-gate device, and
    # each finger can belong to any device of the row.
    unit = finger_cell(canvas, kind, finger_width, length)
    placed = {name: kdb.Region() for name in unit}
    for x, _ in fingers:
        place = kdb.DCplxTrans(1, 0, False, 0, y0) * kdb.DCplxTrans(1, 0, flip, 0, 0) * \
            kdb.DCplxTrans(1, 0, False, x - pitch / 2 - REGION_OFFSET, 0)
        trans = place.to_itrans(canvas.layout.dbu)
        for name, region in unit.items():
            placed[name] += region.transformed(trans)
    for name, region in placed.items():
        canvas.cell.shapes(canvas.layer(name)).insert(region.merged())

    # gate heads: a contact on widened GatPoly above the Activ
    cut = kit.CUTS["Cont"]["size"]
    poly_enclosure = kit.RULES["GatPoly.Cont_enclosure"]
    metal_end = kit.RULES["Metal1.Cont_end_enclosure"]
    head_centre = head_centre_of(kit, finger_width)
    head_half = max(length, cut + 2 * poly_enclosure) / 2
    head_low, head_high = head_centre - cut / 2 - poly_enclosure, head_centre + cut / 2 + poly_enclosure
    for x, _ in fingers:
        box("GatPoly", x - length / 2, finger_width, x + length / 2, head_high)
        box("GatPoly", x - head_half, head_low, x + head_half, head_high)
        canvas.cut("Cont", x, y(head_centre))
        box("Metal1", x - STRAP / 2, head_centre - cut / 2 - metal_end, x + STRAP / 2, head_centre + cut / 2 + metal_end)

    # a dummy's head joins the outer region's strap, so all its terminals sit on one net
    for (finger_x, _), (region_x, _) in ((fingers[0], regions[0]), (fingers[-1], regions[-1])):
        left, right = sorted((finger_x, region_x))
        box("Metal1", left - STRAP / 2, head_centre - cut / 2 - metal_end, right + STRAP / 2, head_centre + cut / 2 + metal_end)
        box("Metal1", region_x - STRAP / 2, finger_width - 0.1, region_x + STRAP / 2, head_centre)

    row_left = regions[0][0] - REGION_OFFSET
    row_right = regions[-1][0] + REGION_OFFSET
    return Row(regions, fingers, row_left, row_right, finger_width, length), head_centre


def strap_overshoot(kit):
    return 0.0


def land(canvas, x, y):
    """A Metal1 pad and Via1 where a strap meets its bus."""
    canvas.box("Metal1", x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2)
    canvas.cut("Via1", x, y)
