"""Post script of the sar_logic bench: loop delays, settling windows, the handshake check and supply power."""

import json
import math
import pathlib
import re
import sys

import numpy

BITS = 10
GROUPS = {"DEL9": (9,), "DEL87": (8, 7), "DEL65": (6, 5), "DEL40": (4, 3, 2, 1)}
GROUP_OF = {bit: group for group, bits in GROUPS.items() for bit in bits}
REFERENCE = 1.0
LSB = 2 * REFERENCE / 2 ** BITS


class BenchError(Exception):
    pass


# waveform table

def read_table(text):
    """{vector name in lower case: array} from wrdata with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError("the waveform table is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise BenchError(f"the waveform table's first column is {names[:1]}, not time")
    if len(set(names)) != len(names):
        raise BenchError("the waveform table names a vector twice")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise BenchError(f"the waveform table's rows do not all have {len(names)} columns")
    try:
        rows = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise BenchError(f"the waveform table holds a word that is no number: {error}") from None
    if not numpy.all(numpy.isfinite(rows)):
        raise BenchError("the waveform table holds a value that is not finite")
    if numpy.any(numpy.diff(rows[:, 0]) < 0):
        raise BenchError("time runs backwards in the waveform table")
    return {name: rows[:, index] for index, name in enumerate(names)}


def vector(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise BenchError(f"the waveform table has no vector {name}")


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, linearly interpolated."""
    above = values > level
    if rising:
        where = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = numpy.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[where], values[where + 1]
    return time[where] + (level - start) / (end - start) * (time[where + 1] - time[where])


def level_at(time, values, at, vdd):
    return int(numpy.interp(at, time, values) > vdd / 2)


def first_after(edges, start, end=math.inf):
    later = edges[(edges > start) & (edges < end)]
    return float(later[0]) if len(later) else None


# the ideal loop

def expected_decisions(differential):
    """Decisions of bits 9 to 0 of an ideal MCS loop, with capacitor k worth 2^(k-9) of the reference."""
    residue, decisions = differential, []
    for bit in range(BITS - 1, -1, -1):
        decision = int(residue > 0)
        decisions.append(decision)
        if bit:
            residue -= (1 if decision else -1) * REFERENCE * 2.0 ** (bit - BITS)
    return decisions


def code_of(decisions):
    return sum(decision << (BITS - 1 - index) for index, decision in enumerate(decisions))


def centre_of(code):
    """Differential input at the centre of a code; code 512 is the first above zero."""
    return (code - 2 ** (BITS - 1) + 0.5) * LSB


# one conversion

