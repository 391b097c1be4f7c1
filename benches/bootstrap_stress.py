"""Post script of the bootstrap bench: the largest voltage across two terminals of one device.

For every instance of the cell in the deck, each kit device of the cell's netlist gets the largest
|V(i) - V(j)| over the transient for each pair of its terminals, from the node voltages in
bootstrap.raw. overstress_v is the largest of these less the corner's supply. A port of the cell
takes the voltage of the instance's net on it, any other node the subcircuit node in the raw.
"""

import argparse
import csv
import itertools
import math
import os
import pathlib
import re
import sys

import numpy

# 1.8 V devices only, as the limit is the supply
TERMINALS = {re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?"): ("d", "g", "s", "b"),
             re.compile(r"sky130_fd_pr__cap_mim_m3_[12]"): ("c0", "c1")}
KIT = "sky130_fd_pr__"
GROUND = {"0", "gnd"}
SUPPLY_MV = 1.0
ERROR = re.compile(r"(?i)^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open|undefined parameter|too (few|many) parameters")
RON = re.compile(r"(?m)^ron_ohm\s*=\s*(\S+)\s*$")
ROWS = re.compile(r"(?m)^No\. of Data Rows\s*:\s*(\d+)\s*$")


class BenchError(Exception):
    pass


# netlists

