"""Unit MIM capacitor array: groups in common-centroid order inside a ring of dummy units."""

import math

from olicap.draw.geometry import Canvas
from olicap.primitives import Drawn


# the MIM table's keys that each way of joining the top plates needs
JOINS = {
    "straps": ("strap_width", "spine_width", "spine_overhang"),
    "bus": ("bus_cut_margin", "bus_width", "dummy_pad", "capacitor_cut_enclosure", "tie_distance",
            "tie_plate_enclosure", "shield_width"),
    "upper": ("upper", "upper_cut", "upper_width", "upper_space", "spine_offset", "pad_size", "pad_clearance"),
}


def centroid_order(weights, rows, columns, corner=None):
    """Grid of group indices, row by row. Every even group is point-symmetric about the centre.
    corner, a group of one unit, takes the upper left corner, and the next odd group the lower
    right one."""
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
    if corner is not None:
        if weights[corner] != 1 or len(odd) < 2:
            raise ValueError(f"the corner takes a group of one unit with an odd partner, not group {corner}")
        odd.remove(corner)
        lower, upper = (0, columns - 1), (rows - 1, 0)
        pairs.remove((lower, upper))
        grid[upper], grid[lower] = corner, odd.pop(0)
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


def generate(kit, name, groups, rows, columns, unit=2.0, top="TOP", reference="REF", join=None, isolated=(),
             trim=0.0):
    """groups: (port, weight) pairs. Layers and spacings come from the kit's MIM table; join, the
    way the top plates are joined, defaults to the table's. With the bus join, the groups named in
    isolated keep their bottom plates off the tracks and the collectors: the group's one unit
    stands in the upper left corner and leaves upwards on a shield on its left, and it is drawn
    trim um longer, at its top."""
    mim = kit.MIM
    join = join or mim["join"]
    if join not in JOINS or any(key not in mim for key in JOINS[join]):
        raise ValueError(f"kit {kit.NAME} has no {join!r} join")
    if unit < mim["min_unit"]:
        raise ValueError(f"a {unit} um unit is below the kit's {mim['min_unit']} um")
    names = [port for port, _ in groups]
    if isolated and join != "bus":
        raise ValueError(f"only the bus join isolates groups, not {join!r}")
    if set(isolated) - set(names):
        raise ValueError(f"no group named {', '.join(sorted(set(isolated) - set(names)))}")
    if trim and not isolated:
        raise ValueError("only an isolated group is trimmed")
    if len(isolated) > 1:
        raise ValueError("one group at most is isolated, in the upper left corner")
    corner = names.index(isolated[0]) if isolated else None
    order = centroid_order([weight for _, weight in groups], rows, columns, corner)
    canvas = Canvas(kit, name)

    enclosure, extension = mim["bottom_enclosure"], mim["plate_extension"]
    pitch_x = unit + 2 * enclosure + mim["column_gap"]
    pitch_y = unit + enclosure + extension + mim["row_gap"]
    tracks = len(groups) + 1
    if mim["track_start"] + tracks * mim["track_pitch"] > pitch_y:
        raise ValueError(f"{tracks} tracks do not fit under a row of {pitch_y} um")
    if join == "bus" and rows != 2:
        raise ValueError(f"the bus join serves two rows, not {rows}")
    exits = {}
    for row_index, line in enumerate(order):
        for column_index, group in enumerate(line):
            if names[group] in isolated:
                if row_index != rows - 1:
                    raise ValueError(f"a unit of {names[group]} stands in row {row_index + 1}, below the upper row")
                exits[(row_index + 1, column_index + 1)] = names[group]
    if join == "upper" and pitch_y - mim["upper_width"] < mim["upper_space"] - 1e-9:
        raise ValueError(f"rows {pitch_y:.3f} um apart leave no room between the {mim['upper']} straps")
    full_rows, full_columns = rows + 2, columns + 2

    def capm_box(grid_row, grid_column):
        x0 = grid_column * pitch_x + (pitch_x - unit) / 2
        y0 = grid_row * pitch_y + pitch_y - enclosure - unit
        grown = trim if (grid_row, grid_column) in exits else 0.0
        return x0, y0, x0 + unit, y0 + unit + grown

    def track_y(grid_row, track):
        return grid_row * pitch_y + mim["track_start"] + mim["track_width"] / 2 + track * mim["track_pitch"]

    def collector_x(track):
        return -mim["collector_pitch"] - track * mim["collector_pitch"]

    # every unit, dummies included, with the same plate, top contacts and bottom stub
    track_cut = kit.CUTS[mim["track_cut"]]["size"]
    plate_cut = kit.CUTS[mim["plate_cut"]]["size"]
    stub_top = max(track_y(0, tracks - 1) + track_cut / 2, 0) + mim["stub_track_enclosure"]
    reaches = {}
    for grid_row in range(full_rows):
        for grid_column in range(full_columns):
            active = 0 < grid_row <= rows and 0 < grid_column <= columns
            track = order[grid_row - 1][grid_column - 1] if active else len(groups)
            x0, y0, x1, y1 = capm_box(grid_row, grid_column)
            canvas.box(mim["capacitor"], x0, y0, x1, y1)
            canvas.box(mim["bottom"], x0 - enclosure, y0 - extension, x1 + enclosure, y1 + enclosure)
            if join != "bus":
                canvas.box(mim["top"], x0, y0, x1, y1)
                _top_contacts(canvas, mim, x0, y0, x1, y1, mim["top_cut_margin"])

            if (grid_row, grid_column) in exits:
                continue
            stub_x = x0 + mim["stub_offset"]
            plate_cut_y = y0 - extension + mim["stub_offset"]
            canvas.cut(mim["plate_cut"], stub_x, plate_cut_y)
            bottom = track_y(grid_row, 0) - track_cut / 2 - mim["stub_track_enclosure"]
            end = max(grid_row * pitch_y + stub_top, plate_cut_y + plate_cut / 2 + mim["stub_plate_enclosure"])
            canvas.box(mim["stub"], stub_x - mim["stub_width"] / 2, bottom, stub_x + mim["stub_width"] / 2, end)
            canvas.cut(mim["track_cut"], stub_x, track_y(grid_row, track))
            reaches[(grid_row, track)] = max(reaches.get((grid_row, track), -1e9), stub_x)

            if not active:
                outward = ((0, -1) if grid_row == 0 else (0, 1) if grid_row == full_rows - 1
                           else (-1, 0) if grid_column == 0 else (1, 0))
                if join == "bus":
                    _outer_pad(canvas, mim, (x0, y0, x1, y1), outward)
                    _outward_tie(canvas, mim, (x0, y0, x1, y1), outward)
                elif mim["tie"] == "corner":
                    _corner_tie(canvas, mim, x0, y0, x1, y1)
                else:
                    _outward_tie(canvas, mim, (x0, y0, x1, y1), outward)

    # tracks from each unit's stub to the group's collector on the left
    for (grid_row, track), right in sorted(reaches.items()):
        y = track_y(grid_row, track)
        left = collector_x(track) - track_cut / 2 - mim["track_enclosure"]
        end = right + track_cut / 2 + mim["track_enclosure"]
        canvas.box(mim["track"], left, y - mim["track_width"] / 2, end, y + mim["track_width"] / 2)
        canvas.cut(mim["track_cut"], collector_x(track), y)

    # collectors down to the ports below the array
    ports = [port for port, _ in groups] + [reference]
    half = mim["collector_width"] / 2
    for track, port in enumerate(ports):
        if port in isolated:
            continue
        x = collector_x(track)
        highest = max(track_y(grid_row, track) for grid_row, used in reaches if used == track)
        top_end = highest + track_cut / 2 + mim["stub_track_enclosure"]
        canvas.box(mim["collector"], x - half, -mim["port_drop"], x + half, top_end)
        canvas.pin(mim["collector"], port, x - half, -mim["port_drop"], x + half, -mim["port_drop"] + mim["pin_length"])

    if join == "straps":
        _straps(canvas, mim, capm_box, rows, columns, pitch_x, full_rows * pitch_y, unit, top)
    elif join == "bus":
        _bus(canvas, mim, capm_box, columns, full_columns * pitch_x - mim["column_gap"] / 2, top, exits,
             full_rows * pitch_y)
    else:
        _upper_straps(canvas, mim, capm_box, rows, columns, full_columns * pitch_x, full_rows * pitch_y, top)

    size = mim["size"].format(width=unit, length=unit)
    trimmed = mim["size"].format(width=unit, length=round(unit + trim, 3))
    lines = [f"* {name}: written by olicap.primitives.mim_array", f".subckt {name} {top} {' '.join(ports)}"]
    count = 0
    for row in order:
        for group in row:
            port = groups[group][0]
            lines.append(f"XU{count} {top} {port} {mim['device']} {trimmed if port in isolated else size}")
            count += 1
    dummies = full_rows * full_columns - rows * columns
    lines += [f"XD{index} {reference} {reference} {mim['device']} {size}" for index in range(dummies)]
    lines.append(".ends")

    declaration = {
        "cell": name,
        "kit": kit.NAME,
        "dummy_ring": {"rows": full_rows, "columns": full_columns, "reference": reference, "top": top},
        "groups": [{"port": port, "weight": weight} for port, weight in groups],
        "sizes": {port: [unit, round(unit + (trim if port in isolated else 0.0), 3)] for port, _ in groups},
        "order": order,
    }
    return Drawn(name, canvas, [top, *ports], "\n".join(lines) + "\n", declaration)


