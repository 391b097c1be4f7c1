"""Rows of MOS fingers stacked into sections, each net's pieces on met2 tracks beside its rows."""

import dataclasses

from olicap.draw import mos
from olicap.draw.rings import RING_MARGIN, tap_width

SECTION_GAP = 0.6
TRACK_SPACE = 0.6


@dataclasses.dataclass(frozen=True)
class Size:
    fingers: int
    finger_width: float
    length: float = 0.15


@dataclasses.dataclass
class RowSpec:
    kind: str
    finger_width: float
    length: float
    islands: list
    down: list
    up: list
    flip: bool = False


def D(name, drain, gate, source):
    return mos.Device(name, drain, gate, source)


def fingers(device, size, first="sd"):
    """A device's fingers, alternating from the order given, so that an even count starts and
    ends on its source."""
    other = "ds" if first == "sd" else "sd"
    return [(device, first if index % 2 == 0 else other) for index in range(size.fingers)]


def one_width(sizes, names):
    widths = {sizes[name].finger_width for name in names}
    lengths = {sizes[name].length for name in names}
    if len(widths) != 1 or len(lengths) != 1:
        raise ValueError(f"{', '.join(names)} share a row but not one finger width and length")
    return widths.pop(), lengths.pop()



def placed(spec, kit):
    """Regions and fingers of a row centred on x = 0, as draw_row will draw them."""
    sd = kit.MOS["sd_width"]
    regions, fingers_ = mos.plan_with_dummies(spec.islands, spec.length, sd, kit.MOS["island_gap"], 0.0)
    left, right = regions[0][0] - sd / 2, regions[-1][0] + sd / 2
    x0 = -(left + right) / 2
    return x0, [(x + x0, net) for x, net, _ in regions], [(x + x0, device) for x, device in fingers_ if device]


@dataclasses.dataclass
class Plan:
    """Where a row's wiring goes: each net's landings and its track on each side of the row."""
    spec: RowSpec
    x0: float
    regions: list
    gates: list
    tracks: dict       # (side, net) -> track number, 0 nearest the row
    spans: dict        # (side, net) -> (x_start, x_end) of the track's piece
    counts: dict       # side -> tracks used


def track_plan(spec, kit, ends):
    """Tracks for one row. Each net's piece runs from its landings out to its joiner side (the
    left for the P half, the right for the N half, both for shared nets); pieces share a track
    where they don't overlap, in the order of the spec's lists."""
    x0, regions, gates = placed(spec, kit)
    gates = [(x, device.gate) for x, device in gates]
    tracks, spans, counts = {}, {}, {}
    for side, nets, landings in (("down", spec.down, regions), ("up", spec.up, gates)):
        used = []
        for net in nets:
            xs = [x for x, name in landings if name == net]
            if not xs:
                raise ValueError(f"net {net} has no landing on the {side} side of its row")
            left, right = ends(net)
            start = min(min(xs) - 0.3, left) if left is not None else min(xs) - 0.3
            end = max(max(xs) + 0.3, right) if right is not None else max(xs) + 0.3
            for number, pieces in enumerate(used):
                if all(end + TRACK_SPACE <= a or start >= b + TRACK_SPACE for a, b in pieces):
                    pieces.append((start, end))
                    break
            else:
                number = len(used)
                used.append([(start, end)])
            tracks[(side, net)] = number
            spans[(side, net)] = (start, end)
        for x, name in landings:
            if (side, name) not in tracks:
                raise ValueError(f"net {name} of the row has no track on the {side} side")
        counts[side] = len(used)
    return Plan(spec, x0, regions, gates, tracks, spans, counts)


def extent(plan, kit):
    """Height below and above a row's y0, tracks included, in the row's own sense."""
    heads = mos.head_top(kit, plan.spec.finger_width)
    below = mos.BUS_GAP + max(plan.counts["down"] - 1, 0) * mos.BUS_PITCH + mos.BUS_WIDTH / 2
    above = heads + mos.BUS_GAP + max(plan.counts["up"] - 1, 0) * mos.BUS_PITCH + mos.BUS_WIDTH / 2
    return below, above


