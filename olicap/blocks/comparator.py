"""sar_comparator: an NMOS integrating preamplifier, a PMOS integrating second stage and a latch
whose nodes drive the outputs and the Valid gate. Every device is a row of fingers with dummies
at the row's ends. The rows are stacked in a ptap guard ring, the PMOS rows in ntap rings of
their own, and each net runs on met2 tracks out to met3 joiners, the P half's on the left and the
N half's on the right.

While CLK is low the first stage's drains (FP, FN) are held at VDD, the second stage's (RP, RN)
at VSS and the latch nodes (QP, QN) at VDD, shorted together, so OUTP, OUTN and VALID are low.
When CLK rises the drain on the side of the higher input falls faster, its second-stage device
turns on first, and the latch pulls QP low (OUTP high) when INP is above INN.
"""

import dataclasses

from olicap.draw import mos
from olicap.draw.geometry import Canvas
from olicap.draw.rings import RING_MARGIN, tap_ring, tap_width
from olicap.primitives import Drawn

PORTS = ["INP", "INN", "CLK", "OUTP", "OUTN", "VALID", "VDD", "VSS"]

# nets whose two halves are mirrored about the cell's centre line
PAIRED = [("INP", "INN"), ("FP", "FN"), ("RP", "RN"), ("SP", "SN"), ("QP", "QN"), ("OUTP", "OUTN")]
SHARED = ["T1", "CLK", "CLKB", "VALID", "VDD"]

JOINER_START = 0.5
SECTION_GAP = 0.6
TRACK_SPACE = 0.6


@dataclasses.dataclass(frozen=True)
class Size:
    fingers: int
    finger_width: float
    length: float = 0.15


# one parameter set: fingers of each device, finger widths and lengths in um; the devices that
# share a row share its finger width
SIZES = {
    "input": Size(4, 2.0, 0.5),
    "tail": Size(4, 1.0),
    "reset": Size(1, 1.0),
    "second": Size(2, 1.0),
    "second_reset": Size(2, 1.0),
    "latch_input": Size(2, 1.0),
    "latch_n": Size(2, 1.0),
    "latch_p": Size(2, 1.0),
    "hold": Size(2, 1.0),
    "source_reset": Size(1, 1.0),
    "equalizer": Size(1, 1.0),
    "output_n": Size(2, 1.0),
    "output_p": Size(4, 1.0),
    "valid_n": Size(1, 1.0),
    "valid_p": Size(2, 1.0),
    "clock_n": Size(1, 1.0),
    "clock_p": Size(1, 1.0),
}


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


def _one_width(sizes, names):
    widths = {sizes[name].finger_width for name in names}
    lengths = {sizes[name].length for name in names}
    if len(widths) != 1 or len(lengths) != 1:
        raise ValueError(f"{', '.join(names)} share a row but not one finger width and length")
    return widths.pop(), lengths.pop()


