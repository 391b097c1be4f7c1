"""Check that a routed macro holds a synthesised module unchanged, and write that module's netlist."""
import argparse
import re
import sys
from pathlib import Path

from spice_netlist import NetlistError, read_def

DECLARATION = re.compile(r"(input|output|inout|wire)\b")
INSTANCE = re.compile(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def _name(text):
    return text.strip().lstrip("\\").strip()


def read_module(path, module):
    """The module's text, its port names and its instances with their masters and pin nets."""
    text = Path(path).read_text()
    found = re.search(rf"^module\s+{module}\s*\((.*?)\)\s*;(.*?)^endmodule\b", text, flags=re.S | re.M)
    if not found:
        raise NetlistError(f"no module {module} in {path}")
    ports = {_name(port) for port in found.group(1).split(",")}
    body = re.sub(r"\(\*.*?\*\)", "", found.group(2), flags=re.S)
    instances = {}
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement or DECLARATION.match(statement):
            continue
        instance = INSTANCE.fullmatch(statement)
        if not instance:
            raise NetlistError(f"unread statement in {module}: {statement[:60]}")
        master, name, connections = instance.groups()
        pins = {pin: _name(net) for pin, net in CONNECTION.findall(connections)}
        if not pins:
            raise NetlistError(f"instance {_name(name)} in {module} has no connection")
        instances[_name(name)] = (master, pins)
    if not instances:
        raise NetlistError(f"module {module} has no instance")
    return found.group(0), ports, instances


def compare(ports, instances, components, nets, prefix, kept):
    """Every difference between the synthesised module and the routed macro."""
    problems = []
    for name, (master, _) in sorted(instances.items()):
        routed = components.get(f"{prefix}/{name}")
        if routed is None:
            problems.append(f"{name} is missing")
        elif routed != master:
            problems.append(f"{name} is {routed}, synthesised as {master}")

    inner = {}
    for name, (_, pins) in instances.items():
        for pin, net in pins.items():
            if re.sub(r"\[\d+\]$", "", net) not in ports:
                inner.setdefault(net, set()).add((f"{prefix}/{name}", pin))
    for net, synthesised in sorted(inner.items()):
        routed = set(nets.get(f"{prefix}/{net}", []))
        if routed != synthesised:
            added = sorted(f"{inst} {pin}" for inst, pin in routed - synthesised)
            lost = sorted(f"{inst} {pin}" for inst, pin in synthesised - routed)
            problems.append(f"net {net}: added {added}, lost {lost}")

    for cell, count in kept:
        placed = sorted(name for name, master in components.items() if master == cell)
        if len(placed) != count:
            problems.append(f"{len(placed)} instances of {cell}, {count} expected")
        outside = [name for name in placed if not name.startswith(f"{prefix}/")]
        if outside:
            problems.append(f"{cell} outside {prefix}: {outside}")
    return problems, len(inner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="synthesised netlist that holds the module")
    parser.add_argument("def_file", help="routed DEF of the macro")
    parser.add_argument("--module", required=True)
    parser.add_argument("--instance", required=True, help="the module's instance name in the macro")
    parser.add_argument("--cell", required=True, action="append", help="a kept cell, counted across the macro")
    parser.add_argument("--count", type=int, required=True, action="append", help="its count, one for each --cell")
    parser.add_argument("--out", required=True, help="the module's netlist, written when it passes")
    args = parser.parse_args(argv)
    if len(args.cell) != len(args.count):
        parser.error("give one --count for each --cell")
    kept = list(zip(args.cell, args.count))
    try:
        text, ports, instances = read_module(args.verilog, args.module)
        components, _, nets = read_def(args.def_file)
        problems, inner = compare(ports, instances, components, nets, args.instance, kept)
    except (NetlistError, OSError) as error:
        print(f"check_sar_delay: FAIL: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"check_sar_delay: FAIL: {problem}", file=sys.stderr)
    if problems:
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(f"// {args.module} as synthesised and routed; written by flow/check_sar_delay.py\n"
                              f"{text}\n")
    counts = ", ".join(f"{count} {cell}" for cell, count in kept)
    print(f"check_sar_delay: PASS: {len(instances)} cells and {inner} inner nets of {args.module} as synthesised, "
          f"{counts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
