"""Input-referred offset sigma of sar_comparator from the kit's mismatch parameters and Pelgrom's law."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import runpy
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "comparator.sp"
WORK = ROOT / "build" / "comparator_pelgrom"
offset = runpy.run_path(str(ROOT / "benches" / "comparator_offset.py"))

# kit files, below PDK_ROOT
REFERENCE = "sky130A/libs.ref/sky130_fd_pr/spice"
COMBINED = "sky130A/libs.tech/combined/sky130.lib.spice"
COMBINED_FETS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
COMBINED_GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
# The combined models, which sign-off uses, vary delvto alone. The weights of voff, toxe and nfactor
# are measured in the binned library, whose cards vary those too.
BINNED = "sky130A/libs.tech/ngspice/sky130.lib.spice"

KINDS = ("nfet", "pfet")
MISMATCH = ("vth0", "voff", "toxe", "nfactor")
# steps of the one-device decks: voff in V, toxe relative, nfactor absolute
STEP = {"gate": 1e-3, "vth0": 1e-3, "voff": 1e-3, "toxe": 1e-3, "nfactor": 0.01}

VDD = 1.8
TEMPERATURE = 27
SHIFT = 5e-3
STEPS = 18
# the second stage's bias is read where its drains pass a quarter of the supply
TURN = 0.25
# the nfet's bias is read this long after CLK rises
SETTLE = 100e-12
INPUT_DRAIN = 1.55
INPUT_LIMIT = 0.05
SMALL_TERM = 0.10

# the start-up settings of signoff's own ngspice runs
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
DEVICE = re.compile(r"^X(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_01v8((?:\s+\w+=\S+)*)\s*$", re.I)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Undefined parameter|Unable to open|unknown parameter|Too (few|many) parameters", re.M)


class PelgromError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str
    width: float
    length: float
    fingers: int

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclasses.dataclass(frozen=True)
class Pair:
    p: Device
    n: Device

    @property
    def name(self):
        return f"{self.p.name}/{self.n.name}"


# kit files

def cards(text):
    """The statements of a SPICE text, continuation lines joined and comment lines dropped."""
    found = []
    for line in text.splitlines():
        stripped = line.split(";", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise PelgromError(f"a continuation line opens the text: {line!r}")
            found[-1] += " " + stripped[1:]
        else:
            found.append(stripped)
    return found


def parameters(text):
    """The numeric values of a text's .param statements, by lower-case name."""
    found = {}
    for card in cards(text):
        if not card.lower().startswith(".param"):
            continue
        for name, value in ASSIGNMENT.findall(card[len(".param"):]):
            if re.fullmatch(NUMBER, value):
                found[name.lower()] = float(value)
    return found


def slopes(text, kind, where):
    """The mismatch slopes of one device kind, by short name (vth0_slope, vth0_slope1, ...)."""
    prefix = f"sky130_fd_pr__{kind}_01v8__"
    found = {name[len(prefix):]: value for name, value in parameters(text).items()
             if name.startswith(prefix) and "_slope" in name}
    missing = [f"{prefix}{name}_slope" for name in MISMATCH if f"{name}_slope" not in found]
    if missing:
        raise PelgromError(f"{where} gives no {', '.join(missing)}")
    return found


@dataclasses.dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float
    slope: dict     # mismatch parameter -> short slope name, or None where the bin has no mismatch term
    value: dict     # mismatch parameter -> nominal value, or None where the card gives none


def bins(text, kind, where):
    """The model cards of a binned file, each with its bounds in m and the slopes its mismatch terms use."""
    found = []
    for card in cards(text):
        words = card.split()
        if words[0].lower() != ".model":
            continue
        values = {name.lower(): value for name, value in ASSIGNMENT.findall(card)}
        try:
            bounds = [float(values[name]) for name in ("lmin", "lmax", "wmin", "wmax")]
        except (KeyError, ValueError):
            raise PelgromError(f"{where}: model {words[1]} has no numeric lmin, lmax, wmin and wmax") from None
        slope, value = {}, {}
        for name in MISMATCH:
            expression = values.get(name, "").lower()
            match = re.search(rf"sky130_fd_pr__{kind}_01v8__(\w+?_slope\d*)\b", expression)
            if "agauss" in expression and not match:
                raise PelgromError(f"{where}: model {words[1]} varies {name} by no slope this script reads")
            slope[name] = match[1] if match else None
            leading = re.match(rf"\{{?\s*({NUMBER})", expression)
            value[name] = float(leading[1]) if leading else None
        found.append(Bin(words[1], *bounds, slope, value))
    if not found:
        raise PelgromError(f"{where} holds no model card")
    return found


