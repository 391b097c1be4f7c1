"""MOS rows on SG13G2 from the kit's SG13_dev PCells, wired as the rows of olicap.draw.mos."""

import os
import pathlib
import sys

import klayout.db as kdb

from olicap.draw.mos import Device, Row, pairs, plan_row  # noqa: F401
from olicap.draw.rings import ring_around

STRAP = 0.16
PAD_WIDTH = 0.21
PAD_HEIGHT = 0.29
BUS_WIDTH = 0.40
BUS_PITCH = 0.80
BUS_GAP = 0.70
ROW_SPACE = 0.80
BUS_LAYER = "Metal2"
BUS_VIA = "Via1"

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


def draw_row(canvas, kind, islands, finger_width, length, x0, y0, flip=False):
    """Draw one row with its bottom Activ edge at y0 (top edge when flip), with a dummy finger at
    each end. Returns the Row and the y of its gate contacts, both in the row's own sense."""
    kit = canvas.kit
    mos = kit.MOS
    check_size(kit, finger_width, length)
    sd = mos["sd_width"]
    pitch = length + sd
    regions, fingers = plan_row(islands, length, sd, mos["island_gap"])
    first, last = regions[0], regions[-1]
    fingers = [(first[0] - pitch / 2, None)] + fingers + [(last[0] + pitch / 2, None)]
    regions = [(first[0] - pitch, *first[1:])] + regions + [(last[0] + pitch, *last[1:])]
    regions = [(x0 + x, net) for x, net, _ in regions]
    fingers = [(x0 + x, device) for x, device in fingers]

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


def schematic_devices(rows, kind, kit, finger_width, length, body):
    """One SPICE line a device with its total width and gate count, as the kit's LVS reads them."""
    counts = {}
    for row in rows:
        for _, device in row.fingers:
            if device is not None:
                counts[device] = counts.get(device, 0) + 1
    model = kit.MOS[kind]["device"]
    return [f"X{device.name} {device.drain} {device.gate} {device.source} {body} {model} "
            f"w={_micron(finger_width * count)} l={_micron(length)} ng={count}"
            for device, count in sorted(counts.items(), key=lambda item: item[0].name)]


def _pad(canvas, x, y):
    canvas.box("Metal1", x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2)
    canvas.cut("Via1", x, y)


def wire_row(canvas, row, y0, flip, head_centre, down, up):
    """Drop every source, drain and gate of a row on Metal1 to its net's Metal2 bus.

    down: nets of the buses on the side away from the gate heads, nearest first;
    up: nets of the buses beyond the gate heads. Returns {net: [bus y, ...]}.
    """
    kit = canvas.kit
    head_top = head_centre + kit.CUTS["Cont"]["size"] / 2 + kit.RULES["Metal1.Cont_end_enclosure"]

    def y(value):
        return y0 - value if flip else y0 + value

    places = {}
    for index, net in enumerate(down):
        places.setdefault(net, []).append(-BUS_GAP - index * BUS_PITCH)
    for index, net in enumerate(up):
        places.setdefault(net, []).append(head_top + BUS_GAP + index * BUS_PITCH)
    if len({*down}) != len(down) or len({*up}) != len(up):
        raise ValueError("a net has two buses on one side of a row")

    # a strap that rises between two gate straps passes their via pads
    pitch = row.length + kit.MOS["sd_width"]
    if up and any(net in up for _, net in row.regions) and pitch / 2 - (PAD_WIDTH + STRAP) / 2 < kit.RULES["Metal1.space"]:
        raise ValueError(f"length {row.length} leaves no room for a drain strap between the gate heads")

    for x, net in row.regions:
        if net in down and net in up:
            raise ValueError(f"net {net} has a bus on both sides of one row")
        if net in down:
            target = places[net][0]
            canvas.box("Metal1", x - STRAP / 2, y(target), x + STRAP / 2, y(0.1))
        elif net in up:
            target = max(places[net])
            canvas.box("Metal1", x - STRAP / 2, y(row.finger_width - 0.1), x + STRAP / 2, y(target))
        else:
            raise ValueError(f"net {net} of the row has no bus")
        _pad(canvas, x, y(target))
    for x, device in row.fingers:
        if device is None:
            continue
        if device.gate not in up:
            raise ValueError(f"gate net {device.gate} has no bus beyond the heads")
        target = max(places[device.gate])
        canvas.box("Metal1", x - STRAP / 2, y(head_centre), x + STRAP / 2, y(target))
        _pad(canvas, x, y(target))
    return {net: [y(value) for value in values] for net, values in places.items()}


