"""Netlists with one finger per instance and a known imbalance, for the pair and mirror benches."""

from olicap import kits

NFET, PFET = kits.load("sky130").DEVICES["nfet"], kits.load("sky130").DEVICES["pfet"]


def _fingers(name, drain, gate, source, body, model, count, width, length):
    return [f"X{name}_{index} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}" for index in range(count)]


def pairs(fingers_a=20, fingers_b=20, width=2.0, length=0.5):
    """The four pair cells of the pair bench, with a count of equal fingers on each side."""
    lines = []
    for name, model, body in (("pair_id_n", NFET, "VSS"), ("pair_cc_n", NFET, "VSS"),
                              ("pair_id_p", PFET, "VDD"), ("pair_cc_p", PFET, "VDD")):
        lines.append(f".subckt {name} DA DB GA GB S {body}")
        lines += _fingers("MA", "DA", "GA", "S", body, model, fingers_a, width, length)
        lines += _fingers("MB", "DB", "GB", "S", body, model, fingers_b, width, length)
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def mirror(scale_reference=1.0, scale_output=1.0, width=2.0, length=1.0):
    lines = [".subckt mirror_n IN OUT VCAS VSS"]
    lines += _fingers("M1", "N1", "IN", "VSS", "VSS", NFET, 2, width * scale_reference, length)
    lines += _fingers("M2", "N2", "IN", "VSS", "VSS", NFET, 4, width * scale_output, length)
    lines += _fingers("M3", "IN", "VCAS", "N1", "VSS", NFET, 2, width, length)
    lines += _fingers("M4", "OUT", "VCAS", "N2", "VSS", NFET, 4, width, length)
    lines.append(".ends")
    return "\n".join(lines) + "\n"
