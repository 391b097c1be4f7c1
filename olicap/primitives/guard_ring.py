"""A guard ring on its own: a closed tap ring around an empty core."""

from olicap.draw.geometry import Canvas
from olicap.draw.rings import TAP_WIDTH, tap_ring
from olicap.primitives import Drawn


def generate(kit, name, width=10.0, height=10.0, kind="ptap", net=None):
    net = net or ("VSS" if kind == "ptap" else "VDD")
    canvas = Canvas(kit, name)
    outer_x, outer_y = width + 2 * TAP_WIDTH, height + 2 * TAP_WIDTH
    tap_ring(canvas, 0, 0, outer_x, outer_y, kind)
    canvas.pin("met1", net, outer_x / 2 - 0.5, 0, outer_x / 2 + 0.5, TAP_WIDTH)
    spice = f"* {name}: written by olicap.primitives.guard_ring\n.subckt {name} {net}\n.ends\n"
    declaration = {"cell": name, "kit": kit.NAME, "guard_ring": {"kind": kind, "net": net}}
    return Drawn(name, canvas, [net], spice, declaration)
