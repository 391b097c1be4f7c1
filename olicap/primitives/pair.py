"""Differential pairs in a guard ring: interdigitated (one row, ABBA) and common-centroid (two
rows, AB over BA). Both have a shared source, dummy fingers at both ends and drains routed the
same way for both sides."""

from olicap.draw import rows_for
from olicap.draw.geometry import Canvas
from olicap.draw.rings import ring_around
from olicap.primitives import Drawn


def generate(kit, name, style="interdigitated", kind="nfet", finger_width=2.0, length=0.5, pairs=2):
    """pairs: finger pairs of each side. The interdigitated row repeats A B B A; the common-centroid
    pair splits each side's pairs over two rows."""
    body = "VSS" if kind == "nfet" else "VDD"
    mos = rows_for(kit)
    a = mos.Device("MA", "DA", "GA", "S")
    b = mos.Device("MB", "DB", "GB", "S")
    canvas = Canvas(kit, name)

    if pairs % 2:
        raise ValueError("each side needs an even number of finger pairs")
    if style == "interdigitated":
        # A B B A with each source shared by one A and one B finger, so every finger sees the
        # same source resistance; the row ends on A's drains
        unit = [(a, "ds"), (b, "sd"), (b, "ds"), (a, "sd")]
        rows = [([unit * pairs], False, ["DA", "S"], ["DB", "GA", "GB"])]
    elif style == "common_centroid":
        # each source region between the sides is shared by an A and a B finger, and each side
        # has one finger on an end region in each row
        rows = [([mos.pairs(a, pairs // 2) + mos.pairs(b, pairs // 2)], False, ["DA", "S"], ["DB", "GA", "GB"]),
                ([mos.pairs(b, pairs // 2) + mos.pairs(a, pairs // 2)], True, ["DB", "S"], ["DA", "GB", "GA"])]
    else:
        raise ValueError(f"unknown pair style {style!r}")

    drawn, buses = mos.stack_rows(canvas, kind, rows, finger_width, length)
    left = min(row.x0 for row in drawn)
    right = max(row.x1 for row in drawn)
    mos.join_buses(canvas, buses, left, right, ["DA", "DB", "GA", "GB", "S"])
    ring_kind = kit.MOS[kind]["ring"]
    ring_around(canvas, ring_kind, body)

    devices = mos.schematic_devices(drawn, kind, kit, finger_width, length, body)
    ports = ["DA", "DB", "GA", "GB", "S", body]
    spice = "\n".join([f"* {name}: written by olicap.primitives.pair", f".subckt {name} {' '.join(ports)}", *devices, ".ends"]) + "\n"
    declaration = {"cell": name, "kit": kit.NAME, "guard_ring": {"kind": ring_kind, "net": body}}
    return Drawn(name, canvas, ports, spice, declaration)
