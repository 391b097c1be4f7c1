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

from olicap.draw import mos
from olicap.draw.geometry import Canvas
from olicap.draw.rings import RING_MARGIN, tap_ring, tap_width
from olicap.draw.rowcell import D, RowSpec, Size, fingers, half_width, one_width, schematic, stack, tap_strip
from olicap.primitives import Drawn

PORTS = ["INP", "INN", "CLK", "OUTP", "OUTN", "VALID", "VDD", "VSS"]

# nets whose two halves are mirrored about the cell's centre line
PAIRED = [("INP", "INN"), ("FP", "FN"), ("RP", "RN"), ("SP", "SN"), ("QP", "QN"), ("OUTP", "OUTN")]
SHARED = ["T1", "CLK", "CLKB", "VALID", "VDD"]

JOINER_START = 0.5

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
    width, length = one_width(s, ["reset", "latch_p", "hold", "source_reset", "equalizer"])
    latch_p = RowSpec("pfet", width, length,
                      [fingers(source_p, s["source_reset"], "ds"),
                       fingers(reset_p, s["reset"], "ds") + fingers(cross_pp, s["latch_p"]) + fingers(hold_p, s["hold"]),
                       fingers(equalizer, s["equalizer"], "ds"),
                       fingers(hold_n, s["hold"]) + fingers(cross_pn, s["latch_p"]) + fingers(reset_n, s["reset"]),
                       fingers(source_n, s["source_reset"])],
                      ["VDD", "FP", "FN", "QP", "QN", "SP", "SN"], ["QN", "CLK", "QP"])
    width, length = one_width(s, ["second", "output_p", "valid_p", "clock_p"])
    valid = [(valid_p, "sd"), (valid_n, "ds")] * (2 * s["valid_p"].fingers)
    outputs_p = RowSpec("pfet", width, length,
                        [fingers(clock_p, s["clock_p"], "ds") + fingers(out_pp, s["output_p"]) + fingers(second_p, s["second"])
                         + valid + fingers(second_n, s["second"]) + fingers(out_pn, s["output_p"])
                         + fingers(clock_p, s["clock_p"])],
                        ["VDD", "RP", "RN", "OUTP", "OUTN", "VALID", "CLKB"], ["FP", "FN", "QP", "QN", "CLK"])

    width, length = one_width(s, ["second_reset", "latch_input", "latch_n"])
    latch_n = RowSpec("nfet", width, length,
                      [fingers(clear_p, s["second_reset"]) + fingers(drive_p, s["latch_input"]),
                       fingers(cross_np, s["latch_n"]), fingers(cross_nn, s["latch_n"]),
                       fingers(drive_n, s["latch_input"]) + fingers(clear_n, s["second_reset"])],
                      ["VSS", "RP", "RN", "SP", "SN", "QP", "QN"], ["RP", "RN", "QP", "CLKB", "QN"])
    width, length = one_width(s, ["output_n", "valid_n", "clock_n"])
    nand = [(stack_low_a, "sd"), (stack_top_a, "sd"), (stack_top_b, "ds"), (stack_low_b, "ds")]
    outputs_n = RowSpec("nfet", width, length,
                        [fingers(clock_n, s["clock_n"], "ds") + fingers(out_np, s["output_n"]) + nand
                         + fingers(out_nn, s["output_n"]) + fingers(clock_n, s["clock_n"])],
                        ["VSS", "OUTP", "OUTN", "VALID", "VA", "VB", "CLKB"], ["QP", "QN", "CLK"])
    return [[tail_row, *inputs], [latch_p, outputs_p], [latch_n, outputs_n]]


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
    well_edge = half_width(sections, kit) + RING_MARGIN + ring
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

    rows, pieces, boxes, strips = stack(canvas, sections, ends)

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
        tap_strip(canvas, -outer + ring / 2, outer - ring / 2, y, ring)

    # ports: signals at the outer end of their lowest piece, supplies on the rings
    for net in PORTS[:6]:
        y, start, end = min(pieces[net])
        outward = start if net in column and -1 in column[net] else end - 0.6
        canvas.pin(layers["bus"], net, outward, y - half, outward + 0.6, y + half)
    metal = kit.TAP["metals"][-1]
    canvas.pin(metal, "VSS", -0.5, low, 0.5, low + ring)
    canvas.pin(metal, "VDD", -0.5, wells[0][1], 0.5, wells[0][1] + ring)

    devices = schematic(rows, "nfet", kit, "VSS") + schematic(rows, "pfet", kit, "VDD")
    spice = "\n".join([f"* {name}: written by olicap.blocks.comparator", f".subckt {name} {' '.join(PORTS)}",
                       *devices, ".ends"]) + "\n"
    declaration = {"cell": name, "kit": kit.NAME, "guard_ring": {"kind": "ptap", "net": "VSS"}}
    return Drawn(name, canvas, PORTS, spice, declaration)