def row_specs(sizes=SIZES):
    """The rows from the bottom up, in the sections that rings divide them into."""
    s = sizes
    inp, inn = D("MINP", "FP", "INP", "T1"), D("MINN", "FN", "INN", "T1")
    tail = D("MTAIL", "T1", "CLK", "VSS")
    reset_p, reset_n = D("MRSTP", "FP", "CLK", "VDD"), D("MRSTN", "FN", "CLK", "VDD")
    second_p, second_n = D("MSECP", "RP", "FP", "VDD"), D("MSECN", "RN", "FN", "VDD")
    clear_p, clear_n = D("MCLRP", "RP", "CLKB", "VSS"), D("MCLRN", "RN", "CLKB", "VSS")
    drive_p, drive_n = D("MLINP", "SP", "RP", "VSS"), D("MLINN", "SN", "RN", "VSS")
    cross_np, cross_nn = D("MLNP", "QP", "QN", "SP"), D("MLNN", "QN", "QP", "SN")
    cross_pp, cross_pn = D("MLPP", "QP", "QN", "VDD"), D("MLPN", "QN", "QP", "VDD")
    hold_p, hold_n = D("MLRP", "QP", "CLK", "VDD"), D("MLRN", "QN", "CLK", "VDD")
    # the nodes between the latch's NMOS are reset too, or a decision would leave its mark on
    # the next one
    source_p, source_n = D("MSRP", "SP", "CLK", "VDD"), D("MSRN", "SN", "CLK", "VDD")
    # and the latch nodes are shorted together while CLK is low, so that what is left of the
    # last decision is common to both
    equalizer = D("MLEQ", "QP", "CLK", "QN")
    out_np, out_nn = D("MONP", "OUTP", "QP", "VSS"), D("MONN", "OUTN", "QN", "VSS")
    out_pp, out_pn = D("MOPP", "OUTP", "QP", "VDD"), D("MOPN", "OUTN", "QN", "VDD")
    # Valid is a NAND of the latch nodes, drawn as two gates with their inputs swapped so that
    # QP and QN see the same load
    stack_top_a, stack_low_a = D("MVTA", "VALID", "QP", "VA"), D("MVLA", "VA", "QN", "VSS")
    stack_top_b, stack_low_b = D("MVTB", "VALID", "QN", "VB"), D("MVLB", "VB", "QP", "VSS")
    valid_p, valid_n = D("MVPP", "VALID", "QP", "VDD"), D("MVPN", "VALID", "QN", "VDD")
    clock_n, clock_p = D("MCKN", "CLKB", "CLK", "VSS"), D("MCKP", "CLKB", "CLK", "VDD")

    half = Size(s["input"].fingers // 2, s["input"].finger_width, s["input"].length)
    width, length = half.finger_width, half.length
    # common centroid over two rows: each side's fingers on the left in one row and on the right
    # in the other
    inputs = [
        RowSpec("nfet", width, length, [fingers(inp, half) + fingers(inn, half)], ["T1", "FP", "FN"], ["INP", "INN"]),
        RowSpec("nfet", width, length, [fingers(inn, half) + fingers(inp, half)], ["T1", "FP", "FN"], ["INP", "INN"], flip=True),
    ]
    tail_row = RowSpec("nfet", s["tail"].finger_width, s["tail"].length, [fingers(tail, s["tail"])], ["VSS", "T1"], ["CLK"])

    # every other row holds both halves, mirrored about the centre line; a cross-coupled
    # device's gate is the one wire that crosses to the other half
    width, length = _one_width(s, ["reset", "latch_p", "hold", "source_reset", "equalizer"])
    latch_p = RowSpec("pfet", width, length,
                      [fingers(source_p, s["source_reset"], "ds"),
                       fingers(reset_p, s["reset"], "ds") + fingers(cross_pp, s["latch_p"]) + fingers(hold_p, s["hold"]),
                       fingers(equalizer, s["equalizer"], "ds"),
                       fingers(hold_n, s["hold"]) + fingers(cross_pn, s["latch_p"]) + fingers(reset_n, s["reset"]),
                       fingers(source_n, s["source_reset"])],
                      ["VDD", "FP", "FN", "QP", "QN", "SP", "SN"], ["QN", "CLK", "QP"])
    width, length = _one_width(s, ["second", "output_p", "valid_p", "clock_p"])
    valid = [(valid_p, "sd"), (valid_n, "ds")] * (2 * s["valid_p"].fingers)
    outputs_p = RowSpec("pfet", width, length,
                        [fingers(clock_p, s["clock_p"], "ds") + fingers(out_pp, s["output_p"]) + fingers(second_p, s["second"])
                         + valid + fingers(second_n, s["second"]) + fingers(out_pn, s["output_p"])
                         + fingers(clock_p, s["clock_p"])],
                        ["VDD", "RP", "RN", "OUTP", "OUTN", "VALID", "CLKB"], ["FP", "FN", "QP", "QN", "CLK"])

    width, length = _one_width(s, ["second_reset", "latch_input", "latch_n"])
    latch_n = RowSpec("nfet", width, length,
                      [fingers(clear_p, s["second_reset"]) + fingers(drive_p, s["latch_input"]),
                       fingers(cross_np, s["latch_n"]), fingers(cross_nn, s["latch_n"]),
                       fingers(drive_n, s["latch_input"]) + fingers(clear_n, s["second_reset"])],
                      ["VSS", "RP", "RN", "SP", "SN", "QP", "QN"], ["RP", "RN", "QP", "CLKB", "QN"])
    width, length = _one_width(s, ["output_n", "valid_n", "clock_n"])
    nand = [(stack_low_a, "sd"), (stack_top_a, "sd"), (stack_top_b, "ds"), (stack_low_b, "ds")]
    outputs_n = RowSpec("nfet", width, length,
                        [fingers(clock_n, s["clock_n"], "ds") + fingers(out_np, s["output_n"]) + nand
                         + fingers(out_nn, s["output_n"]) + fingers(clock_n, s["clock_n"])],
                        ["VSS", "OUTP", "OUTN", "VALID", "VA", "VB", "CLKB"], ["QP", "QN", "CLK"])
    return [[tail_row, *inputs], [latch_p, outputs_p], [latch_n, outputs_n]]


def _placed(spec, kit):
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


def _plan(spec, kit, ends):
    """Tracks for one row. Each net's piece runs from its landings out to its joiner side (the
    left for the P half, the right for the N half, both for shared nets); pieces share a track
    where they don't overlap, in the order of the spec's lists."""
    x0, regions, gates = _placed(spec, kit)
    gates = [(x, device.gate) for x, device in gates]
    tracks, spans, counts = {}, {}, {}
    for side, nets, landings in (("down", spec.down, regions), ("up", spec.up, gates)):
        used = []
        for net in nets:
            xs = [x for x, name in landings if name == net]
            if not xs:
                raise ValueError(f"net {net} has no landing on the {side} side of its row")
            left, right = ends(net)
            start = min(min(xs), left) if left is not None else min(xs) - 0.3
            end = max(max(xs), right) if right is not None else max(xs) + 0.3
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


def _extent(plan, kit):
    """Height below and above a row's y0, tracks included, in the row's own sense."""
    heads = mos.head_top(kit, plan.spec.finger_width)
    below = mos.BUS_GAP + max(plan.counts["down"] - 1, 0) * mos.BUS_PITCH + mos.BUS_WIDTH / 2
    above = heads + mos.BUS_GAP + max(plan.counts["up"] - 1, 0) * mos.BUS_PITCH + mos.BUS_WIDTH / 2
    return below, above


def _wire(canvas, plan, y0, head_centre):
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


def _stack(canvas, sections, ends):
    """Draw every row centred on x = 0; returns the rows, {net: [(y, x_start, x_end)]}, each
    section's (kind, bottom, top) in y and the centre of each ptap strip between sections."""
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
            plan = _plan(spec, kit, ends)
            below, above = _extent(plan, kit)
            y0 = top + (mos.ROW_SPACE if index else 0) + (above if spec.flip else below)
            row, head_centre = mos.draw_row(canvas, spec.kind, spec.islands, spec.finger_width,
                                            spec.length, plan.x0, y0, spec.flip)
            for net, found in _wire(canvas, plan, y0, head_centre).items():
                pieces.setdefault(net, []).extend(found)
            rows.append((spec, row))
            top = y0 + (below if spec.flip else above)
        boxes.append((kind, bottom, top))
    return rows, pieces, boxes, strips


def _tap_strip(canvas, x0, x1, y, width):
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


def _half_width(sections, kit):
    widths = []
    for section in sections:
        for spec in section:
            _, regions, _ = _placed(spec, kit)
            widths.append(regions[-1][0] + kit.MOS["sd_width"] / 2)
    return max(widths)


def generate(kit, name="sar_comparator", sizes=SIZES):
    if kit.NAME != "sky130":
        raise ValueError(f"sar_comparator is drawn on sky130, not {kit.NAME}")
    canvas = Canvas(kit, name)
    sections = row_specs(sizes)
    ring = tap_width(kit, "ptap")
    layers = kit.MOS["buses"]
    via = kit.CUTS[layers["joiner_via"]]["size"] / 2
    half = mos.BUS_WIDTH / 2

    # columns: the P half's joiners on the left, the N half's mirrored on the right, and the
    # shared nets on both sides beyond them
    well_edge = _half_width(sections, kit) + RING_MARGIN + ring
    p_side = [p for p, _ in PAIRED] + SHARED
    n_side = [n for _, n in PAIRED] + SHARED
    column = {}
    for order, sense in ((p_side, -1), (n_side, 1)):
        for index, net in enumerate(order):
            column.setdefault(net, {})[sense] = sense * (well_edge + JOINER_START + index * mos.BUS_PITCH)
    outer = well_edge + JOINER_START + (len(p_side) - 1) * mos.BUS_PITCH + half + RING_MARGIN + ring

    def ends(net):
        if net == "VSS":
            return -outer + 0.05, outer - 0.05
        if net not in column:
            return None, None
        left, right = column[net].get(-1), column[net].get(1)
        return (left - via - 0.1 if left is not None else None, right + via + 0.1 if right is not None else None)

    rows, pieces, boxes, strips = _stack(canvas, sections, ends)

    # ntap rings around the PMOS sections, just outside the rows' wells
    wells = []
    for kind, bottom, top in boxes:
        if kind == "pfet":
            box = (-well_edge, bottom - RING_MARGIN - ring, well_edge, top + RING_MARGIN + ring)
            tap_ring(canvas, *box, "ntap")
            wells.append(box)

    # track pieces, and the joiners that tie a net's pieces together
    for net, found in pieces.items():
        for y, start, end in found:
            canvas.box(layers["bus"], start, y - half, end, y + half)
            if net == "VSS":
                for x in (-outer + ring / 2, outer - ring / 2):
                    canvas.cut(layers["bus_via"], x, y)
            if net == "VDD":
                for x in (-well_edge + ring / 2, well_edge - ring / 2):
                    if start <= x <= end:
                        canvas.cut(layers["bus_via"], x, y)
        if net not in column:
            continue
        for x in column[net].values():
            reached = [y for y, start, end in found if start <= x <= end]
            if len(reached) < 2 and len(found) > 1:
                raise ValueError(f"net {net} has pieces that its joiner at {x:.2f} doesn't reach")
            if len(reached) > 1:
                canvas.box(layers["joiner"], x - half, min(reached) - 0.3, x + half, max(reached) + 0.3)
                for y in reached:
                    canvas.cut(layers["joiner_via"], x, y)
    unknown = set(pieces) - set(column) - {"VSS", "VA", "VB"}
    if unknown:
        raise ValueError(f"nets {sorted(unknown)} have no joiner column")

    # the outer ptap ring around the joiners, and the strips between sections
    low = min(y for found in pieces.values() for y, _, _ in found) - half - RING_MARGIN - ring
    high = max(y for found in pieces.values() for y, _, _ in found) + half + RING_MARGIN + ring
    high = max(high, max(box[3] for box in wells) + RING_MARGIN + ring)
    tap_ring(canvas, -outer, low, outer, high, "ptap")
    for y in strips:
        _tap_strip(canvas, -outer + ring / 2, outer - ring / 2, y, ring)

    # ports: signals at the outer end of their lowest piece, supplies on the rings
    for net in PORTS[:6]:
        y, start, end = min(pieces[net])
        outward = start if net in column and -1 in column[net] else end - 0.6
        canvas.pin(layers["bus"], net, outward, y - half, outward + 0.6, y + half)
    metal = kit.TAP["metals"][-1]
    canvas.pin(metal, "VSS", -0.5, low, 0.5, low + ring)
    canvas.pin(metal, "VDD", -0.5, wells[0][1], 0.5, wells[0][1] + ring)

    devices = []
    for kind in ("nfet", "pfet"):
        body = "VSS" if kind == "nfet" else "VDD"
        by_size = {}
        for spec, row in rows:
            if spec.kind == kind:
                by_size.setdefault((spec.finger_width, spec.length), []).append(row)
        for (finger_width, length), group in sorted(by_size.items()):
            devices += mos.schematic_devices(group, kind, kit, finger_width, length, body)
    spice = "\n".join([f"* {name}: written by olicap.blocks.comparator", f".subckt {name} {' '.join(PORTS)}",
                       *devices, ".ends"]) + "\n"
    declaration = {"cell": name, "kit": kit.NAME, "guard_ring": {"kind": "ptap", "net": "VSS"}}
    return Drawn(name, canvas, PORTS, spice, declaration)
