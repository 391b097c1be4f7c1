"""Plans, Icarus runs and traces of the closed-loop bench around sar_logic."""

import bisect
import dataclasses
import os
import pathlib
import re
import subprocess

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]

RTL = [ROOT / "rtl" / name for name in ("sar_logic.v", "sar_control.v", "sar_delay.v")]
BENCH = HERE / "tb_sar_logic.sv"
POWER_UP = HERE / "power_up.sv"
DELAY_CELLS = {"sky130_fd_sc_hd__dlygate4sd1_1", "sky130_fd_sc_hd__dlymetal6s2s_1"}
DELAY_MODELS = {
    "inertial": HERE / "delay_cells_inertial.v",
    "transport": HERE / "delay_cells_transport.v",
}

SIGNALS = ("CLK_SAMPLE", "COMP_CLK", "VALID", "COMP_P", "COMP_N", "P_UP", "P_DOWN", "D", "DONE")
OUTPUTS = ("COMP_CLK", "P_UP", "P_DOWN", "D", "DONE")

LATE = {"none": 0, "edge_p": 1, "edge_n": 2, "runt_p": 3, "runt_n": 4}

# Icarus has no event count limit, so a zero-delay loop that never settles is caught by this
# guard instead. A run that hits it fails.
HANG_SECONDS = 300


@dataclasses.dataclass
class Conversion:
    code: int
    answers: int = 10
    decide_ps: int = 200
    delays: tuple = (3, 3, 3, 3)
    high_ps: int = 12500
    low_ps: int = 60000
    late: str = "none"
    late_ps: int = 0
    recorded: bool = True
    input_half: int = None

    def line(self):
        # the centre of the code, in half LSB, unless the plan gives another input
        input_half = 2 * self.code - 1023 if self.input_half is None else self.input_half
        fields = (self.code, input_half, self.high_ps, self.low_ps, self.answers, self.decide_ps,
                  *self.delays, LATE[self.late], self.late_ps, int(self.recorded))
        return " ".join(str(field) for field in fields)


def kit_verilog():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    return kit / "libs.ref" / "sky130_fd_sc_hd" / "verilog" / "sky130_fd_sc_hd.v"


GATES = ("buf", "not", "and", "or", "nand", "nor", "xor", "xnor")


