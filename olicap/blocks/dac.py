"""sar_dac: both sides of the split capacitive DAC with their reference switches and drivers.

Each side is an MSB array (capacitors 8 to 3) with the LSB array (capacitors 2 to 0 and the split
capacitor) above it. The switch bank sits between the two sides: one slice a capacitor, from 8 on
the left to 0 on the right, each slice holding both sides' switches and the drivers they share.
Bottom plates reach the bank through a channel on each side, verticals on met2 and tracks on met3.
The N side is the P side mirrored about the bank's centre line.
"""

import dataclasses

import klayout.db as kdb

from olicap.draw import mos
from olicap.draw.geometry import Canvas, paste, snap
from olicap.draw.rings import RING_MARGIN, ring_around, tap_ring, tap_width
from olicap.draw.rowcell import D, RowSpec, Size, fingers, placed, stack, tap_strip, track_plan
from olicap.primitives import Drawn, mim_array

CAPACITORS = list(range(8, -1, -1))
MSB = [8, 7, 6, 5, 4, 3]
LSB = [2, 1, 0]
WEIGHTS = {8: 32, 7: 16, 6: 8, 5: 4, 4: 2, 3: 1, 2: 4, 1: 2, 0: 1}

PORTS = (["TOPP", "TOPN"] + [f"P_UP[{k}]" for k in CAPACITORS] + [f"P_DOWN[{k}]" for k in CAPACITORS]
         + ["TRACK", "VREFP", "VREFN", "VCM", "VDD", "VSS"])


@dataclasses.dataclass(frozen=True)
class Switches:
    """Fingers of one capacitor's switches: NMOS to VREFN, PMOS to VREFP, the two devices of the
    transmission gate to VCM, and each device of its drivers."""
    nmos: int
    pmos: int
    gate_n: int
    gate_p: int
    driver: int = 1


# one parameter set: the unit, the switches of each capacitor and the shared finger size. While a
# capacitor moves, those still on VCM take the top plate's step on their bottom plates and give it
# back through their transmission gates, so those gates are sized for the MSB step's window like
# the reference switches; capacitor 8 is never on VCM during a conversion, and its gate only has
# the tracking phase
UNIT = 2.0
SWITCHES = {8: Switches(4, 8, 4, 4, 2), 7: Switches(3, 6, 15, 15, 4), 6: Switches(2, 3, 9, 9, 3),
            5: Switches(1, 2, 5, 5, 2), 4: Switches(1, 1, 3, 3), 3: Switches(1, 1, 2, 2)}
SMALL = Switches(1, 1, 1, 1)
FINGER = Size(1, 1.0)
TRACK_SWITCH = Size(2, 0.42)
# the split capacitor's extra length, which makes up for the LSB top plate's parasitic
SPLIT_TRIM = 0.0

CHANNEL_GAP = 1.0
LSB_GAP = 5.0
SWITCH_GAP = 1.0
CHANNEL_PITCH = 0.8
SLICE_MARGIN = 0.6
LINE_PITCH = 1.0


def switches(k):
    return SWITCHES.get(k, SMALL)


