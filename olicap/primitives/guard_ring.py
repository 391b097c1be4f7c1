"""A guard ring on its own: a closed tap ring around an empty core."""

from olicap.draw.geometry import Canvas
from olicap.draw.rings import tap_ring, tap_width
from olicap.primitives import Drawn


def generate(kit, name, width=10.0, height=10.0, kind="ptap", net=None):
    net = net or ("VSS" if kind == "ptap" else "VDD")
    canvas = Canvas(kit, name)
    ring = tap_width(kit, kind)
    outer_x, outer_y = width + 2 * ring, height + 2 * ring
    tap_ring(canvas, 0, 0, outer_x, outer_y, kind)
    canvas.pin(kit.TAP["metals"][-1], net, outer_x / 2 - 0.5, 0, outer_x / 2 + 0.5, ring)
    spice = f"* {name}: written by olicap.primitives.guard_ring\n.subckt {name} {net}\n.ends\n"
    declaration = {"cell": name, "kit": kit.NAME, "guard_ring": {"kind": kind, "net": net}}
    return Drawn(name, canvas, [net], spice, declaration)