def _top_contacts(canvas, mim, x0, y0, x1, y1, margin):
    size = canvas.kit.CUTS[mim["top_cut"]]["size"]
    pitch = mim["top_cut_pitch"]
    count = int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1
    span = (count - 1) * pitch
    for column in range(count):
        for row in range(count):
            canvas.cut(mim["top_cut"], (x0 + x1) / 2 - span / 2 + column * pitch, (y0 + y1) / 2 - span / 2 + row * pitch)


def _corner_tie(canvas, mim, x0, y0, x1, y1):
    """Dummy top plate to its own bottom plate, on the plate's extension beside the capacitor."""
    tie_x, tie_y = x1 - mim["tie_offset"], y0 - mim["tie_offset"]
    size = canvas.kit.CUTS[mim["tie_cut"]]["size"]
    canvas.cut(mim["tie_cut"], tie_x, tie_y)
    half = mim["tie_width"] / 2
    canvas.box(mim["top"], tie_x - half, tie_y - size / 2 - mim["tie_enclosure"], tie_x + half, y0)


def _outer_pad(canvas, mim, box, outward):
    """A dummy's small top pad against the capacitor's edge that faces away from the array."""
    x0, y0, x1, y1 = box
    dx, dy = outward
    pad = mim["dummy_pad"]
    centre_x = (x0 + x1) / 2 + dx * ((x1 - x0) / 2 - pad / 2)
    centre_y = (y0 + y1) / 2 + dy * ((y1 - y0) / 2 - pad / 2)
    canvas.box(mim["top"], centre_x - pad / 2, centre_y - pad / 2, centre_x + pad / 2, centre_y + pad / 2)
    canvas.cut(mim["top_cut"], centre_x, centre_y)