def slice_sections(k, sizes=None):
    """The bank's four rows for capacitor k, P side devices on the left and N side on the right."""
    s = sizes or switches(k)
    up, down = f"P_UP[{k}]", f"P_DOWN[{k}]"
    bp, bn = f"BP{k}", f"BN{k}"
    up_b, down_b, up_d, down_d = f"UPB{k}", f"DNB{k}", f"UPD{k}", f"DND{k}"
    middle, middle_b, stack_node = f"MID{k}", f"MIDB{k}", f"X{k}"
    width, length = FINGER.finger_width, FINGER.length

    def size(count):
        return Size(count, width, length)

    # P side: P_UP to VREFP, P_DOWN to VREFN; N side the reverse; both low to VCM
    to_refn_p, to_refn_n = D(f"MNRP{k}", bp, down_d, "VREFN"), D(f"MNRN{k}", bn, up_d, "VREFN")
    gate_np, gate_nn = D(f"MNCP{k}", bp, middle, "VCM"), D(f"MNCN{k}", bn, middle, "VCM")
    to_refp_p, to_refp_n = D(f"MPRP{k}", bp, up_b, "VREFP"), D(f"MPRN{k}", bn, down_b, "VREFP")
    gate_pp, gate_pn = D(f"MPCP{k}", bp, middle_b, "VCM"), D(f"MPCN{k}", bn, middle_b, "VCM")
    switch_n = RowSpec("nfet", width, length,
                       [fingers(to_refn_p, size(s.nmos)), fingers(gate_np, size(s.gate_n)),
                        fingers(gate_nn, size(s.gate_n), "ds"), fingers(to_refn_n, size(s.nmos), "ds")],
                       ["VREFN", "VCM", bp, bn], [down_d, middle, up_d])
    switch_p = RowSpec("pfet", width, length,
                       [fingers(to_refp_p, size(s.pmos)), fingers(gate_pp, size(s.gate_p)),
                        fingers(gate_pn, size(s.gate_p), "ds"), fingers(to_refp_n, size(s.pmos), "ds")],
                       ["VREFP", "VCM", bp, bn], [up_b, middle_b, down_b])

    # drivers: inverted and buffered controls, and MID = NOR(P_UP, P_DOWN) as a NAND and an inverter
    def islands(*groups):
        """Single fingers share diffusion as listed; wider drivers stand each on its own island."""
        if s.driver == 1:
            return [list(group) for group in groups]
        return [fingers(device, size(s.driver)) for group in groups for device, _ in group]

    driver_p = RowSpec("pfet", width, length,
                       islands([(D(f"MPUB{k}", up_b, up, "VDD"), "ds"), (D(f"MPDB{k}", down_b, down, "VDD"), "sd")],
                               [(D(f"MPUD{k}", up_d, up_b, "VDD"), "ds"), (D(f"MPDD{k}", down_d, down_b, "VDD"), "sd")],
                               [(D(f"MPNA{k}", middle_b, up_b, "VDD"), "ds"), (D(f"MPNB{k}", middle_b, down_b, "VDD"), "sd")],
                               [(D(f"MPMD{k}", middle, middle_b, "VDD"), "sd")]),
                       ["VDD", up_b, down_b, up_d, down_d, middle_b, middle], [up, down, up_b, down_b, middle_b])
    driver_n = RowSpec("nfet", width, length,
                       islands([(D(f"MNUB{k}", up_b, up, "VSS"), "ds"), (D(f"MNDB{k}", down_b, down, "VSS"), "sd")],
                               [(D(f"MNUD{k}", up_d, up_b, "VSS"), "ds"), (D(f"MNDD{k}", down_d, down_b, "VSS"), "sd")],
                               [(D(f"MNNA{k}", middle_b, up_b, stack_node), "ds"),
                                (D(f"MNNB{k}", stack_node, down_b, "VSS"), "ds"),
                                (D(f"MNMD{k}", middle, middle_b, "VSS"), "sd")]),
                       ["VSS", up_b, down_b, up_d, down_d, middle_b, middle, stack_node], [up, down, up_b, down_b, middle_b])
    return [[switch_n], [switch_p, driver_p], [driver_n]]


SHARED = ["VREFP", "VREFN", "VCM", "VDD", "VSS"]