def join_buses(canvas, buses, x_left, x_right, ports):
    """Metal2 buses across the rows, and for a net with buses in several places a Metal3 vertical
    at each end. Each port is labelled on its lowest bus."""
    via2 = canvas.kit.CUTS["Via2"]["size"] / 2
    joined = [net for net in buses if len(buses[net]) > 1]
    for net, places in buses.items():
        if net in joined:
            index = joined.index(net)
            left, right = x_left - 0.6 - index * BUS_PITCH, x_right + 0.6 + index * BUS_PITCH
            for x in (left, right):
                canvas.box("Metal3", x - BUS_WIDTH / 2, min(places) - 0.3, x + BUS_WIDTH / 2, max(places) + 0.3)
                for place in places:
                    canvas.cut("Via2", x, place)
            left_end, right_end = left - via2 - 0.1, right + via2 + 0.1
        else:
            left_end, right_end = x_left - 0.3, x_right + 0.3
        for place in places:
            canvas.box("Metal2", left_end, place - BUS_WIDTH / 2, right_end, place + BUS_WIDTH / 2)
        if net in ports:
            low = min(places)
            canvas.pin("Metal2", net, left_end, low - BUS_WIDTH / 2, left_end + 0.6, low + BUS_WIDTH / 2)


def stack_rows(canvas, kind, specs, finger_width, length):
    """Rows one above the other, each spec (islands, flip, down, up), with ROW_SPACE between the
    outermost bus of one row and the next. Returns the rows and {net: [bus y, ...]}."""
    kit = canvas.kit
    head_top = head_centre_of(kit, finger_width) + kit.CUTS["Cont"]["size"] / 2 + kit.RULES["Metal1.Cont_end_enclosure"]
    rows, buses, top = [], {}, None
    for islands, flip, down, up in specs:
        below = BUS_GAP + max(len(down) - 1, 0) * BUS_PITCH + BUS_WIDTH / 2
        above = head_top + BUS_GAP + max(len(up) - 1, 0) * BUS_PITCH + BUS_WIDTH / 2
        if top is None:
            y0 = above if flip else below
        else:
            y0 = top + ROW_SPACE + (above if flip else below)
        row, head_centre = draw_row(canvas, kind, islands, finger_width, length, 0.0, y0, flip)
        for net, places in wire_row(canvas, row, y0, flip, head_centre, down, up).items():
            buses.setdefault(net, []).extend(places)
        rows.append(row)
        top = y0 + (below if flip else above)
    return rows, buses


def transistor(canvas, kind, fingers, finger_width, length):
    """One device of any finger count, ports D, G and S on Metal2 buses, and the body B tied by a
    tap ring around it. Returns the schematic line."""
    device = Device("M0", "D", "G", "S")
    row = [(device, "sd" if index % 2 == 0 else "ds") for index in range(fingers)]
    rows, buses = stack_rows(canvas, kind, [([row], False, ["S", "D"], ["G"])], finger_width, length)
    join_buses(canvas, buses, rows[0].x0, rows[0].x1, ["D", "G", "S"])
    ring_around(canvas, canvas.kit.MOS[kind]["ring"], "B")
    return schematic_devices(rows, kind, canvas.kit, finger_width, length, "B")[0]