def statements(text, title=False):
    """(line number, words) of each line as ngspice reads it: continuations joined, comments dropped."""
    joined = []
    skip = 1 if title else 0
    for number, line in enumerate(text.splitlines()[skip:], 1 + skip):
        line = re.sub(r"(^|\s)(;|\$|//).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError(f"line {number} continues no line")
            joined[-1][1].append(line[1:])
        else:
            joined.append((number, [line]))
    # name=value as one word, braces kept whole
    return [(number, re.findall(r"(?:\{[^}]*\}|[^\s{])+", re.sub(r"\s*=\s*", "=", " ".join(parts))))
            for number, parts in joined]


def plain(words):
    return [word for word in words if "=" not in word and word.lower() != "params:"]


def instances(deck, cell):
    """{instance: [its nets]} of the deck's instances of cell, in lower case."""
    found, depth, control = {}, 0, False
    for number, words in statements(deck, title=True):
        head = words[0].lower()
        control = (control or head == ".control") and head != ".endc"
        depth += (head == ".subckt") - (head == ".ends")
        if control or head[0] != "x" or plain(words)[-1].lower() != cell:
            continue
        if depth:
            raise BenchError(f"run.sp line {number}: {words[0]} is an instance of {cell} inside a subcircuit, "
                             "which this script does not follow")
        found[head] = [word.lower() for word in plain(words)[1:-1]]
    if not found:
        raise BenchError(f"the deck holds no instance of {cell}")
    return found


def devices(netlist, cell):
    """The cell's ports and its devices as (name, model, terminals, nodes), in lower case but the name."""
    ports, found, inside = None, [], False
    for number, words in statements(netlist):
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell and not inside:
            if ports is not None:
                raise BenchError(f"cells.spice line {number}: a second definition of {cell}")
            ports, inside = [word.lower() for word in plain(words[2:])], True
        elif not inside:
            continue
        elif head == ".ends":
            inside = False
        elif head[0] == "x":
            nodes, model = [word.lower() for word in plain(words)[1:-1]], plain(words)[-1].lower()
            terminals = next((names for pattern, names in TERMINALS.items() if pattern.fullmatch(model)), None)
            if terminals is None:
                kind = "not a 1.8 V MOS or MIM capacitor" if model.startswith(KIT) else "not a kit device"
                raise BenchError(f"cells.spice line {number}: {words[0]} in {cell} is {model}, {kind}")
            if len(nodes) != len(terminals):
                raise BenchError(f"cells.spice line {number}: {words[0]} has {len(nodes)} nodes, "
                                 f"{model} has {len(terminals)}")
            found.append((words[0], model, terminals, nodes))
        elif head[0] not in "rc":
            raise BenchError(f"cells.spice line {number}: {words[0]} in {cell} is neither a kit device nor R or C")
    if ports is None:
        raise BenchError(f"cells.spice defines no subcircuit {cell}")
    if inside:
        raise BenchError(f"cells.spice: {cell} has no .ends")
    if not found:
        raise BenchError(f"{cell} holds no kit device")
    return ports, found


# ngspice output

def read_raw(path):
    """(time, {vector name: values}) of an ngspice binary raw file of one real plot."""
    data = read(path, bytes)
    head, marker, _ = data.partition(b"Binary:\n")
    if not marker:
        raise BenchError(f"{path} has no binary data")
    lines = head.decode("ascii", "replace").splitlines()
    if "Variables:" not in lines:
        raise BenchError(f"{path} has no variable list")
    start = lines.index("Variables:")
    fields = dict(line.split(":", 1) for line in lines[:start] if ":" in line)
    missing = [key for key in ("Plotname", "Flags", "No. Variables", "No. Points") if key not in fields]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)} in its header")
    if not fields["Plotname"].strip().startswith("Transient"):
        raise BenchError(f"{path} holds the plot {fields['Plotname'].strip()!r}, not a transient")
    if fields["Flags"].split() != ["real"]:
        raise BenchError(f"{path} has flags {fields['Flags'].strip()!r}, not real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise BenchError(f"{path} has a count that is no whole number in its header") from None
    variables = [line.split() for line in lines[start + 1:]]
    if len(variables) != count or any(len(words) < 3 or words[0] != str(k) for k, words in enumerate(variables)):
        raise BenchError(f"{path} does not list its {count} variables")
    if points < 1:
        raise BenchError(f"{path} holds no points")
    size = len(data) - len(head) - len(marker)
    if size != points * count * 8:
        raise BenchError(f"{path} holds {size} bytes of data, not {points} points of {count} doubles")
    values = numpy.frombuffer(data, "<f8", offset=len(head) + len(marker)).reshape(points, count)
    if not numpy.isfinite(values).all():
        raise BenchError(f"{path} holds a value that is not finite")
    if variables[0][1] != "time" or numpy.any(numpy.diff(values[:, 0]) < 0):
        raise BenchError(f"{path} has no time that runs forward as its first variable")
    return values[:, 0], {words[1].lower(): values[:, k] for k, words in enumerate(variables)}


def check_log(text):
    """The run ended without error and printed its ron_ohm."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice reported an error: {errors[0]}")
    found = RON.findall(text)
    if not found:
        raise BenchError("the log holds no ron_ohm line, so the deck did not run to its end")
    try:
        ron = float(found[-1])
    except ValueError:
        ron = math.nan
    if not math.isfinite(ron):
        raise BenchError(f"the log's ron_ohm is {found[-1]!r}, not a number")


def check_written(text, raw, points):
    """The log shows ngspice writing this raw file."""
    # a run folder is kept from run to run, so the raw may be an earlier run's
    if not re.search(rf'(?m)^binary raw file "(.*/)?{re.escape(raw.name)}"', text):
        raise BenchError(f"the log does not show ngspice writing {raw.name}, so it may be an earlier run's")
    rows = ROWS.findall(text)
    if not rows:
        raise BenchError("the log gives no number of data rows of its transient")
    if int(rows[-1]) != points:
        raise BenchError(f"{raw.name} holds {points} points, not the {rows[-1]} rows of the log's transient")


def read(path, kind=str):
    try:
        return path.read_bytes() if kind is bytes else path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}") from None


# stress

def net(node, instance, ports, nets):
    """The node's name in the raw, 0 for ground."""
    if node in ports:
        node = nets[ports.index(node)]
    elif node not in GROUND:
        # ngspice keeps a node's name as written, '#', '/', '[' and '.' included, lower-cased
        return f"{instance}.{node}"
    return "0" if node in GROUND else node


def stress(time, vectors, deck_instances, ports, cell_devices):
    """One row per device and instance: its worst pair of terminals, sorted with the worst first."""
    rows = []
    for instance, nets in deck_instances.items():
        if len(nets) != len(ports):
            raise BenchError(f"{instance} has {len(nets)} nets, the cell {len(ports)} ports")
        for name, model, terminals, nodes in cell_devices:
            names = [net(node, instance, ports, nets) for node in nodes]
            waves = []
            for terminal, node in zip(terminals, names):
                if node != "0" and f"v({node})" not in vectors:
                    raise BenchError(f"terminal {terminal} of {instance}.{name} is on {node}, "
                                     "which the raw does not hold")
                waves.append(numpy.zeros_like(time) if node == "0" else vectors[f"v({node})"])
            worst = None
            for (i, first), (j, second) in itertools.combinations(enumerate(waves), 2):
                difference = first - second
                k = int(numpy.argmax(numpy.abs(difference)))
                if worst is None or abs(difference[k]) > abs(worst["difference_v"]):
                    worst = {"device": f"{instance}.{name}", "model": model, "pair": f"{terminals[i]}-{terminals[j]}",
                             "node_i": names[i], "node_j": names[j], "difference_v": float(difference[k]),
                             "time_s": float(time[k])}
            rows.append(worst)
    return sorted(rows, key=lambda row: -abs(row["difference_v"]))


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    parser = argparse.ArgumentParser(prog="bootstrap_stress.py")
    for name, file in (("deck", "run.sp"), ("cells", "cells.spice"), ("log", "run.log"), ("raw", "bootstrap.raw"),
                       ("csv", "stress.csv")):
        parser.add_argument(f"--{name}", type=pathlib.Path, help=f"instead of $SIGNOFF_DIR/{file}",
                            default=pathlib.Path(folder, file) if folder else None)
    parser.add_argument("--cell", default="sar_bootstrap")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply in V, instead of $SIGNOFF_VDD")
    options = parser.parse_args(argv)
    if None in (options.deck, options.cells, options.log, options.raw, options.csv):
        raise BenchError("no run folder: set SIGNOFF_DIR or give every file")
    try:
        vdd = float(options.vdd)
    except (TypeError, ValueError):
        raise BenchError(f"the supply {options.vdd!r} is not a number: set SIGNOFF_VDD or give --vdd") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"the supply {vdd:g} V is not a positive voltage")
    cell = options.cell.lower()
    deck_instances = instances(read(options.deck), cell)
    ports, cell_devices = devices(read(options.cells), cell)
    log = read(options.log)
    check_log(log)
    time, vectors = read_raw(options.raw)
    check_written(log, options.raw, len(time))
    if "v(vdd)" not in vectors:
        raise BenchError("the raw holds no v(vdd)")
    k = int(numpy.argmax(numpy.abs(vectors["v(vdd)"] - vdd)))
    if abs(vectors["v(vdd)"][k] - vdd) * 1000 > SUPPLY_MV:
        raise BenchError(f"v(vdd) is {vectors['v(vdd)'][k]:.6f} V at {time[k] * 1e9:.4f} ns, "
                         f"more than {SUPPLY_MV:g} mV from the corner's supply of {vdd:g} V")
    rows = stress(time, vectors, deck_instances, ports, cell_devices)
    with open(options.csv, "w", newline="") as out:
        out.write(f"# written by benches/bootstrap_stress.py: each device's worst pair, supply {vdd:g} V\n")
        writer = csv.DictWriter(out, ["device", "model", "pair", "node_i", "node_j", "difference_v", "time_s"])
        writer.writeheader()
        writer.writerows(rows)
    worst = rows[0]
    i, j = worst["pair"].split("-")
    print(f"overstress_v = {abs(worst['difference_v']) - vdd:.6f}")
    print(f"worst device: {worst['device']}, {worst['model']}")
    print(f"worst pair: {i} on {worst['node_i']}, {j} on {worst['node_j']}, "
          f"V({i}) - V({j}) of {worst['difference_v']:+.6f} V at {worst['time_s'] * 1e9:.4f} ns")
    print(f"every device's worst pair: {options.csv}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"bootstrap_stress: {error}", file=sys.stderr)
        sys.exit(1)
