"""Rows of MOS fingers on SKY130: diffusion islands with poly fingers, a contact column on every
source and drain, gate heads on one side and met2 buses on both sides of the row. The buses, the
stacking of rows and the schematic lines serve the PCell rows of olicap.draw.pcell_mos too.

A row is described by its islands, each a list of fingers with the order of their source and
drain. The row's two ends get a dummy finger whose gate, drain and source are all on the net of
the region at that end.
"""

import dataclasses

from olicap.draw import rows_for
from olicap.draw.rings import ring_around

BUS_WIDTH = 0.40
BUS_PITCH = 0.80
BUS_GAP = 0.90
STRAP = 0.29
STRAP_LAYER = "met1"
LANDING_WIDTH = STRAP
GATE_STRAP_DROP = STRAP / 2
LI_WIDTH = 0.33


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str


@dataclasses.dataclass
class Row:
    """What a drawn row leaves for the wiring above it, in absolute um."""
    regions: list      # (x_centre, net)
    fingers: list      # (x_centre, Device or None for a dummy)
    x0: float
    x1: float
    finger_width: float
    length: float


def pairs(device, count=1):
    """Finger pairs that share a drain: source, drain, source."""
    return [(device, "sd"), (device, "ds")] * count


def plan_row(islands, length, sd_width, island_gap):
    """Regions (x, net, island) and fingers (x, device) along x from 0.

    islands: lists of fingers (device, "sd" or "ds"), the order of a finger's source and drain
    from left to right. Neighbouring fingers must agree on the region between them."""
    regions, fingers = [], []
    pitch = length + sd_width
    x = sd_width / 2
    for number, island in enumerate(islands):
        if number:
            x += sd_width + island_gap
        for index, (device, order) in enumerate(island):
            left, right = (device.source, device.drain) if order == "sd" else (device.drain, device.source)
            if not index:
                regions.append((x, left, number))
            elif regions[-1][1] != left:
                raise ValueError(f"{island[index - 1][0].name} and {device.name} meet on {regions[-1][1]} and {left}")
            fingers.append((x + pitch / 2, device))
            regions.append((x + pitch, right, number))
            x += pitch
    return regions, fingers


def plan_with_dummies(islands, length, sd_width, island_gap, x0):
    """plan_row from x0, with a dummy finger and its outer region at each end of the row."""
    regions, fingers = plan_row(islands, length, sd_width, island_gap)
    pitch = length + sd_width
    first, last = regions[0], regions[-1]
    fingers = [(first[0] - pitch / 2, None)] + fingers + [(last[0] + pitch / 2, None)]
    regions = [(first[0] - pitch, *first[1:])] + regions + [(last[0] + pitch, *last[1:])]
    return [(x0 + x, net, island) for x, net, island in regions], [(x0 + x, device) for x, device in fingers]