def joiner_places(k, sections, kit):
    """x of each net's joiner in slice k, near the middle of its landings and 0.8 um apart."""
    landings = {}
    for section in sections:
        for spec in section:
            _, regions, gates = placed(spec, kit)
            for x, net in regions:
                landings.setdefault(net, set()).add((id(spec), "down", x))
            for x, device in gates:
                landings.setdefault(device.gate, set()).add((id(spec), "up", x))
    wanted = []
    for net, found in landings.items():
        if net in SHARED:
            continue
        places = {(row, side) for row, side, _ in found}
        if len(places) > 1 or net in (f"BP{k}", f"BN{k}"):
            xs = sorted(x for _, _, x in found)
            wanted.append((xs[len(xs) // 2], net))
    wanted.sort()
    columns, last = {}, None
    for x, net in wanted:
        x = x if last is None else max(x, last + mos.BUS_PITCH)
        columns[net] = snap(x)
        last = x
    shift = snap((sum(x for x, _ in wanted) - sum(columns.values())) / max(len(wanted), 1))
    return {net: snap(x + shift) for net, x in columns.items()}


@dataclasses.dataclass
class Slice:
    k: int
    sections: list
    columns: dict
    half: float


def plan_slice(k, kit):
    sections = slice_sections(k)
    columns = joiner_places(k, sections, kit)
    sd = kit.MOS["sd_width"]
    reach = [abs(x) + mos.BUS_WIDTH / 2 for x in columns.values()]
    for section in sections:
        for spec in section:
            _, regions, _ = placed(spec, kit)
            reach.append(max(abs(regions[0][0]), abs(regions[-1][0])) + sd / 2)
    return Slice(k, sections, columns, snap(max(reach) + SLICE_MARGIN))


def slice_ends(plan):
    via = 0.1

    def ends(net):
        if net in SHARED:
            return -plan.half, plan.half
        if net in plan.columns:
            x = plan.columns[net]
            return x - via - 0.1, x + via + 0.1
        return None, None
    return ends


def track_floors(plans, kit):
    floors = None
    for plan in plans:
        counts = [track_plan(spec, kit, slice_ends(plan)).counts for section in plan.sections for spec in section]
        floors = counts if floors is None else [{side: max(a[side], b[side]) for side in a} for a, b in zip(floors, counts)]
    return floors


def label(canvas, metal, text, x, y):
    canvas.cell.shapes(canvas.layer(f"{metal}.label")).insert(kdb.DText(text, kdb.DTrans(snap(x), snap(y))))


def via_stack(canvas, x, y, low, high, pad=0.6):
    """Cuts from metal low up to metal high at (x, y), with a pad on each metal between."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
    first, last = order.index(low), order.index(high)
    for lower, upper in zip(order[first:last], order[first + 1:last + 1]):
        canvas.cut(cuts[(lower, upper)], x, y)
    for metal in order[first:last + 1]:
        canvas.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def draw_bank(canvas, kit):
    """The switch bank with its rings, from x = 0. Returns where the bottom plates leave it, its
    outer box and ring width, the x of its VSS ring's left side, and VCM's joiner and tracks."""
    plans = [plan_slice(k, kit) for k in CAPACITORS]
    floors = track_floors(plans, kit)
    ring = tap_width(kit, "ptap")
    layers = kit.MOS["buses"]
    half = mos.BUS_WIDTH / 2

    x = 0.0
    pieces, joiners, boxes, strips = {}, {}, None, None
    for plan in plans:
        x += plan.half
        piece_canvas = Canvas(kit, f"slice{plan.k}")
        _, found, slice_boxes, slice_strips = stack(piece_canvas, plan.sections, slice_ends(plan), floors)
        if boxes is None:
            boxes, strips = slice_boxes, slice_strips
        elif [b[1:] for b in slice_boxes] != [b[1:] for b in boxes] or slice_strips != strips:
            raise ValueError(f"slice {plan.k} does not line up with the others")
        paste(canvas, piece_canvas, kdb.DTrans(x, 0.0))
        for net, places in found.items():
            for y, start, end in places:
                canvas.box(layers["bus"], x + start, y - half, x + end, y + half)
                pieces.setdefault(net, []).append((y, x + start, x + end))
        for net, column in plan.columns.items():
            reached = [y for y, start, end in found.get(net, []) if start <= column <= end]
            if len(reached) != len(found.get(net, [])):
                raise ValueError(f"joiner of {net} misses some of its pieces")
            joiners[net] = (x + column, min(reached), max(reached))
        x += plan.half
    width = x

    # shared nets: VCM's rows joined at the left, every shared track out to the rings
    well = tap_width(kit, "ntap")
    vcm_x = -well - RING_MARGIN - half
    outer_left = vcm_x - half - RING_MARGIN - ring
    outer_right = width + well + RING_MARGIN + ring
    ys = sorted({y for y, _, _ in pieces["VCM"]})
    canvas.box(layers["joiner"], vcm_x - half, ys[0] - 0.3, vcm_x + half, ys[-1] + 0.3)
    for y in ys:
        canvas.box(layers["bus"], vcm_x - 0.3, y - half, 0.0, y + half)
        canvas.cut(layers["joiner_via"], vcm_x, y)
    reach = {"VREFP": (vcm_x - 0.3, 0.0), "VREFN": (vcm_x - 0.3, 0.0),
             "VDD": (-well / 2 - 0.3, width + well / 2 + 0.3),
             "VSS": (outer_left + ring / 2 - 0.3, outer_right - ring / 2 + 0.3)}
    taps = {"VDD": (-well / 2, width + well / 2), "VSS": (outer_left + ring / 2, outer_right - ring / 2)}
    for net, (left, right) in reach.items():
        for y in sorted({y for y, _, _ in pieces[net]}):
            canvas.box(layers["bus"], left, y - half, right, y + half)
            for xv in taps.get(net, ()):
                canvas.cut(layers["bus_via"], xv, y)

    # ntap ring around the PMOS section, ptap strips between sections, the outer ptap ring
    wells = []
    for kind, bottom, top in boxes:
        if kind == "pfet":
            box = (-well, bottom - RING_MARGIN - well, width + well, top + RING_MARGIN + well)
            tap_ring(canvas, *box, "ntap")
            wells.append(box)
    every = [y for found in pieces.values() for y, _, _ in found] + [j[1] for j in joiners.values()]
    low = min(every) - half - RING_MARGIN - ring
    high = max(max(every) + half + RING_MARGIN + ring, max(box[3] for box in wells) + RING_MARGIN + ring)
    tap_ring(canvas, outer_left, low, outer_right, high, "ptap")
    for y in strips:
        tap_strip(canvas, outer_left + ring / 2, outer_right - ring / 2, y, ring)

    # joiners: bottom plates leave the bank, P upwards and N downwards
    cut = kit.CUTS[layers["joiner_via"]]["size"] / 2
    exits = {}
    for net, (x, bottom, top) in joiners.items():
        bottom, top = bottom - 0.3, top + 0.3
        if net.startswith("BP"):
            top = high + 0.6
            exits[net] = (x, top - 0.3)
        elif net.startswith("BN"):
            bottom = low - 0.6
            exits[net] = (x, bottom + 0.3)
        canvas.box(layers["joiner"], x - half, bottom, x + half, top)
        for y, start, end in pieces.get(net, []):
            if start <= x <= end:
                canvas.cut(layers["joiner_via"], x, y)
    for net, (x, y) in exits.items():
        canvas.cut(layers["joiner_via"], x, y)
        canvas.box(layers["bus"], x - 0.2, y - 0.2 - cut, x + 0.2, y + 0.2 + cut)

    # pins: controls on their joiners, references on their tracks, supplies on the rings
    for k in CAPACITORS:
        for net in (f"P_UP[{k}]", f"P_DOWN[{k}]"):
            x, bottom, top = joiners[net]
            canvas.pin(layers["joiner"], net, x - half, bottom - 0.3, x + half, bottom + 0.3)
    for net in ("VREFP", "VREFN"):
        y = min(y for y, _, _ in pieces[net])
        canvas.pin(layers["bus"], net, vcm_x + half + 0.3, y - half, vcm_x + half + 0.9, y + half)
    metal = kit.TAP["metals"][-1]
    canvas.pin(metal, "VDD", width / 2 - 0.5, wells[0][1], width / 2 + 0.5, wells[0][1] + well)
    return {
        "exits": exits, "box": (outer_left, low, outer_right, high), "vcm_x": vcm_x, "vcm_y": ys,
        "ring": ring, "vss_x": outer_left + ring / 2,
    }


MSB_GROUPS = [("B32", 32), ("B16", 16), ("B8", 8), ("B4", 4), ("B2", 2), ("B1", 1), ("SPARE", 1)]
LSB_GROUPS = [("B4", 4), ("B2", 2), ("B1", 1), ("SPLIT", 1)]


def arrays(kit, unit=UNIT):
    msb = mim_array.generate(kit, "dac_msb", MSB_GROUPS, 8, 8, unit=unit)
    lsb = mim_array.generate(kit, "dac_lsb", LSB_GROUPS, 2, 4, unit=unit, join="bus", isolated=("SPLIT",),
                             trim=SPLIT_TRIM)
    return msb, lsb


class Side:
    """Draws one side in its own frame, x as the cell's and y away from the bank from its edge."""

    def __init__(self, canvas, edge, sense):
        self.canvas, self.edge, self.sense = canvas, edge, sense

    def y(self, value):
        return self.edge + self.sense * value

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0, self.y(y0), x1, self.y(y1))

    def cut(self, name, x, y):
        self.canvas.cut(name, x, self.y(y))

    def stack(self, x, y, low, high, pad=0.6):
        via_stack(self.canvas, x, self.y(y), low, high, pad)

    def trans(self, x, y):
        if self.sense > 0:
            return kdb.DTrans(x, self.y(y))
        return kdb.DTrans(kdb.DTrans.M0, x, self.y(y))

    def local(self, point):
        metal, x, y = point
        return metal, x, (y - self.edge) * self.sense


def track_switch(kit):
    """The LSB top plate's switch: two fingers around one drain, which goes straight up to met4,
    the sources joined below and the gates led round the right end, in a ptap ring. Returns the
    canvas and each connection's (metal, x, y): D on met4, S, G and B where a riser may start."""
    canvas = Canvas(kit, "track_switch")
    device = mos.Device("MTR", "D", "G", "S")
    width, length = TRACK_SWITCH.finger_width, TRACK_SWITCH.length
    row, head = mos.draw_row(canvas, "nfet", [[(device, "sd"), (device, "ds")]], width, length, 0.0, 0.0)
    strap = mos.STRAP
    drain = next(x for x, net in row.regions if net == "D")
    sources = [x for x, net in row.regions if net == "S"]
    gates = [x for x, found in row.fingers if found is not None]

    # drain up to met4 on its own strap
    canvas.box("met1", drain - 0.16, width / 2 - 0.16, drain + 0.16, width / 2 + 0.16)
    canvas.cut("via1", drain, width / 2)
    via_stack(canvas, drain, width / 2, "met2", "met4", pad=0.5)

    # sources joined below the row
    join = -0.6
    for x in sources:
        canvas.box("met1", x - strap / 2, join - strap / 2, x + strap / 2, 0.1)
    canvas.box("met1", sources[0] - strap / 2, join - 0.16, sources[-1] + strap / 2, join + 0.16)
    canvas.cut("via1", sources[1], join)
    canvas.box("met2", sources[1] - 0.25, join - 0.25, sources[1] + 0.25, join + 0.25)

    # gates joined over the heads and led down beyond the row's right end
    lead = row.x1 + 0.6
    low = join - 2 * mos.BUS_PITCH
    canvas.box("met1", gates[0] - strap / 2, head - strap / 2, lead + strap / 2, head + strap / 2)
    canvas.box("met1", lead - strap / 2, low - 0.25, lead + strap / 2, head + strap / 2)
    canvas.box("met1", lead - 0.16, low - 0.25, lead + 0.16, low + 0.25)
    canvas.cut("via1", lead, low)
    canvas.box("met2", lead - 0.25, low - 0.25, lead + 0.25, low + 0.25)

    outer = ring_around(canvas, "ptap", "B")
    ring = tap_width(kit, "ptap")
    points = {"D": ("met4", drain, width / 2), "S": ("met2", sources[1], join), "G": ("met2", lead, low),
              "B": ("met1", (sources[1] + lead) / 2, outer[1] + ring / 2)}
    return canvas, points


def draw_side(canvas, kit, bank, drawn_arrays, name, sense):
    """One side's arrays, channel and track switch; returns where the lines down the left edge
    meet the track switch, and how far the side reaches."""
    side = Side(canvas, bank["box"][3] if sense > 0 else bank["box"][1], sense)
    suffix = name[-1]
    mim = kit.MIM
    msb, lsb = drawn_arrays
    half = 0.2
    exits = {int(net[2:]): x for net, (x, _) in bank["exits"].items() if net.startswith(f"B{suffix}")}
    vss_x = bank["vss_x"]

    # channel tracks: nine bottom plates and VSS
    nets = [f"B{suffix}{k}" for k in CAPACITORS] + ["VSS"]
    track = {net: CHANNEL_GAP + 0.6 + index * CHANNEL_PITCH for index, net in enumerate(nets)}
    channel_top = track["VSS"] + 1.0

    # MSB array with its collectors towards the channel; the LSB array above it upside down, so
    # that its split capacitor leaves towards the MSB array and its collectors further left
    collector = mim["collector_pitch"]
    msb_x = vss_x + 1.0 + (len(LSB_GROUPS) + 1) * collector + 4.5
    msb_y = channel_top + mim["port_drop"]
    msb_box, lsb_box = msb.canvas.cell.dbbox(), lsb.canvas.cell.dbbox()
    found_msb = paste(canvas, msb.canvas, side.trans(msb_x, msb_y), {"TOP": f"TOP{suffix}"}, pins={f"TOP{suffix}"})
    lsb_x = msb_x - 4.5
    lsb_y = msb_y + msb_box.top + LSB_GAP + lsb_box.top
    flipped = side.trans(lsb_x, lsb_y) * kdb.DTrans(kdb.DTrans.M0, 0.0, 0.0)
    found_lsb = paste(canvas, lsb.canvas, flipped, {"TOP": f"LSB{suffix}"})

    groups = {"B32": 8, "B16": 7, "B8": 6, "B4": 5, "B2": 4, "B1": 3}
    drops = []
    for port, k in list(groups.items()) + [("SPARE", None), ("REF", None)]:
        _, x, y = side.local(found_msb[port][0])
        drops.append((f"B{suffix}{k}" if k is not None else "VSS", x, msb_y - mim["port_drop"]))
    lsb_groups = {"B4": 2, "B2": 1, "B1": 0}
    for port, k in list(lsb_groups.items()) + [("REF", None)]:
        _, x, y = side.local(found_lsb[port][0])
        drops.append((f"B{suffix}{k}" if k is not None else "VSS", x, y + 0.3))
    reach = {}
    for net, x, top in drops:
        side.box("met2", x - 0.15, track[net] - half - 0.1, x + 0.15, top + 0.1)
        side.cut("via2", x, track[net])
        reach.setdefault(net, []).append(x)
    for k in CAPACITORS:
        net = f"B{suffix}{k}"
        x = exits[k]
        side.box("met2", x - 0.2, 0.0, x + 0.2, track[net] + half + 0.1)
        side.cut("via2", x, track[net])
        reach[net].append(x)
    side.box("met2", vss_x - 0.2, 0.0, vss_x + 0.2, track["VSS"] + half + 0.1)
    side.cut("via2", vss_x, track["VSS"])
    reach["VSS"].append(vss_x)
    for net, xs in reach.items():
        side.box("met3", min(xs) - 0.3, track[net] - half, max(xs) + 0.3, track[net] + half)
    _check_verticals(drops, exits, track, suffix)

    # split capacitor: its shield down to the gap between the arrays and over to the MSB spine
    _, split_x, split_y = side.local(found_lsb["SPLIT"][0])
    _, spine_x, spine_y = side.local(found_msb["TOP"][0])
    between = msb_y + msb_box.top + LSB_GAP / 2
    side.box("met4", split_x - 0.3, between - 0.3, split_x + 0.3, split_y)
    side.box("met4", split_x - 0.3, between - 0.3, spine_x + 0.3, between + 0.3)
    side.box("met4", spine_x - 0.3, spine_y, spine_x + 0.3, between + 0.3)

    # track switch beside the end of the LSB top plate's bus, its drain level with the bus
    switch, points = track_switch(kit)
    _, bus_x, bus_y = side.local(found_lsb["TOP"][0])
    switch_box = switch.cell.dbbox()
    place_x = bus_x + SWITCH_GAP - switch_box.left
    place_y = bus_y - points["D"][2]
    paste(canvas, switch, side.trans(place_x, place_y))
    placed_points = {key: (metal, place_x + x, place_y + y) for key, (metal, x, y) in points.items()}
    _, drain_x, drain_y = placed_points["D"]
    side.box("met4", bus_x - 0.3, bus_y - 0.15, drain_x, bus_y + 0.15)

    # its source, gate and ring down to the gap between the arrays, each on met3 to its line; the
    # riser furthest left stops highest, so that no track crosses another riser
    levels = {"VCM": between + 1.0, "VSS": between - 1.0, "TRACK": between - 2.0}
    nets = {"S": "VCM", "G": "TRACK", "B": "VSS"}
    ends, riser_x = {}, {}
    for key, net in nets.items():
        metal, x, y = placed_points[key]
        side.stack(x, y, metal, "met3", pad=0.5)
        side.box("met3", x - 0.2, levels[net] - 0.2, x + 0.2, y)
        ends[net], riser_x[net] = levels[net], x
    if sense > 0:
        _, gate_x, gate_y = placed_points["G"]
        label(canvas, "met3", "TRACK", gate_x, side.y(gate_y - 0.6))
        canvas.box("met3.pin", gate_x - 0.2, side.y(gate_y - 0.8), gate_x + 0.2, side.y(gate_y - 0.4))
    return {"ends": ends, "reach": side.y(max(levels.values()) + 1.0), "side": side, "riser_x": riser_x}


def _labels(canvas):
    found = {}
    for name in canvas.kit.LAYERS:
        if not name.endswith(".label"):
            continue
        index = canvas.layout.find_layer(*canvas.kit.LAYERS[name])
        if index is None:
            continue
        for shape in canvas.cell.shapes(index).each():
            found.setdefault(shape.dtext.string, []).append((name[:-6], shape.dtext.x, shape.dtext.y))
    return found


def _check_verticals(drops, exits, track, suffix):
    """Channel verticals of different nets must not meet: collectors come from above, exits from below."""
    downs = [(net, x, track[net]) for net, x, _ in drops]
    ups = [(f"B{suffix}{k}", x, track[f"B{suffix}{k}"]) for k, x in exits.items()]
    for net, x, low in downs:
        for other, x_other, high in ups:
            if net != other and abs(x - x_other) < 0.6 and high > low - 0.5:
                raise ValueError(f"channel verticals of {net} and {other} meet at x = {x:.2f}")


def generate(kit, name="sar_dac"):
    if kit.NAME != "sky130":
        raise ValueError(f"sar_dac is drawn on sky130, not {kit.NAME}")
    canvas = Canvas(kit, name)
    bank = draw_bank(canvas, kit)
    drawn_arrays = arrays(kit)
    sides = {sense: draw_side(canvas, kit, bank, drawn_arrays, side, sense) for side, sense in (("P", 1), ("N", -1))}

    # lines down the left edge: VSS over the bank's ring, VCM and TRACK beyond it
    vss_x = bank["vss_x"]
    lines = {"VSS": vss_x, "VCM": bank["box"][0] - LINE_PITCH, "TRACK": bank["box"][0] - 2 * LINE_PITCH}
    bottom, top = sides[-1]["reach"], sides[1]["reach"]
    for x in lines.values():
        canvas.box("met2", x - 0.2, bottom, x + 0.2, top)
    low, high = bank["box"][1], bank["box"][3]
    canvas.cuts_along("via1", vss_x, low + 0.4, vss_x, high - 0.4, 1.0)
    vcm_y = bank["vcm_y"][0]
    canvas.box("met3", lines["VCM"] - 0.2, vcm_y - 0.2, bank["vcm_x"] + 0.2, vcm_y + 0.2)
    canvas.cut("via2", lines["VCM"], vcm_y)
    canvas.cut("via2", bank["vcm_x"], vcm_y)

    # each track switch's source, gate and ring on met3 over to their lines
    for drawn in sides.values():
        side = drawn["side"]
        for net, level in drawn["ends"].items():
            x = drawn["riser_x"][net]
            side.box("met3", lines[net] - 0.2, level - 0.2, x + 0.2, level + 0.2)
            side.cut("via2", lines[net], level)

    # the guard ring around the whole cell, tied to the VSS line at both ends
    canvas.pin("met2", "VCM", lines["VCM"] - 0.2, vcm_y - 1.0, lines["VCM"] + 0.2, vcm_y + 1.0)
    ring = bank["ring"]
    outer = ring_around(canvas, "ptap", "VSS")
    for y in (outer[1] + ring / 2, outer[3] - ring / 2):
        canvas.box("met2", vss_x - 0.2, min(y - 0.2, bottom), vss_x + 0.2, max(y + 0.2, top))
        canvas.cut("via1", vss_x, y)

    spice = "\n".join([f"* {name}: written by olicap.blocks.dac", f".subckt {name} {' '.join(PORTS)}",
                       *schematic(kit, drawn_arrays), ".ends"]) + "\n"
    declaration = {"cell": name, "kit": kit.NAME, "guard_ring": {"kind": "ptap", "net": "VSS"}}
    return Drawn(name, canvas, PORTS, spice, declaration)


def schematic(kit, drawn_arrays):
    """Device lines: both sides' capacitors unit by unit, the bank's devices with their total
    width, and the track switches."""
    msb, lsb = drawn_arrays
    device = kit.MIM["device"]
    lines = []
    for suffix in ("P", "N"):
        msb_nets = {"B32": f"B{suffix}8", "B16": f"B{suffix}7", "B8": f"B{suffix}6", "B4": f"B{suffix}5",
                    "B2": f"B{suffix}4", "B1": f"B{suffix}3", "SPARE": "VSS"}
        lsb_nets = {"B4": f"B{suffix}2", "B2": f"B{suffix}1", "B1": f"B{suffix}0", "SPLIT": f"TOP{suffix}"}
        for drawn, top, nets, tag in ((msb, f"TOP{suffix}", msb_nets, "M"), (lsb, f"LSB{suffix}", lsb_nets, "L")):
            count = 0
            for row in drawn.declaration["order"]:
                for group in row:
                    port = drawn.declaration["groups"][group]["port"]
                    width, length = drawn.declaration["sizes"][port]
                    size = kit.MIM["size"].format(width=width, length=length)
                    lines.append(f"XC{tag}{suffix}{count} {top} {nets[port]} {device} {size}")
                    count += 1
            ring = drawn.declaration["dummy_ring"]
            dummies = ring["rows"] * ring["columns"] - count
            size = kit.MIM["size"].format(width=UNIT, length=UNIT)
            lines += [f"XD{tag}{suffix}{index} VSS VSS {device} {size}" for index in range(dummies)]
    for kind, body in (("nfet", "VSS"), ("pfet", "VDD")):
        model = kit.MOS[kind]["device"]
        for k in CAPACITORS:
            counts, sizes = {}, {}
            for section in slice_sections(k):
                for spec in section:
                    if spec.kind != kind:
                        continue
                    for island in spec.islands:
                        for found, _ in island:
                            counts[found] = counts.get(found, 0) + 1
                            sizes[found] = (spec.finger_width, spec.length)
            for found in sorted(counts, key=lambda item: item.name):
                width, length = sizes[found]
                text = kit.MOS["size"].format(width=round(width * counts[found], 3), length=length, count=counts[found])
                lines.append(f"X{found.name} {found.drain} {found.gate} {found.source} {body} {model} {text}")
    model = kit.MOS["nfet"]["device"]
    for suffix in ("P", "N"):
        text = kit.MOS["size"].format(width=round(TRACK_SWITCH.finger_width * TRACK_SWITCH.fingers, 3),
                                      length=TRACK_SWITCH.length, count=TRACK_SWITCH.fingers)
        lines.append(f"XMTR{suffix} LSB{suffix} TRACK VCM VSS {model} {text}")
    return lines
