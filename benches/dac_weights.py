"""DAC weights for the behavioural loop (python3 -m olicap.model --weights) from the mim_array
bench's group capacitances and the extracted arrays' top-plate parasitics, in fF.

The MSB array gives the six MSB groups, the LSB array the three LSB groups and the split
capacitor. A top plate's parasitic is its extracted capacitance to REF and to the substrate, and
the MSB side's also holds the spare unit, whose bottom plate sits at a fixed potential. One array
of each kind serves both sides.
"""

import json
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from mim_ratio import BenchError, read_caps  # noqa: E402

MSB_GROUPS = ("b32", "b16", "b8", "b4", "b2", "b1")
LSB_GROUPS = ("b4", "b2", "b1")
FIXED = {"ref", "untied_substrate", "vsubs", "0", "gnd"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*$")


def spice_value(text):
    match = VALUE.match(text.lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES[match[2] or ""]


def top_parasitic(path):
    """Capacitance from TOP to REF and the substrate in an extracted netlist, in F."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror or error}") from None
    total, capacitors = 0.0, 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise BenchError(f"{path} line {number}: a capacitor needs two nodes and a value: {line.strip()!r}")
        capacitors += 1
        nodes = {fields[1].lower(), fields[2].lower()}
        value = spice_value(fields[3].split("=")[-1])
        if value < 0:
            raise BenchError(f"{path} line {number}: negative capacitance {value}")
        if "top" in nodes and nodes - {"top"} <= FIXED and len(nodes) == 2:
            total += value
    if not capacitors:
        raise BenchError(f"{path} holds no capacitor, so it is no extracted netlist")
    return total


def weights(log, netlists):
    try:
        caps = read_caps(pathlib.Path(log).read_text(errors="replace"))
    except OSError as error:
        raise BenchError(f"can't read {log}: {error.strerror or error}") from None
    needed = {"mim_msb": (*MSB_GROUPS, "spare"), "mim_lsb": (*LSB_GROUPS, "split")}
    for cell, groups in needed.items():
        missing = [group for group in groups if group not in caps.get(cell, {})]
        if missing:
            raise BenchError(f"{log}: no capacitance of {cell} group {', '.join(missing)}")
    femto = 1e15
    msb, lsb = caps["mim_msb"], caps["mim_lsb"]
    netlists = pathlib.Path(netlists)
    side = {
        "msb": [msb[group] * femto for group in MSB_GROUPS],
        "lsb": [lsb[group] * femto for group in LSB_GROUPS],
        "split": lsb["split"] * femto,
        "lsb_parasitic": top_parasitic(netlists / "mim_lsb.spice") * femto,
        "top_parasitic": (top_parasitic(netlists / "mim_msb.spice") + msb["spare"]) * femto,
    }
    return {"p": side, "n": dict(side)}


def main(argv):
    if len(argv) != 3:
        raise BenchError("usage: dac_weights.py MIM_ARRAY_LOG NETLIST_FOLDER OUT.json")
    log, netlists, out = argv
    table = weights(log, netlists)
    pathlib.Path(out).write_text(json.dumps(table, indent=1) + "\n")
    unit = sum(table["p"]["msb"]) / 63
    print(f"mean unit {unit:.4f} fF, lsb_parasitic {table['p']['lsb_parasitic'] / unit:.4f} units, "
          f"top_parasitic {table['p']['top_parasitic'] / unit:.4f} units")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"dac_weights: {error}", file=sys.stderr)
        sys.exit(1)
