"""Transistor-level characterisation of the SAR logic: delays, settling windows, handshake and power."""

import argparse
import concurrent.futures
import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import sar_logic_netlist  # noqa: E402
import sar_logic_post as post  # noqa: E402
from tests.cases.sar_logic import bench  # noqa: E402

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech/combined/sky130.lib.spice"
CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
EXTRACTED = ROOT / "build/extracted/sar_logic.spice"

# process, supply, temperature, passives, and the comparator model's decision time
CORNERS = {
    "tt": ("tt", 1.8, 27, "typ", 0.5e-9),
    "ss_hot": ("ss", 1.62, 125, "high", 1.0e-9),
    "ff_cold": ("ff", 1.98, -40, "low", 0.35e-9),
}

# sample clock: 20 MS/s, and a long low time that lets every code finish at every corner
RATE = {"period": 50e-9, "low": 37.5e-9}
LONG = {"period": 100e-9, "low": 87.5e-9}
START = 13e-9
# D is read and the switch outputs checked this long after CLK_SAMPLE rises; at ss_hot the macro's clock tree and
# clock-to-output take 1.2 ns
SETTLE = 3e-9
INPUTS = (767, 256)
LOADS = {"cswitch": 20e-15, "cclock": 20e-15, "coutput": 5e-15}

# Edges come out within 5 ps of a run at a 20 ps step; ngspice's own step control resolves them.
STEP = 100e-12

BENCH_NODES = (["clk_sample", "comp_clk", "comp_p", "comp_n", "valid", "done", "vdd", "vss"]
               + [f"del{group}_{bit}" for group in (9, 87, 65, 40) for bit in range(3)]
               + [f"p_{side}_{k}" for side in ("up", "down") for k in range(9)]
               + [f"d_{bit}" for bit in range(10)])
SUPPLIES = {"vdd": "vdd", "vpwr": "vdd", "vss": "vss", "vgnd": "vss"}
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such command|undefined parameter|too (few|many) parameters")


class CharError(Exception):
    pass


# models and netlists

