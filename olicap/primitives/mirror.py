"""Cascoded NMOS current mirror in a guard ring. Reference and output finger pairs interleave in
one row with their sources at VSS, and the cascodes sit in the row above in the same order. The
cascode gates share VCAS."""

from olicap.draw import rows_for
from olicap.draw.geometry import Canvas
from olicap.draw.rings import ring_around, tap_width
from olicap.primitives import Drawn


def generate(kit, name, ratio=2, reference_pairs=1, finger_width=2.0, length=1.0):
    """ratio: output over reference current, a whole number; reference_pairs: finger pairs of the
    reference device. The output pairs are split evenly on both sides of the reference."""
    mos = rows_for(kit)
    output_pairs = ratio * reference_pairs
    if int(ratio) != ratio or ratio < 1 or output_pairs % 2:
        raise ValueError(f"ratio {ratio} with {reference_pairs} reference pairs gives no even split of the output")
    reference = mos.Device("M1", "N1", "IN", "VSS")
    output = mos.Device("M2", "N2", "IN", "VSS")
    cascode_reference = mos.Device("M3", "IN", "VCAS", "N1")
    cascode_output = mos.Device("M4", "OUT", "VCAS", "N2")
    side = output_pairs // 2
    # every finger pair on its own diffusion, so each finger has a source region to itself and
    # the same source resistance, whichever side it belongs to
    order = [output] * side + [reference] * reference_pairs + [output] * side
    cascodes = {output: cascode_output, reference: cascode_reference}
    specs = [
        ([mos.pairs(device) for device in order], False, ["N2", "VSS"], ["N1", "IN"]),
        ([mos.pairs(cascodes[device]) for device in order], True, ["OUT", "N2"], ["N1", "IN", "VCAS"]),
    ]
    canvas = Canvas(kit, name)
    rows, buses = mos.stack_rows(canvas, "nfet", specs, finger_width, length)
    left, right = min(row.x0 for row in rows), max(row.x1 for row in rows)
    mos.join_buses(canvas, buses, left, right, ["IN", "OUT", "VCAS"])

    outer = ring_around(canvas, "ptap", "VSS")

    # the source bus runs out to the ring on both sides, so sources and body are one net
    (source,) = buses["VSS"]
    half = mos.BUS_WIDTH / 2
    canvas.box(kit.MOS["buses"]["bus"], outer[0], source - half, outer[2], source + half)
    ring = tap_width(kit, "ptap")
    for x in (outer[0], outer[2] - ring):
        canvas.cut(kit.MOS["buses"]["bus_via"], x + ring / 2, source)

    devices = mos.schematic_devices(rows, "nfet", kit, finger_width, length, "VSS")
    ports = ["IN", "OUT", "VCAS", "VSS"]
    spice = "\n".join([f"* {name}: written by olicap.primitives.mirror, ratio {ratio}",
                       f".subckt {name} {' '.join(ports)}", *devices, ".ends"]) + "\n"
    declaration = {"cell": name, "kit": kit.NAME, "guard_ring": {"kind": "ptap", "net": "VSS"}, "ratio": ratio}
    return Drawn(name, canvas, ports, spice, declaration)