def wire(canvas, plan, y0, head_centre):
    """Straps from every source, drain and gate to its net's track, with a via1 on the track.
    Returns {net: [(y, x_start, x_end)]} of the track pieces."""
    kit = canvas.kit
    spec = plan.spec
    overshoot = mos.strap_overshoot(kit)
    heads = mos.head_top(kit, spec.finger_width)
    strap = mos.STRAP

    def y(value):
        return y0 - value if spec.flip else y0 + value

    def track_y(side, net):
        number = plan.tracks[(side, net)]
        if side == "down":
            return -mos.BUS_GAP - number * mos.BUS_PITCH
        return heads + mos.BUS_GAP + number * mos.BUS_PITCH

    for x, net in plan.regions:
        target = track_y("down", net)
        canvas.box(mos.STRAP_LAYER, x - strap / 2, y(target - overshoot), x + strap / 2, y(0.1))
        mos.land(canvas, x, y(target))
    for x, net in plan.gates:
        target = track_y("up", net)
        canvas.box(mos.STRAP_LAYER, x - strap / 2, y(head_centre - mos.GATE_STRAP_DROP), x + strap / 2, y(target + overshoot))
        mos.land(canvas, x, y(target))
    pieces = {}
    for (side, net), (start, end) in plan.spans.items():
        pieces.setdefault(net, []).append((y(track_y(side, net)), start, end))
    return pieces


def stack(canvas, sections, ends, floors=None):
    """Draw every row centred on x = 0; returns the rows, {net: [(y, x_start, x_end)]}, each
    section's (kind, bottom, top) in y and the centre of each ptap strip between sections.
    floors, one {"down": n, "up": n} a row, reserves room for at least n tracks on each side."""
    kit = canvas.kit
    ring = tap_width(kit, "ntap")
    rows, pieces, boxes, strips = [], {}, [], []
    top = 0.0
    for number, section in enumerate(sections):
        kinds = {spec.kind for spec in section}
        if len(kinds) != 1:
            raise ValueError(f"section {number} mixes {sorted(kinds)}")
        kind = kinds.pop()
        if number:
            if kind == boxes[-1][0]:
                raise ValueError(f"sections {number - 1} and {number} are both {kind}")
            # a ptap strip between the sections keeps every n-diffusion near a substrate tie
            after_ring = RING_MARGIN + ring if boxes[-1][0] == "pfet" else 0
            strips.append(top + after_ring + SECTION_GAP + ring / 2)
            top += 2 * SECTION_GAP + ring + ring + RING_MARGIN
        bottom = top
        for index, spec in enumerate(section):
            plan = track_plan(spec, kit, ends)
            if floors:
                floor = floors[len(rows)]
                plan.counts = {side: max(count, floor[side]) for side, count in plan.counts.items()}
            below, above = extent(plan, kit)
            y0 = top + (mos.ROW_SPACE if index else 0) + (above if spec.flip else below)
            row, head_centre = mos.draw_row(canvas, spec.kind, spec.islands, spec.finger_width,
                                            spec.length, plan.x0, y0, spec.flip)
            for net, found in wire(canvas, plan, y0, head_centre).items():
                pieces.setdefault(net, []).extend(found)
            rows.append((spec, row))
            top = y0 + (below if spec.flip else above)
        boxes.append((kind, bottom, top))
    return rows, pieces, boxes, strips


def schematic(rows, kind, kit, body):
    """The schematic lines of the devices of one kind among rows (spec, row), with the body given,
    one group a finger width and length."""
    by_size = {}
    for spec, row in rows:
        if spec.kind == kind:
            by_size.setdefault((spec.finger_width, spec.length), []).append(row)
    devices = []
    for (finger_width, length), group in sorted(by_size.items()):
        devices += mos.schematic_devices(group, kind, kit, finger_width, length, body)
    return devices


def tap_strip(canvas, x0, x1, y, width):
    """A ptap strip across the cell, its ends on the centre lines of the ring's sides, with
    contacts kept clear of the ring's own."""
    tap = canvas.kit.TAP
    half = width / 2
    canvas.box(tap["active"], x0, y - half, x1, y + half)
    grow = tap["implant_enclosure"]
    canvas.box(tap["implant"]["ptap"], x0, y - half - grow, x1, y + half + grow)
    for metal in tap["metals"]:
        canvas.box(metal, x0, y - half, x1, y + half)
    clear = width + 0.3
    for cut, offset in tap["cuts"]:
        canvas.cuts_along(cut, x0 + clear + offset, y, x1 - clear - offset, y, tap["pitch"])


def half_width(sections, kit):
    widths = []
    for section in sections:
        for spec in section:
            _, regions, _ = placed(spec, kit)
            widths.append(regions[-1][0] + kit.MOS["sd_width"] / 2)
    return max(widths)
