"""Ring check: a declared guard ring is a closed, contacted tap ring around every device, and a
declared dummy ring has a dummy unit, both plates on the reference net, at every edge position.

The declaration is the JSON file that the generator writes beside the GDS. A cell that declares
neither ring fails, as does a file that can't be read.
"""

import argparse
import json
import pathlib
import sys

import klayout.db as kdb

from olicap import kits

# every part of a guard ring lies within this distance, in x and in y, of a contact
CONTACT_REACH = 1.0
GRID_TOLERANCE = 0.01


class RingError(Exception):
    pass


def _region(layout, cell, kit, name):
    number, datatype = kit.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _labels(layout, cell, kit, name):
    """Label strings and their places in database units."""
    number, datatype = kit.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    return [(item.shape().text_string, item.trans() * item.shape().text.trans.disp)
            for item in cell.begin_shapes_rec(index).each() if item.shape().is_text()]


def _closed(region):
    """The merged polygons of region that enclose a hole."""
    return [polygon for polygon in region.merged().each() if polygon.holes() > 0]


def _holes(polygons):
    inside = kdb.Region()
    for polygon in polygons:
        for hole in range(polygon.holes()):
            inside.insert(kdb.Polygon(list(polygon.each_point_hole(hole))))
    return inside.merged()


def _place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def _tap(layout, cell, kit, kind):
    """Tap of one kind on the kit's TAP layers. A kit with no n+ implant layer marks n+ by the absence of p+."""
    tap = kit.TAP
    region = _region(layout, cell, kit, tap["active"])
    implant = tap["implant"][kind]
    if implant:
        region &= _region(layout, cell, kit, implant)
    else:
        for other in tap["implant"].values():
            if other:
                region -= _region(layout, cell, kit, other)
    if kind == "ntap":
        region &= _region(layout, cell, kit, tap["well"])
    return region


def check_guard_ring(layout, cell, kit, ring):
    problems = []
    kind = ring.get("kind")
    if kind not in ("ptap", "ntap"):
        return [f"guard ring kind {kind!r} is neither ptap nor ntap"]
    rings = _closed(_tap(layout, cell, kit, kind))
    if not rings:
        return [f"no closed {kind} ring: the tap shapes enclose no area"]
    ring_region = kdb.Region()
    for polygon in rings:
        ring_region.insert(polygon)
    inside = _holes(rings)

    devices = kdb.Region()
    for name in kit.GUARDED:
        devices |= _region(layout, cell, kit, name)
    outside = devices - ring_region - inside
    for box in [polygon.bbox() for polygon in outside.each()][:5]:
        problems.append(f"a device shape lies outside the guard ring at {_place(box, layout.dbu)}")

    metals = kit.TAP["metals"]
    for metal in metals:
        if not _closed(_region(layout, cell, kit, metal) & ring_region):
            problems.append(f"{metal} over the tap ring is not closed")

    reach = round(CONTACT_REACH / layout.dbu)
    for cut, _ in kit.TAP["cuts"]:
        cuts = _region(layout, cell, kit, cut) & ring_region
        bare = ring_region - cuts.sized(reach, reach, 5)
        for box in [polygon.bbox() for polygon in bare.each()][:3]:
            problems.append(f"the ring has no {cut} within {CONTACT_REACH} um of {_place(box, layout.dbu)}")

    net, metal = ring.get("net"), metals[-1]
    wire = _region(layout, cell, kit, metal) & ring_region
    labels = {text for text, point in _labels(layout, cell, kit, f"{metal}.label")
              if wire.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count()}
    if net not in labels:
        problems.append(f"no {metal} label {net!r} on the ring (found {sorted(labels) or 'none'})")
    return problems


def _connectivity(layout, cell, kit):
    """Nets of the array's plates and wiring. The top cut counts only over the capacitor and the
    tie cut only off it, which splits one layer where a kit uses the same cut for both."""
    mim = kit.MIM
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    names = ["capacitor", "top", "bottom", "top_cut", "tie_cut", "plate_cut", "stub", "track_cut", "track", "collector"]
    layers = {}
    for name in dict.fromkeys(mim[role] for role in names):
        number, datatype = kit.LAYERS[name]
        layers[name] = l2n.make_layer(layout.layer(number, datatype), name)
    capacitor, top, bottom = (layers[mim[role]] for role in ("capacitor", "top", "bottom"))
    on_capacitor = layers[mim["top_cut"]] & capacitor
    off_capacitor = layers[mim["tie_cut"]] - capacitor
    l2n.register(on_capacitor, "top_cut_on_capacitor")
    l2n.register(off_capacitor, "tie_cut_off_capacitor")

    metals = [mim[role] for role in ("top", "bottom", "stub", "track", "collector")]
    for name in dict.fromkeys([mim["capacitor"], *metals, mim["plate_cut"], mim["track_cut"]]):
        l2n.connect(layers[name])
    l2n.connect(on_capacitor)
    l2n.connect(off_capacitor)
    l2n.connect(top, on_capacitor)
    l2n.connect(on_capacitor, capacitor)
    l2n.connect(top, off_capacitor)
    l2n.connect(off_capacitor, bottom)
    for upper, cut, lower in ((mim["bottom"], mim["plate_cut"], mim["stub"]),
                              (mim["stub"], mim["track_cut"], mim["track"]),
                              (mim["collector"], mim["track_cut"], mim["track"])):
        l2n.connect(layers[upper], layers[cut])
        l2n.connect(layers[cut], layers[lower])
    for metal in dict.fromkeys(metals):
        if f"{metal}.label" in kit.LAYERS:
            number, datatype = kit.LAYERS[f"{metal}.label"]
            labels = l2n.make_text_layer(layout.layer(number, datatype), f"{metal}_label")
            l2n.connect(layers[metal], labels)
    l2n.extract_netlist()
    return l2n, layers


