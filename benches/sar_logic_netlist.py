"""Gate-level SPICE netlist of the SAR logic, or of sar_delay alone, from our own Yosys synthesis."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIBERTY = PDK / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SOURCES = {"sar_logic": ["sar_logic.v", "sar_control.v", "sar_delay.v"], "sar_delay": ["sar_delay.v"]}

# the flow's platform keeps the low-power and probe cells out of synthesis
DONT_USE = "-dont_use *lpflow* -dont_use *probe*"

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def synthesis_script(top, verilog_out):
    sources = " ".join(str(ROOT / "rtl" / name) for name in SOURCES[top])
    return "\n".join([
        f"read_liberty -lib {LIBERTY}",
        f"read_verilog {sources}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {LIBERTY} {DONT_USE}",
        f"abc -liberty {LIBERTY} {DONT_USE}",
        "opt_clean -purge",
        f"stat -liberty {LIBERTY}",
        f"write_verilog -noattr {verilog_out}",
    ]) + "\n"


def node(name):
    """A SPICE node for a Verilog net or port: P_UP[3] becomes P_UP_3, control.above[9] control_above_9."""
    name = name.strip().lstrip("\\").replace(" ", "")
    cleaned = re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")
    if not cleaned:
        raise NetlistError(f"net {name!r} has no usable name")
    return cleaned


def cell_ports(text):
    return {match[1]: match[2].split() for match in re.finditer(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", text)}


class Union:
    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, keep, other):
        self.parent[self.find(other)] = self.find(keep)


def _bits(declaration):
    """(name, [bit names]) of 'input [2:0] DEL9;' or 'output COMP_CLK;'."""
    match = re.fullmatch(r"(?:\[(\d+):(\d+)\]\s*)?(\S+)", declaration.strip())
    if not match:
        raise NetlistError(f"can't read the port declaration {declaration!r}")
    if match[1] is None:
        return match[3], [match[3]]
    high, low = int(match[1]), int(match[2])
    step = -1 if high >= low else 1
    return match[3], [f"{match[3]}[{index}]" for index in range(high, low + step, step)]


def to_spice(verilog, ports_of, top):
    """The subcircuit of a flat Yosys netlist: ports in the module's order (bits from high to low), then VDD and VSS."""
    module = re.search(rf"(?s)\bmodule\s+{re.escape(top)}\s*\((.*?)\);(.*?)\bendmodule", verilog)
    if not module:
        raise NetlistError(f"no module {top} in the netlist")
    order = [name.strip() for name in module[1].split(",")]
    body = re.sub(r"/\*.*?\*/", "", module[2], flags=re.S)

    directions = {}
    for kind, declaration in re.findall(r"\b(input|output)\s+([^;]+);", body):
        name, bits = _bits(declaration)
        directions[name] = bits
    missing = [name for name in order if name not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {missing}")
    ports = [bit for name in order for bit in directions[name]]

    nets = Union()
    constants = {"1'h0": "VSS", "1'h1": "VDD", "1'b0": "VSS", "1'b1": "VDD"}
    for left, right in re.findall(r"\bassign\s+(.+?)\s*=\s*(.+?)\s*;", body):
        left, right = left.replace(" ", ""), right.replace(" ", "")
        if right in constants:
            nets.join(constants[right], left)
        elif left in ports:
            nets.join(left, right)
        else:
            nets.join(right, left)
    for port in ports:
        if nets.find(port) != port and nets.find(port) in ports:
            raise NetlistError(f"ports {port} and {nets.find(port)} are one net; SPICE can't join two ports")

    lines = [f".subckt {top} {' '.join(node(port) for port in ports)} VDD VSS"]
    instances = re.findall(r"(?s)\b(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\)\s*;", body)
    if not instances:
        raise NetlistError(f"module {top} holds no kit cell")
    for number, (cell, name, pins) in enumerate(instances):
        if cell not in ports_of:
            raise NetlistError(f"cell {cell} has no subcircuit in the kit's library")
        connected = {pin: net.replace(" ", "") for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins)}
        row = []
        for pin in ports_of[cell]:
            if pin in SUPPLY_PINS:
                row.append(SUPPLY_PINS[pin])
            elif connected.get(pin):
                net = constants.get(connected[pin], connected[pin])
                row.append(node(nets.find(net)))
            else:
                row.append(f"open_{number}_{pin}")
        lines.append(f"x{node(name)} {' '.join(row)} {cell}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def synthesise(top, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{top}.v"
    (folder / f"{top}.ys").write_text(synthesis_script(top, verilog))
    done = subprocess.run(["yosys", "-q", "-l", str(folder / f"{top}.yosys.log"), str(folder / f"{top}.ys")],
                          capture_output=True, text=True)
    if done.returncode:
        raise NetlistError(f"yosys failed on {top}: {(done.stderr or done.stdout).strip()[-400:]}")
    return verilog


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", choices=sorted(SOURCES), default="sar_logic")
    parser.add_argument("--out", default="build/char/gates")
    arguments = parser.parse_args(argv)
    try:
        verilog = synthesise(arguments.top, arguments.out)
        text = to_spice(verilog.read_text(), cell_ports(CELLS.read_text()), arguments.top)
    except (NetlistError, OSError) as error:
        print(f"sar_logic_netlist: {error}", file=sys.stderr)
        return 1
    spice = pathlib.Path(arguments.out) / f"{arguments.top}.spice"
    spice.write_text(f"* {arguments.top}, gate level, written by benches/sar_logic_netlist.py from rtl/\n{text}")
    print(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
