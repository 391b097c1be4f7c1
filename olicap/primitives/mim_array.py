"""Unit MIM capacitor array: groups in common-centroid order inside a ring of dummy units."""

import math

from olicap.draw.geometry import Canvas
from olicap.primitives import Drawn

TRACK_PITCH = 0.40
TRACK_WIDTH = 0.26
TRACK_START = 0.20
COLLECTOR_PITCH = 0.50
COLLECTOR_WIDTH = 0.30
STUB_WIDTH = 0.30
PLATE_EXTENSION = 0.60
PORT_DROP = 1.20


def centroid_order(weights, rows, columns):
    """Grid of group indices, row by row. Every even group is point-symmetric about the centre."""
    if any(int(weight) != weight or weight < 1 for weight in weights):
        raise ValueError(f"weights must be positive integers: {weights}")
    if sum(weights) != rows * columns:
        raise ValueError(f"weights add up to {sum(weights)}, the grid holds {rows * columns}")

    centre = ((rows - 1) / 2, (columns - 1) / 2)

    def mirror(place):
        return (rows - 1 - place[0], columns - 1 - place[1])

    def key(place):
        dy, dx = place[0] - centre[0], place[1] - centre[1]
        return (round(dy * dy + dx * dx, 9), round(math.atan2(dy, dx), 9))

    places = sorted(((row, column) for row in range(rows) for column in range(columns)), key=key)
    pairs, middle = [], None
    for place in places:
        if place == mirror(place):
            middle = place
        elif place < mirror(place):
            pairs.append((place, mirror(place)))

    # odd groups share a pair, one unit on each side of the centre; an odd count of them
    # means an odd total, so the grid has a centre unit for the last one
    odd = sorted((index for index, weight in enumerate(weights) if weight % 2), key=lambda index: (weights[index], index))
    grid = {}
    if len(odd) % 2:
        grid[middle] = odd.pop()
    for first, second in zip(odd[::2], odd[1::2]):
        place, other = pairs.pop(0)
        grid[place], grid[other] = first, second

    # the remaining pairs in radial order, each to the group furthest behind its share
    wanted = [weight // 2 for weight in weights]
    given = [0] * len(weights)
    total = sum(wanted)
    for step, (place, other) in enumerate(pairs):
        group = max((index for index in range(len(weights)) if given[index] < wanted[index]),
                    key=lambda index: ((step + 1) * wanted[index] / total - given[index], weights[index], -index))
        given[group] += 1
        grid[place], grid[other] = group, group
    return [[grid[(row, column)] for column in range(columns)] for row in range(rows)]


def generate(kit, name, groups, rows, columns, unit=2.0, top="TOP", reference="REF"):
    """groups: (port, weight) pairs. The top plates join on met4; each group's plates come out on met2."""
    rules = kit.RULES
    order = centroid_order([weight for _, weight in groups], rows, columns)
    canvas = Canvas(kit, name)

    pitch_x = unit + 2 * rules["capm.met3_enclosure"] + 1.32
    pitch_y = unit + rules["capm.met3_enclosure"] + PLATE_EXTENSION + 1.26
    tracks = len(groups) + 1
    if TRACK_START + tracks * TRACK_PITCH > pitch_y:
        raise ValueError(f"{tracks} tracks do not fit under a row of {pitch_y} um")
    full_rows, full_columns = rows + 2, columns + 2

    def capm_box(grid_row, grid_column):
        x0 = grid_column * pitch_x + (pitch_x - unit) / 2
        y0 = grid_row * pitch_y + pitch_y - rules["capm.met3_enclosure"] - unit
        return x0, y0, x0 + unit, y0 + unit

    def track_y(grid_row, track):
        return grid_row * pitch_y + TRACK_START + TRACK_WIDTH / 2 + track * TRACK_PITCH

    def collector_x(track):
        return -COLLECTOR_PITCH - track * COLLECTOR_PITCH

    # every unit, dummies included, with the same plate, top contacts and bottom stub
    via1 = kit.CUTS["via1"]["size"]
    stub_top = max(track_y(0, tracks - 1) + via1 / 2, 0) + rules["met2.via1_end_enclosure"]
    reaches = {}
    for grid_row in range(full_rows):
        for grid_column in range(full_columns):
            active = 0 < grid_row <= rows and 0 < grid_column <= columns
            track = order[grid_row - 1][grid_column - 1] if active else len(groups)
            x0, y0, x1, y1 = capm_box(grid_row, grid_column)
            enclosure = rules["capm.met3_enclosure"]
            canvas.box("capm", x0, y0, x1, y1)
            canvas.box("met3", x0 - enclosure, y0 - PLATE_EXTENSION, x1 + enclosure, y1 + enclosure)
            canvas.box("met4", x0, y0, x1, y1)
            _top_contacts(canvas, rules, x0, y0, x1, y1)

            stub_x = x0 + 0.2
            via2_y = y0 - PLATE_EXTENSION + 0.2
            canvas.cut("via2", stub_x, via2_y)
            bottom = track_y(grid_row, 0) - via1 / 2 - rules["met2.via1_end_enclosure"]
            end = max(grid_row * pitch_y + stub_top, via2_y + 0.1 + rules["met2.via2_end_enclosure"])
            canvas.box("met2", stub_x - STUB_WIDTH / 2, bottom, stub_x + STUB_WIDTH / 2, end)
            canvas.cut("via1", stub_x, track_y(grid_row, track))
            reaches[(grid_row, track)] = max(reaches.get((grid_row, track), -1e9), stub_x)

            if not active:
                # dummy: top plate to its own bottom plate beside the capacitor
                tie_x, tie_y = x1 - 0.3, y0 - 0.3
                canvas.cut("via3", tie_x, tie_y)
                canvas.box("met4", tie_x - 0.2, tie_y - 0.1 - rules["met4.via3_enclosure"], tie_x + 0.2, y0)

    # met1 tracks from each unit's stub to the group's collector on the left
    for (grid_row, track), right in sorted(reaches.items()):
        y = track_y(grid_row, track)
        left = collector_x(track) - via1 / 2 - rules["met1.via1_end_enclosure"]
        end = right + via1 / 2 + rules["met1.via1_end_enclosure"]
        canvas.box("met1", left, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
        canvas.cut("via1", collector_x(track), y)

    # met2 collectors down to the ports below the array
    ports = [port for port, _ in groups] + [reference]
    for track, port in enumerate(ports):
        x = collector_x(track)
        highest = max(track_y(grid_row, track) for grid_row, used in reaches if used == track)
        top_end = highest + via1 / 2 + rules["met2.via1_end_enclosure"]
        canvas.box("met2", x - COLLECTOR_WIDTH / 2, -PORT_DROP, x + COLLECTOR_WIDTH / 2, top_end)
        canvas.pin("met2", port, x - COLLECTOR_WIDTH / 2, -PORT_DROP, x + COLLECTOR_WIDTH / 2, -PORT_DROP + 0.6)

    # top plates: a strap along each row, into a spine beside the last active column
    strap = 0.5
    spine_x = capm_box(1, columns)[2] + (pitch_x - unit) / 2
    for grid_row in range(1, rows + 1):
        for grid_column in range(1, columns + 1):
            x0, y0, x1, y1 = capm_box(grid_row, grid_column)
            end = capm_box(grid_row, grid_column + 1)[0] if grid_column < columns else spine_x
            canvas.box("met4", x1, y1 - strap, end, y1)
    spine_bottom = capm_box(1, columns)[3] - strap
    spine_top = full_rows * pitch_y + 1.0
    canvas.box("met4", spine_x - 0.3, spine_bottom, spine_x + 0.3, spine_top)
    canvas.pin("met4", top, spine_x - 0.3, spine_top - 0.6, spine_x + 0.3, spine_top)

    device = kit.DEVICES["mim"]
    size = f"w={unit:g} l={unit:g}"
    lines = [f"* {name}: written by olicap.primitives.mim_array", f".subckt {name} {top} {' '.join(ports)}"]
    count = 0
    for row in order:
        for group in row:
            lines.append(f"XU{count} {top} {groups[group][0]} {device} {size}")
            count += 1
    dummies = full_rows * full_columns - rows * columns
    lines += [f"XD{index} {reference} {reference} {device} {size}" for index in range(dummies)]
    lines.append(".ends")

    declaration = {
        "cell": name,
        "kit": kit.NAME,
        "dummy_ring": {"rows": full_rows, "columns": full_columns, "reference": reference, "top": top},
        "groups": [{"port": port, "weight": weight} for port, weight in groups],
        "order": order,
    }
    return Drawn(name, canvas, [top, *ports], "\n".join(lines) + "\n", declaration)


def _top_contacts(canvas, rules, x0, y0, x1, y1):
    margin = rules["capm.via3_enclosure"] + 0.06
    size, pitch = 0.2, 0.4
    count = int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1
    span = (count - 1) * pitch
    for column in range(count):
        for row in range(count):
            canvas.cut("via3", (x0 + x1) / 2 - span / 2 + column * pitch, (y0 + y1) / 2 - span / 2 + row * pitch)