def find_bin(cards_, device):
    """The one bin whose bounds hold the device's length and finger width (lower bound inclusive)."""
    length, finger = round(device.length * 1e3, 3), round(device.width / device.fingers * 1e3, 3)
    hits = [card for card in cards_ if round(card.lmin * 1e9, 3) <= length < round(card.lmax * 1e9, 3)
            and round(card.wmin * 1e9, 3) <= finger < round(card.wmax * 1e9, 3)]
    if len(hits) != 1:
        raise PelgromError(f"{len(hits)} bins hold {device.name} (L {device.length:g} um, finger W {finger / 1e3:g} um)")
    return hits[0]


def subcircuit(text, name, where):
    """The statements of one .subckt of a model file."""
    body, inside = [], False
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(card)
    raise PelgromError(f"{where} holds no complete subcircuit {name}")


def evaluate(expression, names):
    """A SPICE parameter expression of numbers, names, + - * / and sqrt, with AGAUSS(...) read as the name agauss."""
    text = re.sub(r"agauss\s*\([^()]*\)", "agauss", expression.strip().strip("{}'").lower())
    if re.search(r"[^\w\s.+\-*/()]", text):
        raise PelgromError(f"the expression {expression!r} holds an operator this script can't evaluate")
    unknown = set(re.findall(r"(?<![\w.])[a-z_]\w*", text)) - set(names) - {"sqrt"}
    if unknown:
        raise PelgromError(f"the expression {expression!r} names {', '.join(sorted(unknown))}, which is not given")
    return eval(text, {"__builtins__": {}}, {"sqrt": math.sqrt, **names})


def combined_sigma(body, kind, globals_, device):
    """Sigma in V of one device's delvto in the combined models.

    The subcircuit's one AGAUSS draw enters delvto, through swx_vth or directly. Its coefficient is the
    difference of delvto at draws of 1 and 0. That is computed twice, with every other kit name at two
    different values, so that a name scaling the draw shows up as a disagreement."""
    local, instance, draws = {}, None, 0
    for card in body:
        word = card.split()[0].lower()
        assignments = {name.lower(): value for name, value in ASSIGNMENT.findall(card if word != ".param" else card[6:])}
        if word == ".param":
            local.update(assignments)
            allowed = {"swx_vth"}
        elif word.startswith("m"):
            if instance is not None:
                raise PelgromError(f"the combined {kind} subcircuit holds two devices")
            instance = assignments
            allowed = {"delvto"}
        elif word == ".model":
            allowed = set()
        else:
            raise PelgromError(f"the combined {kind} subcircuit holds a statement this script can't read: {card[:80]!r}")
        varied = {name for name, value in assignments.items() if "agauss" in value.lower()}
        if varied - allowed:
            raise PelgromError(f"the combined {kind} subcircuit varies {', '.join(sorted(varied - allowed))}, "
                               "which this estimate leaves out")
        draws += card.lower().count("agauss")
    if instance is None or "delvto" not in instance:
        raise PelgromError(f"the combined {kind} subcircuit sets no delvto")
    if draws != 1:
        raise PelgromError(f"the combined {kind} subcircuit draws {draws} times where one delvto draw is expected")

    sizes = {"l": device.length, "w": device.width, "nf": device.fingers, "mult": 1.0}
    switches = {"mc_mm_switch": 1.0, "mismatch_factor": 1.0}
    names = set(re.findall(r"(?<![\w.])[a-z_]\w*", (instance["delvto"] + local.get("swx_vth", "")).lower()))
    constants = sorted(names - set(sizes) - set(switches) - set(globals_) - {"sqrt", "agauss", "swx_vth"})
    results = []
    for filler in (0.0, 0.01):
        values = {**{name: filler for name in constants}, **globals_, **sizes, **switches}
        ends = []
        for draw in (1.0, 0.0):
            values["agauss"] = draw
            if "swx_vth" in local:
                values["swx_vth"] = evaluate(local["swx_vth"], values)
            ends.append(evaluate(instance["delvto"], values))
        results.append(ends[0] - ends[1])
    if not math.isclose(results[0], results[1], rel_tol=1e-9, abs_tol=1e-15):
        raise PelgromError(f"the combined {kind} delvto draw is scaled by one of {', '.join(constants)}")
    if not results[0] > 0:
        raise PelgromError(f"the combined {kind} delvto draw has a coefficient of {results[0]:g} V")
    return results[0]