def models(corner):
    """The cards of the combined models' section for a corner, with the passive corner swapped in."""
    process, _, _, passives, _ = CORNERS[corner]
    text = MODELS.read_text()
    section = re.search(rf"(?ms)^\.lib {process}\s*$(.*?)^\.endl", text)
    if not section:
        raise CharError(f"{MODELS} has no section {process}")
    cards = []
    for line in section[1].splitlines():
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0] == ".include":
            line = f".include {MODELS.parent / words[1].strip(chr(34) + chr(39))}"
        cards.append(line)
    if passives != "typ":
        # the kit pairs its passive corners with typical transistors only, so they are swapped in here
        joined = "\n".join(cards)
        if "res_nom" not in joined:
            raise CharError(f"section {process} names no passive corner to replace")
        joined = joined.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        cards = joined.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}").splitlines()
    return cards


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _node_positions(words):
    """Indices of the node words of an element line."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        return range(1, plain[-1])
    count = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2}.get(kind)
    if count is None:
        raise CharError(f"can't read the element {words[0]!r}")
    return range(1, 1 + count)


def clean_netlist(text, top="sar_logic"):
    """The netlist with every node named as sar_logic_netlist.node does, so that ngspice can probe it; and the
    top subcircuit's ports."""
    out, ports = [], None
    for line in _joined(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        if words[0].lower() == ".subckt":
            names = [word for word in words[2:] if "=" not in word]
            cleaned = [sar_logic_netlist.node(word) for word in names]
            if words[1] == top:
                ports = cleaned
            out.append(" ".join(words[:2] + cleaned + [word for word in words[2:] if "=" in word]))
        elif words[0].startswith("."):
            out.append(line)
        else:
            for index in _node_positions(words):
                words[index] = sar_logic_netlist.node(words[index])
            out.append(" ".join(words))
    if ports is None:
        raise CharError(f"the netlist has no subcircuit {top}")
    return "\n".join(out) + "\n", ports


def decision_probes(text):
    """Inner nets of the decision registers where the netlist names them: {'above': {bit: vector}, 'below': ...,
    'taken': ...}, the last being each bit's clock, the pointer's next position or finished."""
    found = {"above": {}, "below": {}, "taken": {}}
    nodes = set(re.findall(r"[A-Za-z0-9_]+", text))
    for name, register in (("above", "high"), ("below", "low")):
        for node in nodes:
            match = re.fullmatch(rf"(?i)(?:\w*_)?(?:{name}_(\d)|decision_(\d)__{register})", node)
            if match:
                found[name][int(match[1] or match[2])] = f"xlogic.{node}".lower()
    for node in nodes:
        pointer = re.fullmatch(r"(?i)(?:\w*_)?pointer_(\d)", node)
        if pointer and int(pointer[1]) < 9:
            found["taken"][int(pointer[1]) + 1] = f"xlogic.{node}".lower()
        if re.fullmatch(r"(?i)(?:\w*_)?finished", node):
            found["taken"][0] = f"xlogic.{node}".lower()
    return found


# Supply groups of the power breakdown, by the instance that an extracted device belongs to, or by the
# output net of a kit cell in our gate-level netlist.
GROUPS = [
    ("pointer", r"x?control_(pointer_\d|even_go|odd_go|finished|start)\w*"),
    ("decisions", r"x?control_((above|below)_\d|decision_\d__(high|low|high_gate|low_gate))\w*"),
    ("output", r"x?control_d_\d\w*|d_\d"),
    ("delay", r"x?delay_\w*|lines_\w*|comp_clk"),
    ("clock_tree", r"xclkbuf_\w*"),
]
INNER = re.compile(r"(\w+?)_a_\d+_\d+$")


def _group(nodes):
    for name, pattern in GROUPS:
        if any(re.fullmatch(pattern, node, re.I) for node in nodes):
            return name
    return None


def split_supply(text):
    """The netlist with each group's devices or cells on its own supply node, fed from VDD through a 0 V source
    that measures its current; devices that name no group stay on VDD."""
    out, used = [], set()
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == "sar_logic"
        if inside and words and words[0].lower() == ".ends":
            out += [f"vsupply_{name} VDD VDD_{name} 0" for name, _ in GROUPS if name in used]
            inside = False
        elif inside and words and words[0][0].lower() == "x" and "VDD" in words:
            positions = list(_node_positions(words))
            nodes = [words[index] for index in positions]
            if words[positions[-1] + 1].startswith("sky130_fd_pr__"):
                owners = {match[1] for match in map(INNER.match, nodes) if match}
                group = _group(owners)
            else:
                group = _group(nodes[-1:])
            if group:
                used.add(group)
                words = [f"VDD_{group}" if index in positions and word == "VDD" else word
                         for index, word in enumerate(words)]
                line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n", [name for name, _ in GROUPS if name in used]


def instance(ports):
    row = []
    for port in ports:
        name = SUPPLIES.get(port.lower(), port.lower())
        if name not in BENCH_NODES:
            raise CharError(f"port {port} of sar_logic has no node in the bench")
        row.append(name)
    missing = set(BENCH_NODES) - set(row)
    if missing:
        raise CharError(f"sar_logic has no port for {sorted(missing)}")
    return f"xlogic {' '.join(row)} sar_logic"


def _ports(header):
    """Port bits of a header that vlnggen wrote, VL_DATA(size, name, msb, lsb), most significant bit first."""
    bits = []
    for name, high, low in re.findall(r"VL_DATA\(\s*\d+\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)", header):
        high, low = int(high), int(low)
        bits += [name] if high == low == 0 else [f"{name}_{index}" for index in range(high, low - 1, -1)]
    return bits


def cosim(folder):
    """sar_control as a d_cosim model built by vlnggen beside sar_delay's gate-level netlist, in a subcircuit
    with the ports of sar_logic."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(folder / "sar_control_obj_dir", ignore_errors=True)
    (folder / "sar_control.so").unlink(missing_ok=True)
    # sar_control instantiates kit cells (its window gates), so their functional models go in beside it
    source = ROOT / "rtl/sar_control.v"
    models = bench.kit_models([source], folder / "kit_cells.v")
    command = ["/usr/bin/time", "-v", "-o", "vlnggen.time", "ngspice", "vlnggen", "--", "-DUNIT_DELAY=", str(source)]
    command += [str(models)] if models else []
    with open(folder / "vlnggen.log", "w") as log:
        subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    library = folder / "sar_control.so"
    headers = folder / "sar_control_obj_dir"
    if not library.exists():
        raise CharError(f"vlnggen made no sar_control.so; see {folder / 'vlnggen.log'}")
    inputs = _ports((headers / "inputs.h").read_text())
    outputs = _ports((headers / "outputs.h").read_text())
    if (headers / "inouts.h").read_text().count("VL_DATA"):
        raise CharError("sar_control has inout ports, which this wrapper does not bridge")

    verilog = sar_logic_netlist.synthesise("sar_delay", folder / "gates")
    delay_text = sar_logic_netlist.to_spice(verilog.read_text(), sar_logic_netlist.cell_ports(CELLS.read_text()), "sar_delay")
    delay_ports = delay_text.splitlines()[0].split()[2:]

    ports = [node for node in BENCH_NODES if node not in ("vdd", "vss")]
    inner = {"converting", "start", "even_go", "odd_go", *(f"{line}_code_{bit}" for line in ("even", "odd") for bit in range(3))}
    unknown = [bit for bit in inputs + outputs if bit.lower() not in set(ports) | inner]
    if unknown:
        raise CharError(f"sar_control has ports that the wrapper does not know: {unknown}")
    lines = [f".subckt sar_logic {' '.join(ports)} vdd vss",
             f"ainputs [{' '.join(bit.lower() for bit in inputs)}] [{' '.join(f'{bit.lower()}_d' for bit in inputs)}] to_digital",
             f"acontrol [{' '.join(f'{bit.lower()}_d' for bit in inputs)}] [{' '.join(f'{bit.lower()}_q' for bit in outputs)}] control",
             f"aoutputs [{' '.join(f'{bit.lower()}_q' for bit in outputs)}] [{' '.join(bit.lower() for bit in outputs)}] to_analog",
             f"xdelay {' '.join(port.lower() for port in delay_ports)} sar_delay",
             f".model control d_cosim simulation=\"{library}\" delay=1e-12",
             ".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-15 fall_delay=1e-15)",
             ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
             ".ends sar_logic"]
    return delay_text + "\n".join(lines) + "\n"


def prepare(netlist, folder):
    """Gate-level netlist from our synthesis, the d_cosim model of sar_control beside sar_delay's gates, or a given
    (extracted) netlist; returns the lines to include, the instance line, the probes and the netlist's identity."""
    folder.mkdir(parents=True, exist_ok=True)
    includes = [str(CELLS)]
    if netlist == "gates":
        verilog = sar_logic_netlist.synthesise("sar_logic", folder / "gates")
        source_text = sar_logic_netlist.to_spice(verilog.read_text(), sar_logic_netlist.cell_ports(CELLS.read_text()),
                                                 "sar_logic")
        source = "gate level from benches/sar_logic_netlist.py"
    elif netlist == "cosim":
        source_text = cosim(folder / "cosim")
        source = "sar_control as d_cosim (vlnggen), sar_delay at gate level from benches/sar_logic_netlist.py"
    else:
        path = pathlib.Path(netlist)
        try:
            source_text = path.read_text()
        except OSError as error:
            raise CharError(f"can't read the netlist {path}: {error}") from None
        source = str(path.relative_to(ROOT) if path.is_absolute() and ROOT in path.parents else path)
        includes = []
    if netlist == "cosim":
        text = source_text
        ports = re.search(r"(?m)^\.subckt sar_logic (.*)$", text)[1].split()
    else:
        text, ports = clean_netlist(source_text)
    text, supplies = split_supply(text)
    target = folder / "sar_logic.spice"
    target.write_text(text)
    digest = hashlib.sha256(source_text.encode()).hexdigest()[:12]
    return {"includes": includes + [str(target)], "instance": instance(ports), "probes": decision_probes(text),
            "supplies": supplies, "netlist": f"{source}, sha256 {digest}"}


# runs

def plan(kinds=("delay", "rate", "power")):
    """Delay runs convert with a long low time, so every decision is made and checked at every corner and code;
    rate runs convert at 20 MS/s at ss_hot, where the time a decision takes matters most."""
    runs = []
    if "delay" in kinds:
        for corner in CORNERS:
            for code in (0, 3, 7):
                runs.append({"name": f"delay_{corner}_code{code}", "kind": "delay", "corner": corner, "code": code,
                             "clock": LONG, "conversions": 2, "power": None})
    if "rate" in kinds:
        for code in (0, 3):
            runs.append({"name": f"rate_ss_hot_code{code}", "kind": "rate", "corner": "ss_hot", "code": code,
                         "clock": RATE, "conversions": 3, "power": None})
    if "power" in kinds:
        for code in (0, 3, 7):
            runs.append({"name": f"power_tt_code{code}", "kind": "power", "corner": "tt", "code": code,
                         "clock": RATE, "conversions": 3, "power": (1, 2)})
    return runs


def deck(run, netlist):
    process, vdd, temp, _, decide = CORNERS[run["corner"]]
    clock = run["clock"]
    stop = START + (run["conversions"] - 1) * clock["period"] + clock["low"] + SETTLE + 1e-9
    if run["power"]:
        stop = max(stop, START + (run["power"][0] + run["power"][1]) * clock["period"] + 1e-9)
    parameters = {"vdd": vdd, "tstart": START, "tperiod": clock["period"], "tlow": clock["low"], "tedge": 50e-12,
                  "tdecide": decide, "vin_a": post.centre_of(INPUTS[0]), "vin_b": post.centre_of(INPUTS[1]),
                  **{f"del{group}": run["code"] for group in (9, 87, 65, 40)}, **LOADS}
    vectors = (["clk_sample", "comp_clk", "valid", "comp_p", "comp_n", "done"]
               + [f"p_{side}_{k}" for side in ("down", "up") for k in range(9)] + [f"d_{bit}" for bit in range(10)]
               + sorted(net for nets in netlist["probes"].values() for net in nets.values()))
    saved = " ".join([*(f"v({name})" for name in vectors), "i(vvdd)",
                      *(f"i(v.xlogic.vsupply_{name})" for name in netlist.get("supplies", []))])
    body = (ROOT / "benches/sar_logic.sp").read_text().splitlines()
    lines = [f"* sar_logic bench, {run['name']}: {process}, {vdd} V, {temp} C, codes {run['code']}, {netlist['netlist']}",
             *models(run["corner"]), f".temp {temp}", *(f".param {name}={value:.6g}" for name, value in parameters.items()),
             *(f".include {path}" for path in netlist["includes"]), netlist["instance"],
             *[line for line in body[1:] if line.strip().lower() != ".end"],
             ".option klu", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"save {saved}",
             f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}", f"wrdata table.txt {saved}", *checks(vdd), ".endc", ".end"]
    setting = {"run": run, "commit": netlist.get("commit", ""), "netlist": netlist["netlist"],
               "vdd": vdd, "codes": list(INPUTS), "tperiod": clock["period"], "conversions": run["conversions"], "settle": SETTLE,
               "power": run["power"], "supplies": netlist.get("supplies", []), "probes": {name: {str(bit): net for bit, net in nets.items()}
                                                 for name, nets in netlist["probes"].items()}}
    return "\n".join(lines) + "\n", setting


def checks(vdd):
    """ngspice's own measures of bit 9 in the first conversion, which the post script's figures must match."""
    switch = f"p_down_8" if post.expected_decisions(post.centre_of(INPUTS[0]))[0] else "p_up_8"
    level = f"val={vdd / 2:g}"
    return [f"meas tran check_delay9 trig v(valid) {level} rise=1 targ v(comp_clk) {level} rise=2",
            f"meas tran check_window9 trig v({switch}) {level} rise=1 targ v(comp_clk) {level} rise=2"]


def resources(text):
    """Wall time and CPU time (user and system) in seconds, and peak memory in MB, from /usr/bin/time -v."""
    wall = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)", text)
    user = re.search(r"User time \(seconds\): (\S+)", text)
    system = re.search(r"System time \(seconds\): (\S+)", text)
    memory = re.search(r"Maximum resident set size \(kbytes\): (\d+)", text)
    if not (wall and user and system and memory):
        raise CharError("the time report lacks the wall time, the CPU times or the peak memory")
    seconds = 0.0
    for part in wall[1].split(":"):
        seconds = seconds * 60 + float(part)
    return seconds, float(user[1]) + float(system[1]), int(memory[1]) / 1024