def _columns(values):
    found = []
    for value in sorted(values):
        if not found or value - found[-1] > GRID_TOLERANCE:
            found.append(value)
    return found


def check_dummy_ring(layout, cell, kit, ring):
    rows, columns, reference = ring.get("rows"), ring.get("columns"), ring.get("reference")
    if not (isinstance(rows, int) and isinstance(columns, int) and rows >= 3 and columns >= 3 and reference):
        return [f"the dummy ring declaration needs rows and columns of at least 3 and a reference net: {ring}"]
    capacitor = kit.MIM["capacitor"]
    units = [polygon.bbox() for polygon in _region(layout, cell, kit, capacitor).each()]
    if not units:
        return [f"no capacitor units ({capacitor}) in the layout"]
    dbu = layout.dbu
    xs = _columns(box.center().x * dbu for box in units)
    ys = _columns(box.center().y * dbu for box in units)
    problems = []
    if len(xs) != columns:
        problems.append(f"units stand in {len(xs)} columns, {columns} declared")
    if len(ys) != rows:
        problems.append(f"units stand in {len(ys)} rows, {rows} declared")
    for axis, centres in (("column", xs), ("row", ys)):
        steps = [second - first for first, second in zip(centres, centres[1:])]
        if steps and max(steps) - min(steps) > GRID_TOLERANCE:
            problems.append(f"{axis}s of units are not evenly spaced: steps from {min(steps):.3f} to {max(steps):.3f} um")
    if problems:
        return problems

    l2n, layers = _connectivity(layout, cell, kit)
    at = {}
    for box in units:
        centre = box.center()
        column = min(range(columns), key=lambda index: abs(xs[index] - centre.x * dbu))
        row = min(range(rows), key=lambda index: abs(ys[index] - centre.y * dbu))
        at[(row, column)] = box
    for row in range(rows):
        for column in range(columns):
            edge = row in (0, rows - 1) or column in (0, columns - 1)
            if not edge:
                continue
            place = f"row {row} column {column}"
            if (row, column) not in at:
                problems.append(f"no dummy unit at {place}")
                continue
            centre = at[(row, column)].center()
            point = kdb.DPoint(centre.x * dbu, centre.y * dbu)
            top = l2n.probe_net(layers[capacitor], point)
            bottom = l2n.probe_net(layers[kit.MIM["bottom"]], point)
            if top is None or bottom is None or top.cluster_id != bottom.cluster_id:
                problems.append(f"the unit at {place} is not a dummy: its plates are on different nets")
            elif top.name != reference:
                problems.append(f"the dummy at {place} is on net {top.name or 'unnamed'}, not {reference}")
    return problems


def check(gds):
    """Problems found in one GDS and its declaration; an empty list is a pass."""
    gds = pathlib.Path(gds)
    declared = gds.with_suffix(".json")
    try:
        declaration = json.loads(declared.read_text())
    except (OSError, ValueError) as error:
        raise RingError(f"{declared}: no readable declaration ({error})") from None
    if not isinstance(declaration, dict):
        raise RingError(f"{declared}: the declaration is not a table")
    try:
        kit = kits.load(declaration.get("kit", ""))
    except ValueError as error:
        raise RingError(f"{declared}: {error}") from None
    if not gds.is_file():
        raise RingError(f"{gds}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RingError(f"{gds}: can't be read as GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != declaration.get("cell"):
        raise RingError(f"{gds}: top cells {[cell.name for cell in tops]}, declared {declaration.get('cell')!r}")
    guard, dummy = declaration.get("guard_ring"), declaration.get("dummy_ring")
    if not guard and not dummy:
        return ["the cell declares neither a guard ring nor a dummy ring"]
    problems = []
    if guard:
        problems += check_guard_ring(layout, tops[0], kit, guard)
    if dummy:
        problems += check_dummy_ring(layout, tops[0], kit, dummy)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olicap.checks.rings", description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="generated GDS files, each with its declaration beside it")
    options = parser.parse_args(argv)
    failed = False
    for gds in options.gds:
        name = pathlib.Path(gds).stem
        try:
            problems = check(gds)
        except RingError as error:
            problems = [str(error)]
        failed |= bool(problems)
        for problem in problems:
            print(f"FAIL {name}: {problem}")
        if not problems:
            print(f"PASS {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
