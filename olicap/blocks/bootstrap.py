"""sar_bootstrap: an NMOS sampling switch whose gate is driven to the input plus VDD while CLK is
high, after the paper's references 13 and 14.

While CLK is low the boot capacitor is charged to VDD (T to VDD through MC, B to VSS through MB)
and the gate G is held at B, which is VSS. When CLK rises, MP joins T to G, MI joins B to the
input, and G settles at the input plus the capacitor's voltage. When CLK falls, G discharges to B
through the cascode M7 and M8 while MB pulls B down, so G never falls below B and never rises more
than the capacitor's voltage above it. MB2 holds B at VSS for two gate delays after CLK rises,
until MP has charged G, and MI is narrow, so that G rises no faster than the load follows. MK holds
the cascode's middle node at VDD while tracking, where M7's leakage would float it up towards G.

Every NMOS with G on a terminal sits in an isolated p-well on B, inside a deep n-well at VDD, so
the p-well follows the input while tracking and sits at VSS in hold. MC and MP have their n-well
on T. The cell is a column: the T well, the boot capacitor, the deep n-well, then the clock
inverters, each net on met2 tracks out to a met3 joiner at the sides.
"""

import klayout.db as kdb

from olicap.draw import mos
from olicap.draw.geometry import Canvas, paste
from olicap.draw.rings import RING_MARGIN, tap_ring, tap_width
from olicap.draw.rowcell import D, RowSpec, Size, fingers, half_width, schematic, stack, tap_strip
from olicap.primitives import Drawn

PORTS = ["VIN", "VOUT", "CLK", "VDD", "VSS"]

# joiners from the rows outwards. B comes first on its side, for the capacitor's met3 plate. VOUT
# is on the other side from VIN, beside VDD, so that the input does not couple onto the held
# sample, and clock nets of opposite sense are kept apart, so that an early edge does not kick a
# later net beyond its rail.
LEFT = ["B", "T", "G", "X", "VIN"]
RIGHT = ["VOUT", "VDD", "CLKB", "CLKBD", "N7", "CLK", "CLKD"]

# boot capacitor, narrow enough to leave the joiners 1.34 um from its capm
CAP_WIDTH = 6.0
CAP_LENGTH = 16.0
JOINER_START = 0.5
WELL_GAP = 4.5
REGION_GAP = 2.0

# deep n-well: the n-well ring reaches 0.4 um beyond its edge and 1.03 um inside it
DEEP_OUTSIDE = 0.4
DEEP_INSIDE = 1.03

SIZES = {
    "switch": Size(4, 2.0),
    "cascode": Size(1, 2.0),
    "discharge": Size(1, 2.0),
    "input": Size(1, 0.42),
    "follower": Size(2, 0.42),
    "charge": Size(1, 2.0),
    "pass": Size(2, 2.0),
    "bottom": Size(1, 1.0),
    "bottom_hold": Size(6, 1.0),
    "clock_n": Size(2, 0.42),
    "delay_n": Size(1, 1.0),
    "hold_n": Size(2, 1.0),
    "select": Size(1, 0.42),
    "clock_p": Size(2, 1.0),
    "delay_p": Size(2, 0.42),
    "hold_p": Size(4, 1.0),
    "release": Size(1, 0.42),
    "keeper": Size(1, 0.42),
}