def execute(run, netlist, folder):
    folder = folder / run["name"]
    folder.mkdir(parents=True, exist_ok=True)
    text, setting = deck(run, netlist)
    (folder / "deck.sp").write_text(text)
    (folder / "run.json").write_text(json.dumps(setting, indent=1))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    for stale in ("table.txt", "result.json", "time.txt"):
        (folder / stale).unlink(missing_ok=True)
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    with open(folder / "run.log", "w") as log:
        subprocess.run(["/usr/bin/time", "-v", "-o", "time.txt", "ngspice", "-b", "deck.sp"], cwd=folder,
                       stdout=log, stderr=subprocess.STDOUT, env=environment, timeout=3600)
    return collect(folder)


def collect(folder):
    """The result of a run that has been simulated, from the files in its folder."""
    name = folder.name
    try:
        setting = json.loads((folder / "run.json").read_text())
        log_text = (folder / "run.log").read_text()
        timing = (folder / "time.txt").read_text()
    except (OSError, ValueError) as error:
        raise CharError(f"{name}: can't read the run: {error}") from None
    found = [line.strip() for line in log_text.splitlines() if ERROR.search(line)]
    status = re.search(r"Exit status: (\d+)", timing)
    if found or not status or status[1] != "0":
        raise CharError(f"{name}: ngspice failed (exit status {status[1] if status else 'unknown'}): {found[:3]}")
    seconds, cpu, megabytes = resources(timing)
    try:
        table = post.read_table((folder / "table.txt").read_text())
    except OSError as error:
        raise CharError(f"{name}: no waveform table: {error}") from None
    result = post.analyse(table, setting)
    result["errors"] += post.crosscheck(result, post.measures(log_text, ("check_delay9", "check_window9")))
    result |= {"run": setting["run"], "seconds": seconds, "cpu": cpu, "megabytes": megabytes}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