def fingers_sigma(body, kind, globals_, device):
    """Sigma in V of a device's mean delvto when each finger draws its own, as in the extracted netlist.

    That differs from one draw for the device where the kit scales the draw by the instance's width."""
    finger = dataclasses.replace(device, width=device.width / device.fingers, fingers=1)
    return combined_sigma(body, kind, globals_, finger) / math.sqrt(device.fingers)


# schematic

def read_schematic(text):
    """The subcircuit's name and its devices by name (without the X)."""
    name, devices, ended = None, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        if words[0].lower() == ".subckt":
            if name is not None or len(words) < 2:
                raise PelgromError(f"schematic line {number} opens a second or unnamed subcircuit: {line!r}")
            name = words[1]
            continue
        if words[0].lower() == ".ends":
            ended = True
            continue
        match = DEVICE.match(stripped)
        if name is None or ended or not match:
            raise PelgromError(f"schematic line {number} is no device of the subcircuit: {line!r}")
        sizes = {key.lower(): value for key, value in (word.split("=", 1) for word in match[7].split())}
        if set(sizes) != {"w", "l", "nf"}:
            raise PelgromError(f"schematic line {number} gives {', '.join(sorted(sizes))} where w, l and nf are read: {line!r}")
        try:
            width, length, fingers = float(sizes["w"]), float(sizes["l"]), int(sizes["nf"])
        except ValueError:
            raise PelgromError(f"schematic line {number} has a size that is no number: {line!r}") from None
        if min(width, length, fingers) <= 0:
            raise PelgromError(f"schematic line {number} has a size that is not positive: {line!r}")
        device = Device(match[1].upper(), *(net.upper() for net in match.groups()[1:5]), match[6].lower(), width, length, fingers)
        if device.name in devices:
            raise PelgromError(f"schematic line {number} repeats {device.name}")
        devices[device.name] = device
    if name is None or not ended:
        raise PelgromError("the schematic holds no complete subcircuit")
    if not devices:
        raise PelgromError("the schematic's subcircuit holds no device")
    return name, devices


SIDES = (("P", "N"), ("A", "B"))


def mirror(nets):
    """Each net's counterpart on the other half: names that differ only in a last P/N or A/B."""
    found = {}
    for net in nets:
        for first, second in SIDES:
            if net.endswith(first) and net[:-1] + second in nets:
                found[net], found[net[:-1] + second] = net[:-1] + second, net
    return found


def pairs(devices):
    """The mirrored pairs, their P (or A) device first, and the devices of no pair."""
    nets = {net for device in devices.values() for net in device.nets}
    other = mirror(nets)
    found, paired = [], set()
    for name, device in sorted(devices.items()):
        for first, second in SIDES:
            twin = devices.get(name[:-1] + second)
            if not name.endswith(first) or twin is None or twin.kind != device.kind:
                continue
            if tuple(other.get(net, net) for net in device.nets) != twin.nets:
                raise PelgromError(f"{name} and {twin.name} are named as a pair but not wired as mirror images")
            if (device.width, device.length, device.fingers) != (twin.width, twin.length, twin.fingers):
                raise PelgromError(f"{name} and {twin.name} are a pair of unequal sizes")
            found.append(Pair(device, twin))
            paired |= {name, twin.name}
    return found, sorted(set(devices) - paired)