def regions(sizes=SIZES):
    """Sections of each region from the bottom up, and the body of each region's devices."""
    s = sizes
    switch = D("MS", "VOUT", "G", "VIN")
    cascode, discharge = D("M7", "G", "VDD", "N7"), D("M8", "N7", "CLKB", "B")
    sample, follower = D("MI", "VIN", "G", "B"), D("M4", "X", "G", "B")
    charge, passing = D("MC", "VDD", "G", "T"), D("MP", "G", "X", "T")
    bottom, bottom_hold = D("MB", "B", "CLKB", "VSS"), D("MB2", "B", "CLKBD", "VSS")
    clock_n, delay_n, hold_n = D("MN1", "CLKB", "CLK", "VSS"), D("MN2", "CLKD", "CLKB", "VSS"), D("MN3", "CLKBD", "CLKD", "VSS")
    clock_p, delay_p, hold_p = D("MP1", "CLKB", "CLK", "VDD"), D("MP2", "CLKD", "CLKB", "VDD"), D("MP3", "CLKBD", "CLKD", "VDD")
    select, release = D("M5", "X", "CLK", "B"), D("M6", "X", "CLK", "VDD")
    keeper = D("MK", "N7", "CLKB", "VDD")

    well = [[RowSpec("pfet", s["charge"].finger_width, s["charge"].length,
                     [fingers(charge, s["charge"], "ds") + fingers(passing, s["pass"])],
                     ["VDD", "T", "G"], ["G", "X"])]]
    deep = [[
        RowSpec("nfet", s["switch"].finger_width, s["switch"].length, [fingers(switch, s["switch"])],
                ["VIN", "VOUT"], ["G"]),
        RowSpec("nfet", s["cascode"].finger_width, s["cascode"].length,
                [fingers(cascode, s["cascode"], "ds") + fingers(discharge, s["discharge"], "ds")],
                ["G", "N7", "B"], ["VDD", "CLKB"]),
        RowSpec("nfet", s["input"].finger_width, s["input"].length,
                [fingers(sample, s["input"], "ds") + fingers(follower, s["follower"])],
                ["VIN", "B", "X"], ["G"]),
    ]]
    # a row's gate tracks never pair a clock net with one of opposite sense
    clocks = [
        [RowSpec("nfet", s["bottom"].finger_width, s["bottom"].length,
                 [fingers(bottom_hold, s["bottom_hold"]) + fingers(bottom, s["bottom"]),
                  fingers(hold_n, s["hold_n"]) + fingers(delay_n, s["delay_n"])],
                 ["VSS", "B", "CLKBD", "CLKD"], ["CLKD", "CLKBD", "CLKB"]),
         RowSpec("nfet", s["clock_n"].finger_width, s["clock_n"].length,
                 [fingers(clock_n, s["clock_n"]), fingers(select, s["select"])],
                 ["VSS", "CLKB", "B", "X"], ["CLK"])],
        [RowSpec("pfet", s["clock_p"].finger_width, s["clock_p"].length,
                 [fingers(clock_p, s["clock_p"]) + fingers(hold_p, s["hold_p"])],
                 ["VDD", "CLKB", "CLKBD"], ["CLK", "CLKD"]),
         RowSpec("pfet", s["release"].finger_width, s["release"].length,
                 [fingers(release, s["release"])], ["VDD", "X"], ["CLK"]),
         RowSpec("pfet", s["delay_p"].finger_width, s["delay_p"].length,
                 [fingers(delay_p, s["delay_p"]) + fingers(keeper, s["keeper"])],
                 ["VDD", "CLKD", "N7"], ["CLKB"])],
    ]
    return {"well": (well, {"pfet": "T"}), "deep": (deep, {"nfet": "B"}),
            "clocks": (clocks, {"nfet": "VSS", "pfet": "VDD"})}


def boot_capacitor(canvas, x0, y0, plate_left):
    """The boot capacitor's capm from (x0, y0), with its met3 plate reaching left to plate_left:
    returns the capm's box, which met4 covers."""
    kit = canvas.kit
    mim = kit.MIM
    grow = mim["bottom_enclosure"]
    x1, y1 = x0 + CAP_WIDTH, y0 + CAP_LENGTH
    canvas.box(mim["bottom"], plate_left, y0 - grow, x1 + grow, y1 + grow)
    canvas.box(mim["capacitor"], x0, y0, x1, y1)
    canvas.box(mim["top"], x0, y0, x1, y1)
    margin = mim["top_cut_margin"] + kit.CUTS[mim["top_cut"]]["size"] / 2
    pitch = mim["top_cut_pitch"]
    count = int((CAP_LENGTH - 2 * margin) / pitch + 1e-9) + 1
    step = (CAP_LENGTH - 2 * margin) / (count - 1)
    for row in range(count):
        y = y0 + margin + row * step
        canvas.cuts_along(mim["top_cut"], x0 + margin, y, x1 - margin, y, pitch)
    return x0, y0, x1, y1