# report

def identity():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "rtl", "benches/sar_logic.sp", "benches/sar_logic_char.py",
                              "benches/sar_logic_post.py", "benches/sar_logic_netlist.py"],
                             cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    return commit + (f" with changes in {', '.join(changed)}" if changed else "")


def _ns(pair, least=False):
    if pair is None:
        return "-"
    low, high = (f"{value * 1e9:.2f}" for value in pair)
    return low if least or low == high else f"{low} to {high}"


def report(results, settings):
    netlists = {setting["netlist"] for setting in settings}
    commits = {setting["commit"] for setting in settings}
    if len(netlists) != 1 or len(commits) != 1:
        raise CharError(f"the runs come from more than one netlist or commit: {sorted(netlists | commits)}")
    by_name = {result["run"]["name"]: result for result in results}
    lines = ["# SAR logic characterisation", "",
             f"Written by benches/sar_logic_char.py from runs at commit {commits.pop()}, netlist {netlists.pop()}.",
             "Decks: benches/sar_logic.sp with the models of libs.tech/combined. "
             f"Loads: P_UP and P_DOWN {LOADS['cswitch'] * 1e15:g} fF, COMP_CLK {LOADS['cclock'] * 1e15:g} fF, "
             f"D and DONE {LOADS['coutput'] * 1e15:g} fF. Comparator model decision time: "
             + ", ".join(f"{corner} {values[4] * 1e9:g} ns" for corner, values in CORNERS.items()) + ".", ""]
    delay_runs = [result for result in results if result["run"]["kind"] == "delay"]
    if delay_runs:
        codes = sorted({result["run"]["code"] for result in delay_runs})
        for title, key, least in (("Delay from VALID rising to the next COMP_CLK rising (ns)", "delay", False),
                                  ("Settling window from P_UP or P_DOWN rising to the next COMP_CLK rising, least (ns)",
                                   "window", True)):
            lines += [f"## {title}", "", "| group | code | " + " | ".join(CORNERS) + " |",
                      "|---|---|" + "---|" * len(CORNERS)]
            for group in post.GROUPS:
                for code in codes:
                    cells = [_ns(by_name[f"delay_{corner}_code{code}"]["figures"][group][key], least)
                             if f"delay_{corner}_code{code}" in by_name else "-" for corner in CORNERS]
                    lines.append(f"| {group} | {code} | " + " | ".join(cells) + " |")
            lines.append("")
        lines += ["## Fixed part of the loop after VALID rising, and the decision registers' hold margin (ns)", "",
                  "| corner | code | register clocked | decision stored | COMP_CLK falling | P_UP or P_DOWN rising "
                  "| hold margin, least |", "|---|---|---|---|---|---|---|"]
        for result in delay_runs:
            loop = result["figures"]["loop"]
            lines.append(f"| {result['run']['corner']} | {result['run']['code']} | {_ns(loop.get('clock'))} | "
                         f"{_ns(loop['stored'])} | {_ns(loop['fall'])} | {_ns(loop['switch'])} | "
                         f"{_ns(loop.get('hold'), least=True)} |")
        lines.append("")
    lines += ["## Conversions", "", "| run | corner | code | clock | conversions read | errors |", "|---|---|---|---|---|---|"]
    for result in results:
        run = result["run"]
        read = ", ".join(f"{found['code']} as {found['read']}" for found in result["conversions"])
        clock = f"{run['clock']['period'] * 1e9:g} ns, low {run['clock']['low'] * 1e9:g} ns"
        lines.append(f"| {run['name']} | {run['corner']} | {run['code']} | {clock} | {read} | "
                     f"{len(result['errors'])} |")
    lines.append("")
    power = [result for result in results if "power_w" in result["figures"]]
    if power:
        groups = [name for name, _ in GROUPS if any(name in result["figures"]["power_by_group_w"] for result in power)]
        lines += ["## Supply power at 20 MS/s, tt, over the two periods after the first (uW)", "",
                  "| " + " | ".join(["code", "total", *groups, "rest"]) + " |", "|---" * (len(groups) + 3) + "|"]
        for result in power:
            figures = result["figures"]
            by_group = figures["power_by_group_w"]
            rest = figures["power_w"] - sum(by_group.values())
            cells = [str(result["run"]["code"]), f"{figures['power_w'] * 1e6:.1f}",
                     *(f"{by_group[name] * 1e6:.1f}" if name in by_group else "-" for name in groups), f"{rest * 1e6:.1f}"]
            lines.append("| " + " | ".join(cells) + " |")
        lines += ["", "Groups: the supply of each group's devices, measured through its own 0 V source. Rest: devices and "
                  "wiring capacitance that no group names.", ""]
    if delay_runs:
        lines += ["## Supply power at the operating point before the first conversion, code 3 (uW)", "",
                  "| " + " | ".join(CORNERS) + " |", "|---" * len(CORNERS) + "|"]
        lines.append("| " + " | ".join(f"{by_name[f'delay_{corner}_code3']['figures']['static_w'] * 1e6:.3f}"
                                       if f"delay_{corner}_code3" in by_name else "-" for corner in CORNERS) + " |")
        lines.append("")
    lines += ["## Run time and memory (one ngspice thread each)", "",
              "| run | wall time (s) | CPU time (s) | peak memory (MB) |", "|---|---|---|---|"]
    lines += [f"| {result['run']['name']} | {result['seconds']:.1f} | {result['cpu']:.1f} | {result['megabytes']:.0f} |"
              for result in results]
    errors = [f"- {result['run']['name']}: {error}" for result in results for error in result["errors"]]
    if errors:
        lines += ["", "## Errors", "", *errors]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="gates",
                        help="'gates' for our own synthesis, 'cosim' for sar_control as a d_cosim model beside sar_delay's gates, "
                             "'extracted' for build/extracted/sar_logic.spice, or a path")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", nargs="*", default=["delay", "rate", "power"])
    parser.add_argument("--runs", nargs="*", help="run names to keep (default: every run of the kinds chosen)")
    parser.add_argument("--out", default=str(ROOT / "build/char"))
    parser.add_argument("--report", action="store_true", help="analyse the runs already in --out again, simulating nothing")
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(arguments.out).resolve()
    try:
        runs = [run for run in plan(arguments.only) if not arguments.runs or run["name"] in arguments.runs]
        if not runs:
            raise CharError("no run chosen")
        if arguments.report:
            results = [collect(folder / "runs" / run["name"]) for run in runs]
        else:
            netlist = prepare(str(EXTRACTED) if arguments.netlist == "extracted" else arguments.netlist, folder / "netlist")
            netlist["commit"] = identity()
            with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
                results = list(pool.map(lambda run: execute(run, netlist, folder / "runs"), runs))
        text = report(results, [json.loads((folder / "runs" / run["name"] / "run.json").read_text()) for run in runs])
    except (CharError, post.BenchError, sar_logic_netlist.NetlistError) as error:
        print(f"sar_logic_char: {error}", file=sys.stderr)
        return 1
    (folder / "sar_logic_char.md").write_text(text)
    print(text)
    return 1 if any(result["errors"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