def shift_gate(text, name, shift=SHIFT):
    """The schematic with one device's gate behind a series source, so that the gate sits shift below its net.

    The kit adds its mismatch draw to the signed vth0 (delvto in the combined models), and a rise of
    it acts as a fall of the gate for both kinds: an nfet turns weaker and a pfet, whose vth0 is
    negative, stronger. The one-device decks check that sign."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.split() and line.split()[0].upper() == f"X{name.upper()}"]
    if len(hits) != 1:
        raise PelgromError(f"the schematic holds {len(hits)} lines of device {name}")
    index = hits[0]
    words = lines[index].split()
    gate = words[2]
    shifted = f"{gate}_SHIFT"
    if re.search(rf"(?i)(?<!\S){re.escape(shifted)}(?!\S)", text) or re.search(r"(?im)^\s*VSHIFT\s", text):
        raise PelgromError(f"the schematic already uses {shifted} or VSHIFT")
    words[2] = shifted
    lines[index] = " ".join(words)
    lines.insert(index + 1, f"VSHIFT {gate} {shifted} {shift * 1e3:g}m")
    return "\n".join(lines) + "\n"


# decks

HEAD = "* comparator_pelgrom: written by benches/comparator_pelgrom.py"


def bench_deck(bench, models, schematic, steps=STEPS, control=()):
    """The offset bench on a schematic of our own, with lines added at the start of its control block."""
    lines = bench.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    step_lines = [index for index, line in enumerate(lines) if re.fullmatch(r"let steps = \d+", line.strip())]
    if len(starts) != 1 or len(step_lines) != 1:
        raise PelgromError("the offset bench has no single .control block with a single `let steps = N` line")
    if not any(re.match(r"(?i)^xdut\s.*\ssar_comparator\s*$", line.strip()) for line in lines):
        raise PelgromError("the offset bench places no xdut of sar_comparator")
    lines[step_lines[0]] = f"let steps = {steps}"
    lines[starts[0] + 1:starts[0] + 1] = list(control)
    return "\n".join([HEAD, f".lib {models} tt", f".temp {TEMPERATURE}", f".include {schematic}", *lines]) + "\n"


def circuit(bench):
    """The offset bench without its control block, for a deck of our own."""
    lines = bench.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise PelgromError("the offset bench has no single .control block")
    return lines[:starts[0]]


def bias_deck(bench, models, schematic, tail, gate, drain):
    """One transient at zero input that prints the node voltages the one-device decks are biased at."""
    control = [
        ".control",
        "tran 10p 8n",
        f"meas tran edge when v(clk)={VDD / 2:g} rise=2",
        f"let sample = edge + {SETTLE:g}",
        f"meas tran tail find v(xdut.{tail.lower()}) at=$&sample",
        f"meas tran turn when v(xdut.{drain.lower()})={TURN * VDD:g} rise=2",
        f"meas tran second_gate find v(xdut.{gate.lower()}) at=$&turn",
        f"meas tran second_drain find v(xdut.{drain.lower()}) at=$&turn",
        *[f'echo "bias {name} $&{name}"' for name in ("edge", "tail", "turn", "second_gate", "second_drain")],
        ".endc",
        ".end",
    ]
    return "\n".join([HEAD, f".lib {models} tt", f".temp {TEMPERATURE}", f".include {schematic}", *circuit(bench)[1:], *control]) + "\n"


def marked(text, key, names, where):
    """The values of `key NAME VALUE` lines, each name once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != key:
            continue
        if len(words) != 3 or not re.fullmatch(NUMBER, words[2]):
            raise PelgromError(f"{where}: line {number} is not {key} NAME VALUE: {line.strip()!r}")
        if words[1] in found:
            raise PelgromError(f"{where}: {key} {words[1]} is printed twice")
        found[words[1]] = float(words[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise PelgromError(f"{where} prints no {key} {', '.join(missing)}")
    return found


def probed(kind):
    return f"m.xm.msky130_fd_pr__{kind}_01v8"


def stepped(name, start):
    return start * (1 + STEP[name]) if name == "toxe" else start + STEP[name]


def device_deck(models, device, bias):
    """One device at a bias: the bin it uses and the values of its mismatch parameters."""
    drain, gate, source, bulk = bias
    target = probed(device.kind)
    return "\n".join([
        HEAD, f".lib {models} tt", f".temp {TEMPERATURE}",
        f"vd d 0 {drain:.6g}", f"vg g 0 {gate:.6g}", f"vs s 0 {source:.6g}", f"vb b 0 {bulk:.6g}",
        f"xm d g s b sky130_fd_pr__{device.kind}_01v8 w={device.width:g} l={device.length:g} nf={device.fingers}",
        ".control", "op",
        f"showmod {target} : {' '.join(MISMATCH)}",
        ".endc", ".end"]) + "\n"


def read_showmod(text, where):
    """The parameter values that ngspice's showmod printed."""
    values = {}
    for name in MISMATCH:
        found = re.findall(rf"(?m)^\s*{name}\s+({NUMBER})\s*$", text)
        if not found:
            raise PelgromError(f"{where}: showmod prints no {name}")
        values[name] = float(found[-1])
    return values


def check_bin(card, shown, device):
    """ngspice's showmod cuts the model name short, so the bin is recognised by its nominal vth0 and voff."""
    for name in ("vth0", "voff"):
        if card.value[name] is None or not math.isclose(shown[name], card.value[name], rel_tol=1e-4):
            raise PelgromError(f"ngspice gives {device.name} {name} = {shown[name]:g}, where bin {card.name} "
                               f"of the bin search has {card.value[name]}")


def weight_deck(models, device, bias, values):
    """Drain currents at the bias, after the gate, delvto and each mismatch parameter are stepped in turn."""
    drain, gate, source, bulk = bias
    target = probed(device.kind)
    lines = [HEAD, f".lib {models} tt", f".temp {TEMPERATURE}",
             f"vd d 0 {drain:.6g}", f"vg g 0 {gate:.6g}", f"vs s 0 {source:.6g}", f"vb b 0 {bulk:.6g}",
             f"xm d g s b sky130_fd_pr__{device.kind}_01v8 w={device.width:g} l={device.length:g} nf={device.fingers}",
             ".control"]

    def point(name):
        return ["op", "let current = i(vd)", f'echo "point {name}"', "print current"]

    lines += point("nominal")
    lines += [f"alter vg dc = {gate - STEP['gate']:.9g}", *point("gate"), f"alter vg dc = {gate:.6g}"]
    # a vector is gone once the next analysis makes a new plot, so the nominal delvto is kept in a variable
    lines += [f"let nominal_delvto = @{target}[delvto]", 'set nominal_delvto = "$&nominal_delvto"',
              f"let shifted_delvto = nominal_delvto + {STEP['vth0']:g}", f"alter {target} delvto = $&shifted_delvto",
              *point("vth0"), f"alter {target} delvto = $nominal_delvto"]
    for name in MISMATCH[1:]:
        start, moved = values[name], stepped(name, values[name])
        lines += [f"altermod {target} {name} = {start:.9g}", *point(f"{name}_base"),
                  f"altermod {target} {name} = {moved:.9g}", f'echo "check {name}"', f"showmod {target} : {name}",
                  *point(name), f"altermod {target} {name} = {start:.9g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(text, where):
    """The drain current printed after each `point NAME` line."""
    found, name = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) == 2 and words[0] == "point":
            name = words[1]
        elif name is not None and line.strip().startswith("current"):
            match = re.fullmatch(rf"current\s*=\s*({NUMBER})", line.strip())
            if not match:
                raise PelgromError(f"{where}: line {number} is not current = VALUE: {line.strip()!r}")
            if name in found:
                raise PelgromError(f"{where}: point {name} is printed twice")
            found[name] = float(match[1])
            name = None
    names = ["nominal", "gate", "vth0"] + [f"{name}{end}" for name in MISMATCH[1:] for end in ("_base", "")]
    missing = [name for name in names if name not in found]
    if missing:
        raise PelgromError(f"{where} prints no current for {', '.join(missing)}")
    return found


def read_checks(text, values, where):
    """Every stepped parameter must read back from showmod at its new value."""
    for name in MISMATCH[1:]:
        start, moved = values[name], stepped(name, values[name])
        part = text.split(f"check {name}", 1)
        found = re.search(rf"(?m)^\s*{name}\s+({NUMBER})\s*$", part[1]) if len(part) == 2 else None
        if not found:
            raise PelgromError(f"{where}: showmod prints no {name} after altermod")
        if abs(float(found[1]) - moved) > abs(moved - start) * 0.01:
            raise PelgromError(f"{where}: altermod of {name} to {moved:g} did not take, showmod reads {found[1]}")


def weights(currents, where):
    """Each parameter's gate-equivalent weight: V of gate fall per unit of the parameter (per V for vth0, voff)."""
    gate = currents["gate"] - currents["nominal"]
    if gate == 0:
        raise PelgromError(f"{where}: the drain current does not move with the gate")
    found = {"vth0": (currents["vth0"] - currents["nominal"]) / gate}
    for name in MISMATCH[1:]:
        change = currents[name] - currents[f"{name}_base"]
        found[name] = change / gate * STEP["gate"] / STEP[name]
    if not found["vth0"] > 0:
        raise PelgromError(f"{where}: a higher delvto moves the current against a lower gate (weight {found['vth0']:g})")
    return found


def root_sum_square(values):
    values = list(values)
    if not values:
        raise PelgromError("there is nothing to sum")
    if not all(math.isfinite(value) for value in values):
        raise PelgromError("a contribution is not finite")
    return math.sqrt(sum(value * value for value in values))


# running

def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise PelgromError(f"can't read {path}: {error}") from None


def ngspice(work, name, deck):
    """One batch run in a folder of its own; any error line in its log fails it."""
    folder = work / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(work), "OMP_NUM_THREADS": "1"}
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise PelgromError(f"ngspice run {name} failed ({folder / 'run.log'}): {reason}")
    return text


def offset_mv(text, name):
    try:
        low, high = offset["bisect"](*offset["read_log"](text), VDD)
    except offset["BenchError"] as error:
        raise PelgromError(f"run {name}: {error}") from None
    return (low + high) / 2, high - low


def delvto_control(device):
    """Control lines that raise one device's delvto by the shift and print it back."""
    target = f"m.xdut.x{device.name.lower()}.msky130_fd_pr__{device.kind}_01v8"
    return [f"let nominal_delvto = @{target}[delvto]", f"let shifted_delvto = nominal_delvto + {SHIFT:g}",
            f"alter {target} delvto = $&shifted_delvto", f"let applied_delvto = @{target}[delvto]",
            'echo "delvto nominal $&nominal_delvto"', 'echo "delvto applied $&applied_delvto"']


@dataclasses.dataclass
class Kit:
    slopes: dict        # kind -> short slope name -> value
    bins: dict          # kind -> [Bin]
    bodies: dict        # kind -> statements of the combined subcircuit
    globals: dict


def read_kit(pdk):
    # The binned tt corner includes the tt.pm3 cards. The plain pm3 file of the nfet has no bin for
    # the input device's 2 um finger at 0.5 um.
    reference = pdk / REFERENCE
    slopes_ = {}
    bins_ = {}
    for kind in KINDS:
        name = f"sky130_fd_pr__{kind}_01v8__mismatch.corner.spice"
        slopes_[kind] = slopes(read(reference / name), kind, name)
        name = f"sky130_fd_pr__{kind}_01v8__tt.pm3.spice"
        bins_[kind] = bins(read(reference / name), kind, name)
    fets = read(pdk / COMBINED_FETS)
    bodies = {kind: subcircuit(fets, f"sky130_fd_pr__{kind}_01v8", "the combined models") for kind in KINDS}
    return Kit(slopes_, bins_, bodies, parameters(read(pdk / COMBINED_GLOBALS)))


def row(pair, gate, delvto, kit, weight):
    """One pair's figures. Each term in mV of input is the product of the pair's difference, its weight
    and the sensitivity."""
    device = pair.p
    area = device.width * device.length
    sigma = math.sqrt(2) * combined_sigma(kit.bodies[device.kind], device.kind, kit.globals, device)
    per_finger = math.sqrt(2) * fingers_sigma(kit.bodies[device.kind], device.kind, kit.globals, device)
    card = find_bin(kit.bins[device.kind], device)
    missing = [slope for slope in card.slope.values() if slope and slope not in kit.slopes[device.kind]]
    if missing:
        raise PelgromError(f"bin {card.name} uses {', '.join(missing)}, which the mismatch file does not give")
    used = {name: kit.slopes[device.kind][card.slope[name]] if card.slope[name] else 0.0 for name in MISMATCH}
    difference = {name: math.sqrt(2) * used[name] / math.sqrt(area) for name in MISMATCH}
    terms = {"vth0": abs(delvto) * difference["vth0"] * 1e3}
    terms.update({name: abs(gate * weight[name]) * difference[name] * 1e3 for name in MISMATCH[1:]})
    return {"pair": pair, "gate": gate, "delvto": delvto, "bin": card.name.rsplit(".", 1)[-1], "slopes": used,
            "binned_sigma": difference["vth0"] * 1e3, "terms": terms, "sigma": sigma * 1e3, "per_finger": per_finger * 1e3,
            "combined": abs(delvto) * sigma * 1e3, "combined_gate": abs(gate) * sigma * 1e3,
            "combined_fingers": abs(delvto) * per_finger * 1e3}


def check_input(gate, delvto):
    """The input pair's sensitivity must be 1 or -1, or the bench does not measure what it says."""
    for key, value in (("gate", gate), ("delvto", delvto)):
        if not abs(abs(value) - 1) <= INPUT_LIMIT:
            raise PelgromError(f"the input pair's sensitivity by {key} is {value:.4f}, not within {INPUT_LIMIT} of 1 or -1")


def counted_terms(terms):
    """The largest toxe and nfactor terms as parts of their pair's vth0 term, and the terms that count.

    A toxe or nfactor term counts where it is more than a tenth of its pair's vth0 term in any pair."""
    largest = {}
    for name in ("toxe", "nfactor"):
        parts = [entry[name] / entry["vth0"] for entry in terms if entry["vth0"] > 0]
        if not parts:
            raise PelgromError("no pair has a vth0 term")
        largest[name] = max(parts)
    return largest, ["vth0", "voff"] + [name for name in ("toxe", "nfactor") if largest[name] > SMALL_TERM]


def main(argv):
    parser = argparse.ArgumentParser(prog="comparator_pelgrom.py")
    parser.add_argument("--measured", type=float, help="the Monte Carlo offset sigma in mV, for the ratio")
    parser.add_argument("--steps", type=int, default=STEPS, help="bisection steps of each offset search")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--work", default=str(WORK))
    options = parser.parse_args(argv)
    if options.measured is not None and not (math.isfinite(options.measured) and options.measured > 0):
        raise PelgromError("--measured takes a positive sigma in mV")
    if "PDK_ROOT" not in os.environ:
        raise PelgromError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise PelgromError("ngspice is not on the path")
    pdk = pathlib.Path(os.environ["PDK_ROOT"])
    combined, binned = pdk / COMBINED, pdk / BINNED
    kit = read_kit(pdk)
    bench = read(BENCH)
    work = pathlib.Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # schematic and its pairs
    built = subprocess.run([sys.executable, "-m", "olicap.build", "--out", str(work / "build"), "sar_comparator"],
                           cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        raise PelgromError(f"olicap.build failed: {(built.stderr or built.stdout).strip()[-300:]}")
    schematic = read(work / "build" / "spice" / "sar_comparator.spice")
    _, devices = read_schematic(schematic)
    found, unpaired = pairs(devices)
    inputs = [pair for pair in found if pair.p.gate == "INP"]
    if len(inputs) != 1:
        raise PelgromError(f"{len(inputs)} pairs take INP on their gate")
    first = inputs[0].p
    seconds = [pair.p for pair in found if pair.p.kind == "pfet" and pair.p.gate == first.drain]
    if len(seconds) != 1:
        raise PelgromError(f"{len(seconds)} PMOS pairs take {first.drain} on their gate")
    second = seconds[0]
    nominal_path = work / "nominal.spice"
    nominal_path.write_text(schematic)

    # offset runs: nominal, then each pair's P device shifted by its gate and by its delvto
    runs = {"nominal": bench_deck(bench, combined, nominal_path, options.steps)}
    for pair in found:
        path = work / f"gate_{pair.p.name}.spice"
        path.write_text(shift_gate(schematic, pair.p.name))
        runs[f"gate_{pair.p.name}"] = bench_deck(bench, combined, path, options.steps)
        runs[f"delvto_{pair.p.name}"] = bench_deck(bench, combined, nominal_path, options.steps, delvto_control(pair.p))

    # bias of the one-device decks
    bias = marked(ngspice(work, "bias", bias_deck(bench, combined, nominal_path, first.source, second.gate, second.drain)),
                  "bias", ["edge", "tail", "turn", "second_gate", "second_drain"], "the bias run")
    probes = {"nfet": (first, (INPUT_DRAIN, VDD / 2, bias["tail"], 0.0)),
              "pfet": (second, (bias["second_drain"], bias["second_gate"], VDD, VDD))}

    # one-device decks in the binned models: the bin, then the current as each parameter is stepped
    shown, weight = {}, {}
    for kind, (device, point) in probes.items():
        name = f"device_{kind}"
        shown[kind] = read_showmod(ngspice(work, f"{name}_bin", device_deck(binned, device, point)), f"run {name}_bin")
        check_bin(find_bin(kit.bins[kind], device), shown[kind], device)
        text = ngspice(work, name, weight_deck(binned, device, point, shown[kind]))
        read_checks(text, shown[kind], f"run {name}")
        weight[kind] = weights(read_points(text, f"run {name}"), f"run {name}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {name: pool.submit(ngspice, work, name, deck) for name, deck in runs.items()}
        logs = {name: future.result() for name, future in futures.items()}

    # sensitivities and terms
    nominal, resolution = offset_mv(logs["nominal"], "nominal")
    rows = []
    for pair in found:
        name = f"delvto_{pair.p.name}"
        applied = marked(logs[name], "delvto", ["nominal", "applied"], f"run {name}")
        if not math.isclose(applied["applied"] - applied["nominal"], SHIFT, rel_tol=1e-6):
            raise PelgromError(f"run {name}: delvto reads back {applied['applied']:g} V after a shift from {applied['nominal']:g} V")
        gate, _ = offset_mv(logs[f"gate_{pair.p.name}"], f"gate_{pair.p.name}")
        delvto, _ = offset_mv(logs[name], name)
        scale = SHIFT * 1e3
        rows.append(row(pair, (gate - nominal) / scale, (delvto - nominal) / scale, kit, weight[pair.p.kind]))
    first_row = next(entry for entry in rows if entry["pair"] is inputs[0])
    check_input(first_row["gate"], first_row["delvto"])
    largest, counted = counted_terms([entry["terms"] for entry in rows])
    for entry in rows:
        entry["binned"] = root_sum_square(entry["terms"][name] for name in counted)

    print(f"nominal offset {nominal:.4f} mV, bisection resolution {resolution:.4f} mV, shift {SHIFT * 1e3:g} mV")
    print(f"devices in no pair: {', '.join(unpaired)}")
    print(f"bias: {first.source} {bias['tail']:.4f} V at {SETTLE * 1e12:g} ps after the second CLK edge "
          f"({bias['edge'] * 1e9:.3f} ns); {second.gate} {bias['second_gate']:.4f} V where {second.drain} passes "
          f"{TURN * VDD:g} V ({bias['turn'] * 1e9:.3f} ns)")
    print()
    used = {kind: find_bin(kit.bins[kind], device).name.rsplit(".", 1)[-1] for kind, (device, _) in probes.items()}
    print(report(rows, probes, used, weight, largest, counted, options.measured))


def fixed(value, digits):
    """A number to so many decimals, without the sign of a value that rounds to zero."""
    return f"{round(value, digits) + 0.0:.{digits}f}"


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    return "\n".join("  ".join(str(cell).rjust(width) if index else str(cell).ljust(width)
                                for index, (cell, width) in enumerate(zip(cells_, widths)))
                      for cells_ in [header, *lines])


def report(rows, probes, bins_used, weight, largest, counted, measured):
    rows = sorted(rows, key=lambda entry: -entry["combined_fingers"])
    out = ["Gate-equivalent weights in the binned tt models: V of gate fall per V of vth0 or voff, per unit of relative "
           "toxe, per unit of nfactor.", ""]
    out.append(table(["kind", "device", "VD", "VG", "VS", "VB", "bin", "vth0", "voff", "toxe", "nfactor"],
                     [[kind, device.name, *(f"{value:.3f}" for value in point), bins_used[kind],
                       *(fixed(weight[kind][name], 4) for name in MISMATCH)] for kind, (device, point) in probes.items()]))
    out += ["", "Combined tt models, as sign-off simulates them, where delvto is the only mismatch term. The sigmas are of "
                "the pair's difference, with one draw for each device and with one for each finger.", ""]
    out.append(table(["pair", "kind", "W um", "L um", "nf", "sigma device mV", "sigma fingers mV", "S gate", "S delvto",
                      "device mV", "fingers mV"],
                     [[entry["pair"].name, entry["pair"].p.kind, f"{entry['pair'].p.width:g}", f"{entry['pair'].p.length:g}",
                       entry["pair"].p.fingers, f"{entry['sigma']:.3f}", f"{entry['per_finger']:.3f}", fixed(entry["gate"], 4),
                       fixed(entry["delvto"], 4), f"{entry['combined']:.3f}", f"{entry['combined_fingers']:.3f}"]
                      for entry in rows]))
    combined = root_sum_square(entry["combined"] for entry in rows)
    combined_gate = root_sum_square(entry["combined_gate"] for entry in rows)
    fingers = root_sum_square(entry["combined_fingers"] for entry in rows)
    out += [f"total {fingers:.3f} mV with a draw for each finger, {combined:.3f} mV with one for each device "
            f"({combined_gate:.3f} mV by the gate sensitivities)", ""]
    out.append(f"Binned tt models of the reference library, terms counted {', '.join(counted)}; the largest toxe and "
               f"nfactor terms are {largest['toxe']:.3f} and {largest['nfactor']:.3f} of their pair's vth0 term.")
    out.append("")
    out.append(table(["pair", "bin", "vth0 slope mV um", "sigma dVt mV", "voff weight", "vth0 mV", "voff mV", "toxe mV",
                      "nfactor mV", "mV"],
                     [[entry["pair"].name, entry["bin"], f"{entry['slopes']['vth0'] * 1e3:.3f}", f"{entry['binned_sigma']:.3f}",
                       fixed(weight[entry["pair"].p.kind]["voff"], 4),
                       *(f"{entry['terms'][name]:.3f}" for name in MISMATCH), f"{entry['binned']:.3f}"] for entry in rows]))
    binned = root_sum_square(entry["binned"] for entry in rows)
    out.append(f"total {binned:.3f} mV")
    if measured is not None:
        out += ["", f"measured {measured:g} mV over the total: combined with a draw for each finger {measured / fingers:.3f}, "
                    f"for each device {measured / combined:.3f}, binned {measured / binned:.3f}"]
    return "\n".join(out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PelgromError as error:
        print(f"comparator_pelgrom: {error}", file=sys.stderr)
        sys.exit(1)