def with_unit_delay(model, cell):
    """The model with the kit's UNIT_DELAY on the gate that drives each output. The kit puts it on
    its flip-flops only, so the latch and every gate would switch in zero time."""
    if "`UNIT_DELAY" in model:
        return model
    for name in re.findall(r"^\s*output\s+(\w+)\s*;", model, re.M):
        if re.search(rf"^\s*(pullup|pulldown)\s+\w+\s*\(\s*{name}\s*\)", model, re.M):
            continue
        model, count = re.subn(rf"^(\s*(?:{'|'.join(GATES)}))(\s+\w+\s*\(\s*{name}\s*,)",
                               r"\1 `UNIT_DELAY\2", model, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{cell}: {count} gates drive output {name}, not one")
    return model


def kit_models(sources, path):
    """Writes the kit's functional models of the cells that the sources instantiate, all but the
    delay cells, which the bench models itself, and the primitives they use. Returns the path, or
    None when there are none."""
    cells = set()
    for source in sources:
        text = pathlib.Path(source).read_text()
        cells |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s+(?:#\s*\(.*?\)\s*)?\w+\s*\(", text))
        cells |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s+\\\S+\s*\(", text))
    cells -= DELAY_CELLS
    if not cells:
        return None

    text = kit_verilog().read_text()
    models = []
    for cell in sorted(cells):
        guard = f"{cell.upper()}_FUNCTIONAL_V"
        match = re.search(rf"`ifndef {guard}\n(.*?)`endif\s*// {guard}", text, re.S)
        if not match:
            raise RuntimeError(f"no functional model of {cell} in {kit_verilog()}")
        models.append(with_unit_delay(match.group(1), cell))

    # user-defined primitives of the flip-flops, latches and muxes
    used = sorted(set(re.findall(r"^\s*(sky130_fd_sc_hd__udp_\S+)", "".join(models), re.M)))
    if used:
        library = (kit_verilog().parent / "primitives.v").read_text()
        primitives = ["`timescale 1ns / 1ps\n"]
        for name in used:
            match = re.search(rf"^primitive {re.escape(name)} \(.*?^endprimitive\b", library, re.S | re.M)
            if not match:
                raise RuntimeError(f"no primitive {name} in {kit_verilog().parent / 'primitives.v'}")
            primitives.append(match.group(0) + "\n\n")
        models = primitives + models
    path.write_text("".join(models))
    return path


def unit_delay_define(unit_delay_ps):
    """The compiler's define of the kit's UNIT_DELAY, in the kit's unit of 1 ns."""
    return f"-DUNIT_DELAY=#{unit_delay_ps / 1000}" if unit_delay_ps else "-DUNIT_DELAY="


def plan_text(conversions):
    return "".join(conversion.line() + "\n" for conversion in conversions)


@dataclasses.dataclass
class Run:
    folder: pathlib.Path
    record: pathlib.Path
    trace_path: pathlib.Path
    conversions: list
    power_up_ps: int
    _trace: object = None

    @property
    def trace(self):
        if self._trace is None:
            self._trace = Trace(self.trace_path)
        return self._trace

    def codes(self):
        return [conversion.code for conversion in self.conversions if conversion.recorded]


def run(folder, conversions, flavour="inertial", sources=None, power_up=None, power_up_ps=20000, unit_delay_ps=0):
    """Compiles and runs the bench in folder. power_up gives the registers' state as plusargs
    for the RTL (pointer, above, below, code, flags), sources replaces the RTL, and unit_delay_ps
    is the delay of every kit cell but the delay cell."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = list(RTL if sources is None else sources)
    files = [BENCH, DELAY_MODELS[flavour], *sources]
    models = kit_models(sources, folder / "kit_cells.v")
    if models:
        files.append(models)
    tops = ["-s", "tb"]
    if power_up:
        files.append(POWER_UP)
        tops += ["-s", "power_up"]

    plan = folder / "plan.txt"
    plan.write_text(plan_text(conversions))
    program = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", unit_delay_define(unit_delay_ps), "-o", str(program), *tops,
                               *map(str, files)],
                              capture_output=True, text=True, timeout=HANG_SECONDS)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    record = folder / "record.txt"
    trace = folder / "trace.txt"
    arguments = [f"+plan={plan}", f"+trace={trace}", f"+record={record}", f"+power_up_ps={power_up_ps}"]
    arguments += [f"+{name}={value}" for name, value in (power_up or {}).items()]
    simulated = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True,
                               timeout=HANG_SECONDS, cwd=folder)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or "$finish called" not in simulated.stdout + simulated.stderr:
        raise RuntimeError(f"vvp failed:\n{simulated.stdout[-2000:]}{simulated.stderr[-2000:]}")
    return Run(folder, record, trace, list(conversions), power_up_ps)


class Trace:
    """Port values settled at the end of each time step of the bench, in ps."""

    def __init__(self, path):
        settled = {}
        for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
            fields = line.split()
            if len(fields) != len(SIGNALS) + 1 or not fields[0].isdigit():
                raise ValueError(f"{path} line {number}: can't be parsed: {line!r}")
            settled[int(fields[0])] = fields[1:]
        self.times = sorted(settled)
        self.rows = [dict(zip(SIGNALS, settled[time])) for time in self.times]
        self._edges = {}
        if not self.rows:
            raise ValueError(f"{path}: empty trace")

    def edges(self, name, level="1"):
        """Times at which the signal becomes level."""
        if (name, level) not in self._edges:
            found = []
            previous = None
            for time, row in zip(self.times, self.rows):
                if row[name] == level and previous is not None and previous != level:
                    found.append(time)
                previous = row[name]
            self._edges[name, level] = found
        return self._edges[name, level]

    def edges_between(self, name, start, end, level="1"):
        found = self.edges(name, level)
        return found[bisect.bisect_left(found, start):bisect.bisect_left(found, end)]

    def index(self, time):
        """Index of the row in effect at time."""
        place = bisect.bisect_right(self.times, time)
        if place == 0:
            raise ValueError(f"no trace before {time} ps")
        return place - 1

    def at(self, time):
        return self.rows[self.index(time)]

    def span(self, start, end):
        """Rows in effect from start up to, not including, end."""
        if end <= start:
            return []
        first = self.index(start)
        rows = [self.rows[first]]
        for position in range(first + 1, len(self.times)):
            if self.times[position] >= end:
                break
            rows.append(self.rows[position])
        return rows

    def phases(self, conversions=None):
        """Rising and falling edges of CLK_SAMPLE. Conversion i of the plan runs from falls[i] to
        rises[i + 1], and rises[0] is the first edge after power-up."""
        rises, falls = self.edges("CLK_SAMPLE", "1"), self.edges("CLK_SAMPLE", "0")
        if conversions is not None and not len(rises) == len(falls) == conversions + 1:
            raise ValueError(f"{len(rises)} rising and {len(falls)} falling edges of CLK_SAMPLE "
                             f"for {conversions} conversions")
        return rises, falls

    def strobe_gaps(self, start, end):
        """Time from each VALID rising to the next COMP_CLK rising, by the bit just decided, for
        a whole conversion between start and end."""
        strobes = self.edges_between("COMP_CLK", start, end)
        valids = self.edges_between("VALID", start, end)
        if len(strobes) != 10 or len(valids) != 10:
            raise ValueError(f"{len(strobes)} strobes and {len(valids)} VALID edges from {start} ps to {end} ps")
        return {9 - j: strobes[j + 1] - valids[j] for j in range(9)}


def unknown(value):
    return any(level in "xzXZ" for level in value)


def invariant_problems(trace, settle_ps=0):
    """The port rules that hold in every run: never up and down together, everything low while
    CLK_SAMPLE is high, and no strobe while VALID is high. settle_ps excuses the outputs for
    that long after each rising edge of CLK_SAMPLE, which a netlist with delays needs."""
    problems = []
    rises, _ = trace.phases()
    previous_clock = None
    for position, (time, row) in enumerate(zip(trace.times, trace.rows)):
        both = [k for k in range(9) if row["P_UP"][8 - k] == "1" and row["P_DOWN"][8 - k] == "1"]
        if both:
            problems.append(f"{time} ps: P_UP and P_DOWN both high for capacitors {both}")

        # a row is excused only if it ends within settle_ps of the last rising edge
        place = bisect.bisect_right(rises, time)
        ends = trace.times[position + 1] if position + 1 < len(trace.times) else None
        excused = place > 0 and ends is not None and ends <= rises[place - 1] + settle_ps
        if row["CLK_SAMPLE"] == "1" and not excused:
            if row["P_UP"] != "0" * 9 or row["P_DOWN"] != "0" * 9:
                problems.append(f"{time} ps: P_UP {row['P_UP']} P_DOWN {row['P_DOWN']} while CLK_SAMPLE is high")
            if row["COMP_CLK"] != "0":
                problems.append(f"{time} ps: COMP_CLK {row['COMP_CLK']} while CLK_SAMPLE is high")

        if row["COMP_CLK"] == "1" and previous_clock not in (None, "1") and row["VALID"] != "0":
            problems.append(f"{time} ps: COMP_CLK rises while VALID is {row['VALID']}")
        previous_clock = row["COMP_CLK"]
    return problems


def unknown_problems(trace, strict_done=True, settle_ps=0):
    """X or Z on an output after the first rising edge of CLK_SAMPLE, but on D only after the
    second, which registers the first conversion. Without strict_done, DONE is also let off
    until the first falling edge. settle_ps lets every output off for that much longer, which a
    netlist with delays needs."""
    rises, falls = trace.phases()
    if len(rises) < 2 or not falls:
        return ["fewer than two rising edges of CLK_SAMPLE"]
    start = dict.fromkeys(OUTPUTS, rises[0])
    start["D"] = rises[1]
    if not strict_done:
        start["DONE"] = falls[0]
    problems = []
    for position, (time, row) in enumerate(zip(trace.times, trace.rows)):
        ends = trace.times[position + 1] if position + 1 < len(trace.times) else None
        for name in OUTPUTS:
            if (ends is None or ends > start[name] + settle_ps) and unknown(row[name]):
                problems.append(f"{time} ps: {name} is {row[name]}")
    return problems
