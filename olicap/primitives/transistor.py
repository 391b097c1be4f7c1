"""A single transistor whose body is tied by a guard ring, to hold the row drawing of each kit to
LVS on its own."""

from olicap.draw import rows_for
from olicap.draw.geometry import Canvas
from olicap.primitives import Drawn


def generate(kit, name, kind="nfet", fingers=1, finger_width=1.0, length=0.15):
    canvas = Canvas(kit, name)
    line = rows_for(kit).transistor(canvas, kind, fingers, finger_width, length)
    spice = "\n".join([f"* {name}: written by olicap.primitives.transistor", f".subckt {name} D G S B", line, ".ends"]) + "\n"
    declaration = {"cell": name, "kit": kit.NAME, "guard_ring": {"kind": kit.MOS[kind]["ring"], "net": "B"}}
    return Drawn(name, canvas, ["D", "G", "S", "B"], spice, declaration)
