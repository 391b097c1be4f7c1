"""Merges the extracted pieces of supply nets in a SPICE netlist into one node each."""

import argparse
import pathlib
import re
import sys

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*", re.IGNORECASE)


class NetlistError(Exception):
    pass


def _net_of(node, nets):
    """The merged net that node belongs to, or None."""
    upper = node.upper()
    for net in nets:
        if upper == net.upper() or upper.startswith(net.upper() + "__"):
            return net
    return None


def _check_nets(nets):
    if not nets:
        raise NetlistError("no net to merge was given")
    for i, first in enumerate(nets):
        if not first or first.startswith(("+", "*", ".")) or any(space in first for space in " \t"):
            raise NetlistError(f"{first!r} is not a net name")
        for second in nets[i + 1:]:
            if _net_of(second, [first]) or _net_of(first, [second]):
                raise NetlistError(f"nets {first} and {second} overlap")


def _two_terminal(words, number, kind):
    if len(words) < 4:
        raise NetlistError(f"line {number}: {kind} {words[0]} has {len(words) - 1} words after its name, needs 3")
    if not NUMBER.fullmatch(words[3]):
        raise NetlistError(f"line {number}: {kind} {words[0]} has value {words[3]!r}")
    extra = [word for word in words[4:] if "=" not in word]
    if extra:
        raise NetlistError(f"line {number}: {kind} {words[0]} has unparsed words {' '.join(extra)}")
    return 2


def _device(words, number):
    """The count of node words of a subcircuit instance."""
    plain = [i for i, word in enumerate(words) if "=" not in word]
    model = plain[-1]
    if model < 2:
        raise NetlistError(f"line {number}: instance {words[0]} needs at least one node and a model name")
    if any("=" in word for word in words[1:model]):
        raise NetlistError(f"line {number}: instance {words[0]} has a parameter before its model name")
    return model - 1


def _merge(text, nets, source):
    nets = [nets] if isinstance(nets, str) else list(nets)
    _check_nets(nets)
    origin = f" from {source}" if source else ""
    lines = [f"* written by olicap.netlist{origin}, nets {', '.join(nets)} merged"]
    ports = None
    inside = False
    dropped = {"R": 0, "C": 0}

    # Ports or nodes on a continuation line would be missed, so none is accepted.
    source_lines = text.splitlines()
    for number, line in enumerate(source_lines, 1):
        if line.lstrip().startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")

    for number, line in enumerate(source_lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        head = words[0].upper()

        # subcircuit and its ports
        if head == ".SUBCKT":
            if ports is not None:
                raise NetlistError(f"line {number}: a second .subckt, one subcircuit is merged at a time")
            if len(words) < 3:
                raise NetlistError(f"line {number}: .subckt without ports")
            ports = {port.upper() for port in words[2:] if "=" not in port}
            missing = [net for net in nets if net.upper() not in ports]
            if missing:
                raise NetlistError(f"line {number}: {', '.join(missing)} not among the ports of {words[1]}")
            inside = True
            lines.append(line)
            continue
        if head == ".ENDS" and inside:
            inside = False
            lines.append(line)
            continue
        if head == ".END" and not inside and ports is not None:
            lines.append(line)
            continue
        if head.startswith("."):
            raise NetlistError(f"line {number}: {words[0]} is not read here")

        # element kinds
        if not inside:
            raise NetlistError(f"line {number}: {words[0]} outside the subcircuit")
        letter = head[0]
        if letter == "R":
            nodes = _two_terminal(words, number, "resistor")
        elif letter == "C":
            nodes = _two_terminal(words, number, "capacitor")
        elif letter == "X":
            nodes = _device(words, number)
        else:
            raise NetlistError(f"line {number}: element {words[0]} is of no known kind")

        # merged names in node positions
        owners = [_net_of(node, nets) for node in words[1:nodes + 1]]
        renamed = [owner or node for owner, node in zip(owners, words[1:nodes + 1])]
        if letter == "R" and any(owners):
            if owners[0] != owners[1]:
                raise NetlistError(f"line {number}: resistor {words[0]} joins {words[1]} to {words[2]}, "
                                   f"another net")
            dropped["R"] += 1
            continue
        if letter == "C" and renamed[0].upper() == renamed[1].upper():
            dropped["C"] += 1
            continue
        lines.append(" ".join([words[0]] + renamed + words[nodes + 1:]))

    if ports is None:
        raise NetlistError("no .subckt line")
    if inside:
        raise NetlistError("no .ends line")
    return "\n".join(lines) + "\n", dropped


def merge_nets(text, nets, source=None):
    """text with every piece of each net in nets merged into that net.

    Resistors within a merged net are dropped, as is any capacitor left with both ends on one node.
    """
    return _merge(text, nets, source)[0]


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = _Parser(prog="python3 -m olicap.netlist", description=__doc__.splitlines()[0])
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("--net", action="append", required=True, help="net to merge, once for each net")
    parser.add_argument("--out", required=True, help="netlist to write")
    options = parser.parse_args(argv)
    try:
        text = pathlib.Path(options.source).read_text()
        merged, dropped = _merge(text, options.net, options.source)
        out = pathlib.Path(options.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(merged)
    except OSError as error:
        print(f"{parser.prog}: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except UnicodeDecodeError:
        print(f"{parser.prog}: {options.source}: not a text file", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"{parser.prog}: {options.source}: {error}", file=sys.stderr)
        return 1
    print(f"{out}: {dropped['R']} resistors and {dropped['C']} capacitors dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