def _outward_tie(canvas, mim, box, outward):
    """Dummy top plate to its own bottom plate, on tabs that point away from the array.

    The tie cut must land off the capacitor, and the top metal's wide space leaves no room for a
    tab between two units.
    """
    x0, y0, x1, y1 = box
    dx, dy = outward
    size = canvas.kit.CUTS[mim["tie_cut"]]["size"]
    centre_x, centre_y = (x0 + x1) / 2, (y0 + y1) / 2
    edge = (x1 - x0) / 2
    middle = edge + mim["tie_distance"] + size / 2
    canvas.cut(mim["tie_cut"], centre_x + dx * middle, centre_y + dy * middle)

    def tab(layer, width, reach):
        near, far = edge, middle + reach
        if dx:
            xs = sorted((centre_x + dx * near, centre_x + dx * far))
            canvas.box(layer, xs[0], centre_y - width / 2, xs[1], centre_y + width / 2)
        else:
            ys = sorted((centre_y + dy * near, centre_y + dy * far))
            canvas.box(layer, centre_x - width / 2, ys[0], centre_x + width / 2, ys[1])

    tab(mim["top"], mim["tie_width"], size / 2 + mim["tie_enclosure"])
    tab(mim["bottom"], size + 2 * mim["tie_plate_enclosure"], size / 2 + mim["tie_plate_enclosure"])


def _straps(canvas, mim, capm_box, rows, columns, pitch_x, height, unit, top):
    """A strap along each row's top edge, into a spine beside the last active column that leaves at the top."""
    strap = mim["strap_width"]
    spine_x = capm_box(1, columns)[2] + (pitch_x - unit) / 2
    for grid_row in range(1, rows + 1):
        for grid_column in range(1, columns + 1):
            x0, y0, x1, y1 = capm_box(grid_row, grid_column)
            end = capm_box(grid_row, grid_column + 1)[0] if grid_column < columns else spine_x
            canvas.box(mim["top"], x1, y1 - strap, end, y1)
    half = mim["spine_width"] / 2
    spine_bottom = capm_box(1, columns)[3] - strap
    spine_top = height + mim["spine_overhang"]
    canvas.box(mim["top"], spine_x - half, spine_bottom, spine_x + half, spine_top)
    canvas.pin(mim["top"], top, spine_x - half, spine_top - mim["pin_length"], spine_x + half, spine_top)