def draw_row(canvas, kind, islands, finger_width, length, x0, y0, flip=False):
    """Draw one row with its bottom diffusion edge at y0 (top edge when flip), with a dummy finger
    at each end. Returns the Row and the y of its gate contacts, both in the row's own sense."""
    kit = canvas.kit
    mos = kit.MOS
    if not mos["length"][0] <= length <= mos["length"][1]:
        raise ValueError(f"length {length} is outside {mos['length']}")
    if not mos["finger_width"][0] <= finger_width <= mos["finger_width"][1]:
        raise ValueError(f"finger width {finger_width} is outside {mos['finger_width']}")
    sd = mos["sd_width"]
    regions, fingers = plan_with_dummies(islands, length, sd, mos["island_gap"], x0)
    spans = {}
    for x, _, island in regions:
        left, right = spans.get(island, (x, x))
        spans[island] = (min(left, x), max(right, x))
    regions = [(x, net) for x, net, _ in regions]

    def y(value):
        return y0 - value if flip else y0 + value

    def box(layer, left, bottom, right, top):
        canvas.box(layer, left, y(bottom), right, y(top))

    # diffusion islands, implant and well
    enclosure = mos["implant_enclosure"]
    for left, right in spans.values():
        box("diff", left - sd / 2, 0, right + sd / 2, finger_width)
    row_left, row_right = regions[0][0] - sd / 2, regions[-1][0] + sd / 2
    box(mos[kind]["implant"], row_left - enclosure, -enclosure, row_right + enclosure, finger_width + enclosure)
    if mos[kind]["well"]:
        well = mos["well_enclosure"]
        box(mos[kind]["well"], row_left - well, -well, row_right + well, finger_width + well)

    # contact columns on every source and drain, li1 and met1 over them
    licon = kit.CUTS["licon"]["size"]
    pitch_cut = kit.CUTS["mcon"]["size"] + kit.CUTS["mcon"]["space"]
    first_cut, last_cut = 0.1 + licon / 2, finger_width - 0.1 - licon / 2
    for x, _ in regions:
        box("li1", x - LI_WIDTH / 2, 0, x + LI_WIDTH / 2, finger_width)
        box("met1", x - STRAP / 2, 0.04, x + STRAP / 2, finger_width - 0.04)
        for cut in ("licon", "mcon"):
            if last_cut > first_cut:
                canvas.cuts_along(cut, x, y(first_cut), x, y(last_cut), pitch_cut)
            else:
                canvas.cut(cut, x, y(finger_width / 2))

    # poly fingers with a contacted head beyond the diffusion
    head_low = finger_width + mos["head_gap"]
    head_centre = head_centre_of(kit, finger_width)
    head_high = head_centre + licon / 2 + mos["poly_licon_end_enclosure"]
    head_half = max(length, licon + 2 * mos["poly_licon_enclosure"]) / 2
    for x, device in fingers:
        box("poly", x - length / 2, -mos["poly_endcap"], x + length / 2, head_high)
        box("poly", x - head_half, head_low, x + head_half, head_high)
        canvas.cut("licon", x, y(head_centre))
        box("li1", x - 0.165, head_centre - 0.165, x + 0.165, head_centre + 0.165)
        if device is not None:
            canvas.cut("mcon", x, y(head_centre))
            box("met1", x - STRAP / 2, head_centre - STRAP / 2, x + STRAP / 2, head_centre + STRAP / 2)
    npc = mos["npc_enclosure"]
    box("npc", fingers[0][0] - licon / 2 - npc, head_centre - licon / 2 - npc,
        fingers[-1][0] + licon / 2 + npc, head_centre + licon / 2 + npc)

    # a dummy's gate joins the outer region's li1, so all its terminals sit on one net
    for (finger_x, _), (region_x, _) in ((fingers[0], regions[0]), (fingers[-1], regions[-1])):
        left, right = sorted((finger_x, region_x))
        box("li1", left - 0.165, head_centre - 0.165, right + 0.165, head_centre + 0.165)
        box("li1", region_x - LI_WIDTH / 2, finger_width - 0.1, region_x + LI_WIDTH / 2, head_centre)
    return Row(regions, fingers, row_left, row_right, finger_width, length), head_centre


def schematic_devices(rows, kind, kit, finger_width, length, body):
    """One SPICE line a device: total width over its fingers, as the merged extraction gives."""
    counts = {}
    for row in rows:
        for _, device in row.fingers:
            if device is not None:
                counts[device] = counts.get(device, 0) + 1
    model = kit.MOS[kind]["device"]
    lines = []
    for device, count in sorted(counts.items(), key=lambda item: item[0].name):
        size = kit.MOS["size"].format(width=round(finger_width * count, 3), length=round(length, 3), count=count)
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {body} {model} {size}")
    return lines


def strap_overshoot(kit):
    return kit.CUTS["via1"]["size"] / 2 + kit.RULES["met1.via1_end_enclosure"]


def land(canvas, x, y):
    canvas.cut("via1", x, y)


def wire_row(canvas, row, y0, flip, head_centre, down, up):
    """Drop every source, drain and gate of a row on a strap to its net's bus, as the kit's row
    module lands a strap on a bus.

    down: nets of the buses on the side away from the gate heads, nearest first;
    up: nets of the buses beyond the gate heads. Returns {net: [bus y, ...]}.
    """
    kit = canvas.kit
    style = rows_for(kit)
    layer, strap = style.STRAP_LAYER, style.STRAP
    overshoot = style.strap_overshoot(kit)
    heads = style.head_top(kit, row.finger_width)

    def y(value):
        return y0 - value if flip else y0 + value

    places = {}
    for index, net in enumerate(down):
        places.setdefault(net, []).append(-style.BUS_GAP - index * BUS_PITCH)
    for index, net in enumerate(up):
        places.setdefault(net, []).append(heads + style.BUS_GAP + index * BUS_PITCH)
    if len({*down}) != len(down) or len({*up}) != len(up):
        raise ValueError("a net has two buses on one side of a row")

    # a strap that rises between two gate straps passes their landings
    pitch = row.length + kit.MOS["sd_width"]
    room = pitch / 2 - (style.LANDING_WIDTH + strap) / 2
    if up and any(net in up for _, net in row.regions) and room < kit.RULES[f"{layer}.space"]:
        raise ValueError(f"length {row.length} leaves no room for a drain strap between the gate heads")

    for x, net in row.regions:
        if net in down and net in up:
            raise ValueError(f"net {net} has a bus on both sides of one row")
        if net in down:
            target = places[net][0]
            canvas.box(layer, x - strap / 2, y(target - overshoot), x + strap / 2, y(0.1))
        elif net in up:
            target = max(places[net])
            canvas.box(layer, x - strap / 2, y(row.finger_width - 0.1), x + strap / 2, y(target + overshoot))
        else:
            raise ValueError(f"net {net} of the row has no bus")
        style.land(canvas, x, y(target))
    for x, device in row.fingers:
        if device is None:
            continue
        if device.gate not in up:
            raise ValueError(f"gate net {device.gate} has no bus beyond the heads")
        target = max(places[device.gate])
        canvas.box(layer, x - strap / 2, y(head_centre - style.GATE_STRAP_DROP), x + strap / 2, y(target + overshoot))
        style.land(canvas, x, y(target))
    return {net: [y(value) for value in values] for net, values in places.items()}