def generate(kit, name="sar_bootstrap", sizes=SIZES):
    if kit.NAME != "sky130":
        raise ValueError(f"sar_bootstrap is drawn on sky130, not {kit.NAME}")
    canvas = Canvas(kit, name)
    layers = kit.MOS["buses"]
    via = kit.CUTS[layers["joiner_via"]]["size"] / 2
    half = mos.BUS_WIDTH / 2
    ring = tap_width(kit, "ptap")
    drawn = regions(sizes)

    # columns beyond the widest region, the deep n-well's rings included
    def reach(region):
        extra = RING_MARGIN + ring
        if region == "deep":
            extra += RING_MARGIN + DEEP_INSIDE + DEEP_OUTSIDE
        return half_width(drawn[region][0], kit) + extra

    edge = max(reach(region) for region in drawn) + JOINER_START
    column = {}
    for order, sense in ((LEFT, -1), (RIGHT, 1)):
        for index, net in enumerate(order):
            column[net] = sense * (edge + index * mos.BUS_PITCH)
    outer = edge + (max(len(LEFT), len(RIGHT)) - 1) * mos.BUS_PITCH + half + RING_MARGIN + ring

    def ends(net):
        if net == "VSS":
            return -outer + 0.05, outer - 0.05
        if net not in column:
            return None, None
        x = column[net]
        return (x - via - 0.1, None) if x < 0 else (None, x + via + 0.1)

    # each region on its own canvas, then stacked: the T well, the capacitor, the deep n-well and
    # the clock inverters, each with room for its rings below and above
    deep_rings = RING_MARGIN + ring + RING_MARGIN + DEEP_INSIDE + DEEP_OUTSIDE
    room = {"well": RING_MARGIN + ring + 0.2, "deep": deep_rings, "clocks": RING_MARGIN + ring + 0.2}
    after = {"well": WELL_GAP + CAP_LENGTH, "deep": REGION_GAP, "clocks": 0.0}
    pieces, devices, strips, placed = {}, [], [], {}
    floor = 0.0
    for region in ("well", "deep", "clocks"):
        sections, bodies = drawn[region]
        piece = Canvas(kit, region)
        rows, found, boxes, section_strips = stack(piece, sections, ends)
        shift = floor + room[region] - boxes[0][1]
        paste(canvas, piece, kdb.DTrans(0.0, shift))
        for net, places in found.items():
            pieces.setdefault(net, []).extend((y + shift, start, end) for y, start, end in places)
        placed[region] = [(kind, low + shift, high + shift) for kind, low, high in boxes]
        strips += [y + shift for y in section_strips]
        for kind, body in bodies.items():
            devices += schematic(rows, kind, kit, body)
        floor = boxes[-1][2] + shift + room[region] + after[region]

    def around(region, low, high):
        edge = half_width(drawn[region][0], kit) + RING_MARGIN + ring
        return -edge, low - RING_MARGIN - ring, edge, high + RING_MARGIN + ring

    def grown(box, by):
        return box[0] - by, box[1] - by, box[2] + by, box[3] + by

    # the T well's ring, the p-well's ring on B inside the deep n-well and its n-well frame on
    # VDD, and the clock PMOS's ring
    _, low, high = placed["well"][0]
    rings = {"T": around("well", low, high)}
    tap_ring(canvas, *rings["T"], "ntap")
    _, low, high = placed["deep"][0]
    rings["B"] = around("deep", low, high)
    tap_ring(canvas, *rings["B"], "ptap")
    deep = grown(rings["B"], RING_MARGIN + DEEP_INSIDE)
    canvas.box("dnwell", *deep)
    frame_out, frame_in = grown(deep, DEEP_OUTSIDE), grown(deep, -DEEP_INSIDE)
    for part in ((frame_out[0], frame_out[1], frame_out[2], frame_in[1]), (frame_out[0], frame_in[3], frame_out[2], frame_out[3]),
                 (frame_out[0], frame_in[1], frame_in[0], frame_in[3]), (frame_in[2], frame_in[1], frame_out[2], frame_in[3])):
        canvas.box("nwell", *part)
    rings["VDD"] = grown(frame_out, -((DEEP_OUTSIDE + DEEP_INSIDE) / 2 - ring / 2))
    tap_ring(canvas, *rings["VDD"], "ntap", well=False)
    _, low, high = placed["clocks"][1]
    rings["VDD_P"] = around("clocks", low, high)
    tap_ring(canvas, *rings["VDD_P"], "ntap")

    # tracks, with a via onto the ring of their own net where they cross it
    for net, found in pieces.items():
        for y, start, end in found:
            canvas.box(layers["bus"], start, y - half, end, y + half)
            if net == "VSS":
                for x in (-outer + ring / 2, outer - ring / 2):
                    canvas.cut(layers["bus_via"], x, y)
            for key in {"T": ["T"], "B": ["B"], "VDD": ["VDD", "VDD_P"]}.get(net, []):
                box = rings.get(key)
                if box and box[1] <= y <= box[3]:
                    for x in (box[0] + ring / 2, box[2] - ring / 2):
                        if start <= x <= end:
                            canvas.cut(layers["bus_via"], x, y)

    # the boot capacitor between the T well and the deep n-well: its met3 plate runs out under
    # B's joiner, far enough from the capm that the joiner's corners are too, and met4 leads from
    # the top plate to T's joiner
    cap_y = rings["T"][3] + kit.TAP["well_enclosure"] + WELL_GAP / 2
    clearance = kit.RULES["capm.other_met3_space"] + half
    if min(abs(x) for x in column.values()) - CAP_WIDTH / 2 < clearance:
        raise ValueError("the joiners come too near the boot capacitor")
    top_plate = boot_capacitor(canvas, -CAP_WIDTH / 2, cap_y, column["B"] - half)
    link = cap_y + CAP_LENGTH / 2
    canvas.box(kit.MIM["top"], column["T"] - 0.3, link - 1.0, top_plate[0] + 0.1, link + 1.0)
    canvas.cut("via3", column["T"], link)
    links = {"B": [cap_y, cap_y + CAP_LENGTH], "T": [link]}

    # joiners
    for net, x in column.items():
        found = pieces.get(net, [])
        reached = [y for y, start, end in found if start <= x <= end]
        if len(reached) != len(found):
            raise ValueError(f"joiner of {net} misses some of its pieces")
        places = reached + links.get(net, [])
        if not places:
            raise ValueError(f"net {net} has no piece")
        canvas.box(layers["joiner"], x - half, min(places) - 0.3, x + half, max(places) + 0.3)
        for y in reached:
            canvas.cut(layers["joiner_via"], x, y)
    unknown = set(pieces) - set(column) - {"VSS"}
    if unknown:
        raise ValueError(f"nets {sorted(unknown)} have no joiner column")

    # outer ptap ring, with a strip in each gap between regions and between the clock sections
    every = [y for found in pieces.values() for y, _, _ in found]
    well = kit.TAP["well_enclosure"]
    low = min(min(every), rings["T"][1] - well) - half - RING_MARGIN - ring
    high = max(max(every), rings["VDD_P"][3] + well) + half + RING_MARGIN + ring
    tap_ring(canvas, -outer, low, outer, high, "ptap")
    gap = (frame_out[3] + placed["clocks"][0][1] - RING_MARGIN - ring) / 2
    for y in [gap] + strips:
        tap_strip(canvas, -outer + ring / 2, outer - ring / 2, y, ring)

    # ports: signals at their joiner's lower end, supplies on the rings
    for net in ("VIN", "VOUT", "CLK"):
        x = column[net]
        bottom = min(y for y, start, end in pieces[net] if start <= x <= end)
        canvas.pin(layers["joiner"], net, x - half, bottom - 0.3, x + half, bottom + 0.3)
    metal = kit.TAP["metals"][-1]
    canvas.pin(metal, "VSS", -0.5, low, 0.5, low + ring)
    canvas.pin(metal, "VDD", -0.5, rings["VDD_P"][3] - ring, 0.5, rings["VDD_P"][3])

    capacitor = kit.MIM["size"].format(width=CAP_WIDTH, length=CAP_LENGTH)
    devices.append(f"XCB T B {kit.MIM['device']} {capacitor}")
    spice = "\n".join([f"* {name}: written by olicap.blocks.bootstrap", f".subckt {name} {' '.join(PORTS)}",
                       *devices, ".ends"]) + "\n"
    declaration = {"cell": name, "kit": kit.NAME, "guard_ring": {"kind": "ptap", "net": "VSS"}}
    return Drawn(name, canvas, PORTS, spice, declaration)