def _bus(canvas, mim, capm_box, columns, right, top, exits, height):
    """One top contact inside each capacitor's edge that faces the gap between the two rows, on a
    tab to one bus in that gap, which leaves through the dummy ring on the right. Each unit also
    carries a shield on its own bottom plate's net in the column gap on its right.

    The top metal is kept to the least that joins the units, since Magic gives each of its edges
    about the same capacitance to whatever it faces, the substrate included. The shields give the
    bus's and the tabs' edges the units' own plates to face instead of the substrate and the
    dummies. Every unit faces the bus across the row gap on one side and holds one shield, so what
    they add is alike in every unit.
    """
    width = mim["bus_width"]
    cut = canvas.kit.CUTS[mim["top_cut"]]["size"]
    tab = cut + 2 * mim["bus_cut_margin"]
    reach = mim["capacitor_cut_enclosure"] + cut + mim["bus_cut_margin"]
    below, above = capm_box(1, 1), capm_box(2, 1)
    centre = (below[3] + mim["bottom_enclosure"] + above[1] - mim["plate_extension"]) / 2
    for column in range(1, columns + 1):
        for row in (1, 2):
            x0, y0, x1, y1 = capm_box(row, column)
            middle = (x0 + x1) / 2
            edge, inward = (y1, -1) if row == 1 else (y0, 1)
            canvas.box(mim["top"], middle - tab / 2, edge + inward * reach, middle + tab / 2, centre)
            canvas.cut(mim["top_cut"], middle, edge + inward * (reach - mim["bus_cut_margin"] - cut / 2))
            reach_top = None
            if (row, column) in exits:
                reach_top = height + mim["spine_overhang"]
                middle_x = _shield(canvas, mim, (x0, y0, x1, y1), capm_box(row, column - 1)[2], reach_top, -1)
            else:
                middle_x = _shield(canvas, mim, (x0, y0, x1, y1), capm_box(row, column + 1)[0])
            if reach_top is not None:
                shield = mim["shield_width"] / 2
                canvas.pin(mim["top"], exits[(row, column)], middle_x - shield, reach_top - mim["pin_length"],
                           middle_x + shield, reach_top)
    left = (below[0] + below[2]) / 2 - tab / 2
    canvas.box(mim["top"], left, centre - width / 2, right, centre + width / 2)
    canvas.pin(mim["top"], top, right - mim["pin_length"], centre - width / 2, right, centre + width / 2)


def _shield(canvas, mim, box, neighbour, reach_top=None, sense=1):
    """The unit's bottom plate up on the top metal, from its extension into the column gap on its
    right (on its left for sense -1), as high as the capacitor or up to reach_top. neighbour is the
    near edge of the next capacitor on that side. Returns the shield's centre in x."""
    x0, y0, x1, y1 = box
    size = canvas.kit.CUTS[mim["tie_cut"]]["size"]
    edge = x1 if sense > 0 else x0
    cut_x = edge + sense * (mim["bottom_enclosure"] - mim["tie_plate_enclosure"] - size / 2)
    cut_y = y0 - mim["tie_offset"]
    canvas.cut(mim["tie_cut"], cut_x, cut_y)
    half = mim["tie_width"] / 2
    middle = (edge + neighbour) / 2
    shield = mim["shield_width"] / 2
    canvas.box(mim["top"], cut_x - sense * (size / 2 + mim["tie_enclosure"]), cut_y - half, middle, cut_y + half)
    canvas.box(mim["top"], middle - shield, cut_y - half, middle + shield, y1 if reach_top is None else reach_top)
    return middle


def _upper_straps(canvas, mim, capm_box, rows, columns, width, height, top):
    """Active top plates contacted up to one strap per row that crosses the whole ring, into a spine
    right of the ring that comes back down to the top metal for the port.

    We join them above because the top metal's 1.64 um space leaves no way to join them on it
    without covering the gaps beside some units and not others, and that skews each group by its
    count of edge units.
    """
    strap = mim["upper_width"]
    spine_left = width + mim["spine_offset"]
    for grid_row in range(1, rows + 1):
        for grid_column in range(1, columns + 1):
            x0, y0, x1, y1 = capm_box(grid_row, grid_column)
            canvas.cut(mim["upper_cut"], (x0 + x1) / 2, (y0 + y1) / 2)
        centre = (y0 + y1) / 2
        canvas.box(mim["upper"], 0, centre - strap / 2, spine_left + strap, centre + strap / 2)

    pad = mim["pad_size"]
    pad_bottom = height + mim["pad_clearance"]
    spine_bottom = (capm_box(1, 1)[1] + capm_box(1, 1)[3]) / 2 - strap / 2
    canvas.box(mim["upper"], spine_left, spine_bottom, spine_left + strap, pad_bottom + pad)
    canvas.cut(mim["upper_cut"], spine_left + strap / 2, pad_bottom + pad / 2)
    canvas.pin(mim["top"], top, spine_left + strap / 2 - pad / 2, pad_bottom, spine_left + strap / 2 + pad / 2, pad_bottom + pad)