def join_buses(canvas, buses, x_left, x_right, ports):
    """Buses across the rows, and for a net with buses in several places a vertical on the layer
    above at each end. Each port is labelled on its lowest bus."""
    layers = canvas.kit.MOS["buses"]
    via = canvas.kit.CUTS[layers["joiner_via"]]["size"] / 2
    joined = [net for net in buses if len(buses[net]) > 1]
    for net, places in buses.items():
        if net in joined:
            index = joined.index(net)
            left, right = x_left - 0.6 - index * BUS_PITCH, x_right + 0.6 + index * BUS_PITCH
            for x in (left, right):
                canvas.box(layers["joiner"], x - BUS_WIDTH / 2, min(places) - 0.3, x + BUS_WIDTH / 2, max(places) + 0.3)
                for place in places:
                    canvas.cut(layers["joiner_via"], x, place)
            left_end, right_end = left - via - 0.1, right + via + 0.1
        else:
            left_end, right_end = x_left - 0.3, x_right + 0.3
        for place in places:
            canvas.box(layers["bus"], left_end, place - BUS_WIDTH / 2, right_end, place + BUS_WIDTH / 2)
        if net in ports:
            low = min(places)
            canvas.pin(layers["bus"], net, left_end, low - BUS_WIDTH / 2, left_end + 0.6, low + BUS_WIDTH / 2)


ROW_SPACE = 0.80


def head_centre_of(kit, finger_width):
    return finger_width + kit.MOS["head_gap"] + kit.MOS["poly_licon_end_enclosure"] + kit.CUTS["licon"]["size"] / 2


def head_top(kit, finger_width):
    return head_centre_of(kit, finger_width) + STRAP / 2


def stack_rows(canvas, kind, specs, finger_width, length):
    """Rows one above the other, each spec (islands, flip, down, up), with ROW_SPACE between the
    outermost bus of one row and the next, drawn by the kit's row module. Returns the rows and
    {net: [bus y, ...]}."""
    style = rows_for(canvas.kit)
    top_of_heads = style.head_top(canvas.kit, finger_width)
    rows, buses, top = [], {}, None
    for islands, flip, down, up in specs:
        below = style.BUS_GAP + max(len(down) - 1, 0) * BUS_PITCH + BUS_WIDTH / 2
        above = top_of_heads + style.BUS_GAP + max(len(up) - 1, 0) * BUS_PITCH + BUS_WIDTH / 2
        if top is None:
            y0 = above if flip else below
        else:
            y0 = top + ROW_SPACE + (above if flip else below)
        row, head_centre = style.draw_row(canvas, kind, islands, finger_width, length, 0.0, y0, flip)
        for net, places in wire_row(canvas, row, y0, flip, head_centre, down, up).items():
            buses.setdefault(net, []).extend(places)
        rows.append(row)
        top = y0 + (below if flip else above)
    return rows, buses


def transistor(canvas, kind, fingers, finger_width, length):
    """One device of any finger count, ports D, G and S on the buses, and the body B tied by a tap
    ring around it. Returns the schematic line."""
    device = Device("M0", "D", "G", "S")
    row = [(device, "sd" if index % 2 == 0 else "ds") for index in range(fingers)]
    rows, buses = stack_rows(canvas, kind, [([row], False, ["S", "D"], ["G"])], finger_width, length)
    join_buses(canvas, buses, rows[0].x0, rows[0].x1, ["D", "G", "S"])
    ring_around(canvas, canvas.kit.MOS[kind]["ring"], "B")
    return schematic_devices(rows, kind, canvas.kit, finger_width, length, "B")[0]
