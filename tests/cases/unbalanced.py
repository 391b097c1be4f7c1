"""Netlists with one finger per instance and a known imbalance, for the pair and mirror benches."""

from olicap import kits

# SKY130's models take sizes in um, SG13G2's in metres
UNIT = {"sky130": "", "sg13g2": "u"}


def _fingers(name, drain, gate, source, body, model, count, width, length, unit):
    return [f"X{name}_{index} {drain} {gate} {source} {body} {model} w={width:g}{unit} l={length:g}{unit}"
            for index in range(count)]


def pairs(fingers_a=20, fingers_b=20, width=2.0, length=0.5, kit="sky130"):
    """The four pair cells of the pair bench, with a count of equal fingers on each side."""
    devices, unit = kits.load(kit).DEVICES, UNIT[kit]
    lines = []
    for name, model, body in (("pair_id_n", devices["nfet"], "VSS"), ("pair_cc_n", devices["nfet"], "VSS"),
                              ("pair_id_p", devices["pfet"], "VDD"), ("pair_cc_p", devices["pfet"], "VDD")):
        lines.append(f".subckt {name} DA DB GA GB S {body}")
        lines += _fingers("MA", "DA", "GA", "S", body, model, fingers_a, width, length, unit)
        lines += _fingers("MB", "DB", "GB", "S", body, model, fingers_b, width, length, unit)
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def mirror(scale_reference=1.0, scale_output=1.0, width=2.0, length=1.0, kit="sky130"):
    nfet, unit = kits.load(kit).DEVICES["nfet"], UNIT[kit]
    lines = [".subckt mirror_n IN OUT VCAS VSS"]
    lines += _fingers("M1", "N1", "IN", "VSS", "VSS", nfet, 2, width * scale_reference, length, unit)
    lines += _fingers("M2", "N2", "IN", "VSS", "VSS", nfet, 4, width * scale_output, length, unit)
    lines += _fingers("M3", "IN", "VCAS", "N1", "VSS", nfet, 2, width, length, unit)
    lines += _fingers("M4", "OUT", "VCAS", "N2", "VSS", nfet, 4, width, length, unit)
    lines.append(".ends")
    return "\n".join(lines) + "\n"
