"""SPICE schematic of a routed macro from its DEF, the kit's cell netlists and the RTL's port order."""
import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
DEVICE = re.compile(r"^[XMDRCQ]", re.IGNORECASE)


class NetlistError(Exception):
    pass


def read_kit(paths):
    """Each subcircuit's ports, and whether it holds a device."""
    cells = {}
    for path in paths:
        name = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {"ports": words[2:], "devices": False}
            elif words[0].lower() == ".ends":
                name = None
            elif name and DEVICE.match(words[0]):
                cells[name]["devices"] = True
    if not cells:
        raise NetlistError(f"no subcircuit in {', '.join(str(path) for path in paths)}")
    return cells


def read_ports(rtl, module):
    """The module's ports in declaration order, bus bits from the left index of the range."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(rtl).read_text(), flags=re.S)
    header = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;", text, flags=re.S)
    if not header:
        raise NetlistError(f"no module {module} with an ANSI port list in {rtl}")
    ports = []
    for declaration in header.group(1).split(","):
        found = re.fullmatch(r"\s*(input|output|inout)\s+(?:wire\s+|reg\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*",
                             declaration)
        if not found:
            raise NetlistError(f"unread port declaration in {rtl}: {declaration.strip()}")
        _, left, right, name = found.groups()
        if left is None:
            ports.append(name)
        else:
            step = -1 if int(left) > int(right) else 1
            ports.extend(f"{name}[{bit}]" for bit in range(int(left), int(right) + step, step))
    return ports


def _statements(text, section):
    body = re.search(rf"^\s*{section}\s+(\d+)\s*;(.*?)^\s*END\s+{section}\b", text, flags=re.S | re.M)
    if not body:
        raise NetlistError(f"no {section} section")
    statements = [part.strip() for part in body.group(2).split(";") if part.strip()]
    if len(statements) != int(body.group(1)):
        raise NetlistError(f"{section} declares {body.group(1)} entries and holds {len(statements)}")
    for statement in statements:
        if not statement.startswith("-"):
            raise NetlistError(f"unread {section} entry: {statement[:60]}")
    return statements


def _unescape(name):
    return name.replace("\\", "")


def read_def(path):
    """Components (instance to master), pins, and each net's instance pins and port pins."""
    text = Path(path).read_text()
    components = {}
    for statement in _statements(text, "COMPONENTS"):
        words = statement.split()
        components[_unescape(words[1])] = words[2]
    pins = {}
    for statement in _statements(text, "PINS"):
        words = statement.split()
        if "NET" not in words:
            raise NetlistError(f"pin without a net: {statement[:60]}")
        pins[_unescape(words[1])] = _unescape(words[words.index("NET") + 1])
    nets = {}
    for statement in _statements(text, "NETS"):
        head = statement.split(" + ")[0].split("\n+")[0]
        words = head.split()
        name = _unescape(words[1])
        connections = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)
        nets[name] = [(_unescape(inst), pin) for inst, pin in connections]
    return components, pins, nets


def spice_name(name):
    # Yosys names nets like _08_, which extraction strips to 08, a node that reads like a number.
    safe = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return f"n{safe}" if safe.strip("_").isdigit() else safe


def _wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def netlist(cell, ports, components, pins, nets, kit, source):
    """The subcircuit's text; every instance of a kit cell that holds devices is kept."""
    supplies = sorted(set(SUPPLIES.values()))
    port_set = set(ports) | set(supplies)
    if set(pins) != port_set:
        missing = sorted(port_set - set(pins))
        extra = sorted(set(pins) - port_set)
        raise NetlistError(f"the layout's pins differ from the ports: missing {missing}, extra {extra}")

    # net names: a port's own name, else the routed name made SPICE-safe
    net_of_pin = {}
    names = {}
    for net, connections in nets.items():
        ports_here = [pin for inst, pin in connections if inst == "PIN"]
        if len(ports_here) > 1:
            raise NetlistError(f"net {net} joins ports {ports_here}")
        name = ports_here[0] if ports_here else spice_name(net)
        if name in names and names[name] != net:
            raise NetlistError(f"nets {names[name]} and {net} both become {name}")
        names[name] = net
        for inst, pin in connections:
            if inst != "PIN":
                net_of_pin[(inst, pin)] = name

    lines = [f"* {cell}: written by flow/spice_netlist.py from {source}", "",
             _wrap([".subckt", cell] + ports + supplies)]
    skipped = 0
    for inst, master in sorted(components.items()):
        if master not in kit:
            raise NetlistError(f"{inst}: {master} is not in the kit's netlists")
        if not kit[master]["devices"]:
            skipped += 1
            continue
        terminals = []
        for pin in kit[master]["ports"]:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
            else:
                terminals.append(net_of_pin.get((inst, pin), spice_name(f"nc_{inst}_{pin}")))
        lines.append(_wrap([f"X{spice_name(inst)}"] + terminals + [master]))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", len(components) - skipped, skipped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_file", help="routed DEF")
    parser.add_argument("--rtl", required=True, help="Verilog with the module's port list")
    parser.add_argument("--cell", required=True, help="module and subcircuit name")
    parser.add_argument("--kit", nargs="+", required=True, help="the kit's SPICE netlists of its cells")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        kit = read_kit(args.kit)
        ports = read_ports(args.rtl, args.cell)
        components, pins, nets = read_def(args.def_file)
        text, kept, skipped = netlist(args.cell, ports, components, pins, nets, kit, Path(args.def_file).name)
    except (NetlistError, OSError) as error:
        print(f"spice_netlist: FAIL: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"spice_netlist: {args.out}: {kept} instances, {skipped} without devices left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