def conversion(table, start, end, decisions, vdd, probes):
    """Edges, figures and errors of the conversion between a falling edge of CLK_SAMPLE (start) and the
    next rising edge (end). probes maps 'above' and 'below' to {bit: vector name} of the decision registers'
    outputs and 'taken' to their clock nets. The hold margin is the time from a decision register's clock
    rising to the comparator's output falling."""
    time = table["time"]
    level = vdd / 2
    edge = {name: {direction: crossings(time, vector(table, name), level, direction) for direction in (True, False)}
            for name in ("comp_clk", "valid")}
    strobes = [float(t) for t in edge["comp_clk"][True] if start < t < end]
    errors, steps = [], []

    def state_at(at):
        return {k: (level_at(time, vector(table, f"p_down_{k}"), at, vdd), level_at(time, vector(table, f"p_up_{k}"), at, vdd))
                for k in range(BITS - 1)}

    def expect_state(at, decided, what):
        state = state_at(at)
        for k in range(BITS - 1):
            moved = BITS - 1 - decided <= k
            wanted = (decisions[BITS - 2 - k], 1 - decisions[BITS - 2 - k]) if moved else (0, 0)
            if state[k] != wanted:
                errors.append(f"{what}: capacitor {k} has P_DOWN, P_UP = {state[k]}, expected {wanted}")

    if len(strobes) > BITS:
        errors.append(f"{len(strobes)} strobes, more than {BITS}")
    for index, strobe in enumerate(strobes[:BITS]):
        bit = BITS - 1 - index
        decision = decisions[index]
        following = strobes[index + 1] if index + 1 < len(strobes) else end
        expect_state(strobe, index, f"bit {bit} strobe at {strobe * 1e9:.3f} ns")
        valid = first_after(edge["valid"][True], strobe, following)
        if valid is None:
            errors.append(f"bit {bit}: no VALID between its strobe at {strobe * 1e9:.3f} ns and the next")
            break
        step = {"bit": bit, "decision": decision, "strobe": strobe, "valid": valid,
                "fall": first_after(edge["comp_clk"][False], valid, end)}
        if step["fall"] is None:
            errors.append(f"bit {bit}: COMP_CLK never falls after VALID")
        for name, column in (("above", decision), ("below", 1 - decision)):
            net = probes.get(name, {}).get(bit)
            if net is None:
                continue
            stored = level_at(time, vector(table, net), following if index + 1 < len(strobes) else end - 1e-12, vdd)
            if stored != column:
                errors.append(f"bit {bit}: {name} register holds {stored}, expected {column}")
            if column:
                step["stored"] = first_after(crossings(time, vector(table, net), level, True), valid, end)
        clock = probes.get("taken", {}).get(bit)
        if clock is not None:
            step["clock"] = first_after(crossings(time, vector(table, clock), level, True), valid, end)
            cleared = first_after(crossings(time, vector(table, "comp_p" if decision else "comp_n"), level, False), valid)
            if step["clock"] is None:
                errors.append(f"bit {bit}: its decision registers are never clocked")
            elif cleared is not None:
                step["hold"] = cleared - step["clock"]
        if bit:
            name = f"p_down_{bit - 1}" if decision else f"p_up_{bit - 1}"
            step["switch"] = first_after(crossings(time, vector(table, name), level, True), valid, end)
            if step["switch"] is None:
                errors.append(f"bit {bit}: {name} never rises")
        if index + 1 < len(strobes):
            step["next"] = strobes[index + 1]
            valid_fall = first_after(edge["valid"][False], valid, end)
            if valid_fall is None or valid_fall > step["next"]:
                errors.append(f"bit {bit}: COMP_CLK rises at {step['next'] * 1e9:.3f} ns while VALID is still high")
            if step["fall"] is not None and step["fall"] > step["next"]:
                errors.append(f"bit {bit}: COMP_CLK does not fall between VALID and the next strobe")
        steps.append(step)
    done = len(steps) == BITS
    if done:
        expect_state(end - 1e-12, BITS - 1, "end of conversion")
    return {"steps": steps, "errors": errors, "complete": done}


def after_register(table, at, vdd, decided, decisions, settle):
    """D[9:0] and the switch outputs a time settle after a rising edge of CLK_SAMPLE."""
    time = table["time"]
    errors = []
    code = sum(level_at(time, vector(table, f"d_{bit}"), at + settle, vdd) << bit for bit in range(BITS))
    wanted = code_of([decision if index < decided else 0 for index, decision in enumerate(decisions)])
    if code != wanted:
        errors.append(f"D = {code} after the rising edge at {at * 1e9:.3f} ns, expected {wanted}")
    for k in range(BITS - 1):
        for name in (f"p_down_{k}", f"p_up_{k}"):
            if level_at(time, vector(table, name), at + settle, vdd):
                errors.append(f"{name} still high {settle * 1e9:g} ns after the rising edge of CLK_SAMPLE")
    return code, errors


def both_high(table, vdd):
    errors = []
    for k in range(BITS - 1):
        both = (vector(table, f"p_down_{k}") > vdd / 2) & (vector(table, f"p_up_{k}") > vdd / 2)
        if numpy.any(both):
            errors.append(f"P_DOWN[{k}] and P_UP[{k}] both high at {table['time'][numpy.argmax(both)] * 1e9:.3f} ns")
    return errors


def supply_power(table, vdd, start, end, current="i(vvdd)", sign=-1):
    """Mean power drawn through a source between start and end (trapezoids on the solver's points). The supply
    source's current is negative as it delivers; a 0 V source in series with a load takes sign=1."""
    time, drawn = table["time"], sign * vector(table, current)
    if start < time[0] or end > time[-1] or end <= start:
        raise BenchError(f"the power window {start * 1e9:.3f} to {end * 1e9:.3f} ns is outside the run")
    inside = (time > start) & (time < end)
    points = numpy.concatenate([[start], time[inside], [end]])
    values = numpy.interp(points, time, drawn)
    return vdd * float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(points))) / (end - start)


def static_power(table, vdd, current="i(vvdd)"):
    """Supply power at the operating point, the first row of the run."""
    return -vdd * float(vector(table, current)[0])


# figures of a run

def spread(values):
    values = [value for value in values if value is not None]
    return (min(values), max(values)) if values else None


def analyse(table, setting):
    """Every conversion of a run, its errors and its figures. setting holds vdd, the codes of the inputs in
    turn, the power window (or none) and the inner probes."""
    vdd = setting["vdd"]
    probes = {name: {int(bit): net for bit, net in nets.items()} for name, nets in setting.get("probes", {}).items()}
    clock = vector(table, "clk_sample")
    falls = crossings(table["time"], clock, vdd / 2, False)
    rises = crossings(table["time"], clock, vdd / 2, True)
    if not len(falls):
        raise BenchError("CLK_SAMPLE never falls")

    conversions, errors = [], both_high(table, vdd)
    for index, start in enumerate(falls):
        end = first_after(rises, start)
        if end is None:
            break
        code = setting["codes"][index % len(setting["codes"])]
        decisions = expected_decisions(centre_of(code))
        if code_of(decisions) != code:
            raise BenchError(f"the ideal loop converts the centre of code {code} to {code_of(decisions)}")
        found = conversion(table, start, end, decisions, vdd, probes)
        read, wrong = after_register(table, end, vdd, len(found["steps"]), decisions, setting.get("settle", 1e-9))
        found |= {"code": code, "read": read, "start": start, "end": end}
        found["errors"] += wrong
        if not found["complete"]:
            found["errors"].append(f"conversion of code {code} cut after {len(found['steps'])} decisions")
        errors += [f"conversion {index + 1} (code {code}): {error}" for error in found["errors"]]
        conversions.append(found)
    if len(conversions) < setting.get("conversions", 1):
        errors.append(f"{len(conversions)} conversions in the run, {setting.get('conversions', 1)} expected")

    figures = {}
    for group, bits in GROUPS.items():
        steps = [step for found in conversions for step in found["steps"] if step["bit"] in bits and "next" in step]
        figures[group] = {
            "bits": sorted({step["bit"] for step in steps}),
            "delay": spread([step["next"] - step["valid"] for step in steps]),
            "window": spread([step["next"] - step["switch"] for step in steps if step.get("switch") is not None]),
        }
    steps = [step for found in conversions for step in found["steps"]]
    figures["loop"] = {
        "stored": spread([step["stored"] - step["valid"] for step in steps if step.get("stored") is not None]),
        "fall": spread([step["fall"] - step["valid"] for step in steps if step.get("fall") is not None]),
        "switch": spread([step["switch"] - step["valid"] for step in steps if step.get("switch") is not None]),
        "decide": spread([step["valid"] - step["strobe"] for step in steps]),
        "clock": spread([step["clock"] - step["valid"] for step in steps if step.get("clock") is not None]),
        "hold": spread([step["hold"] for step in steps if step.get("hold") is not None]),
    }
    if setting.get("power"):
        first, periods = setting["power"]
        if len(falls) <= first:
            errors.append(f"no falling edge of CLK_SAMPLE number {first + 1} to start the power window")
        else:
            start = float(falls[first])
            end = start + periods * setting["tperiod"]
            figures["power_w"] = supply_power(table, vdd, start, end)
            figures["power_by_group_w"] = {name: supply_power(table, vdd, start, end, f"i(v.xlogic.vsupply_{name})", 1)
                                           for name in setting.get("supplies", [])}

    figures["static_w"] = static_power(table, vdd)
    return {"conversions": conversions, "errors": errors, "figures": figures}


def measures(log, names):
    """{name: value} of ngspice's measure lines; every name must be there with a number."""
    found = {}
    for name in names:
        match = re.search(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if not match:
            raise BenchError(f"the log has no measure {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise BenchError(f"measure {name} has no number: {match[1]!r}") from None
    return found


def crosscheck(result, measured, tolerance=2e-12):
    """Bit 9 of the first conversion as ngspice measured it, against the figures found here."""
    if not result["conversions"] or not result["conversions"][0]["steps"]:
        return ["no first decision to hold against ngspice's measures"]
    step = result["conversions"][0]["steps"][0]
    ours = {"check_delay9": step.get("next", math.nan) - step["valid"],
            "check_window9": step.get("next", math.nan) - step.get("switch", math.nan)}
    return [f"{name}: ngspice measured {measured[name] * 1e9:.4f} ns, the post script found {ours[name] * 1e9:.4f} ns"
            for name in ours if not abs(ours[name] - measured[name]) <= tolerance]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: sar_logic_post.py RUN_FOLDER", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[0])
    try:
        try:
            setting = json.loads((folder / "run.json").read_text())
            text = (folder / "table.txt").read_text()
        except (OSError, ValueError) as error:
            raise BenchError(f"can't read the run in {folder}: {error}") from None
        result = analyse(read_table(text), setting)
    except BenchError as error:
        print(f"sar_logic_post: {error}", file=sys.stderr)
        return 1
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    for error in result["errors"]:
        print(f"error: {error}")
    return 1 if result["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
