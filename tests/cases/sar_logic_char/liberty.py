"""Delays, transitions, pin capacitances and clock-pin energies read from the kit's Liberty file."""

import re

import numpy


def cell(text, name):
    start = text.index(f'cell ("{name}")')
    end = text.find("\n    cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def _group(text, start):
    """The text of the brace group that opens at or after start."""
    depth, index = 0, text.index("{", start)
    for position in range(index, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[index:position + 1]
    raise ValueError("unbalanced braces")


def _numbers(text, name):
    found = re.search(rf'{name}\("([^"]*)"\)', text)
    return numpy.array([float(word) for word in found[1].split(",")])


def _values(text):
    rows = re.search(r"values\((.*?)\);", text, re.S)[1]
    return numpy.array([[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)])


def arc(text, name, output, related, kind):
    """Table kind (cell_rise, cell_fall, rise_transition, fall_transition) of the arc related -> output, as a
    function of input transition and load (ns, pF)."""
    body = cell(text, name)
    pin = _group(body, body.index(f'pin ("{output}")'))
    for match in re.finditer(r"timing \(\) \{", pin):
        timing = _group(pin, match.start())
        kind_of = re.search(r'timing_type : "?(\w+)', timing)
        if f'related_pin : "{related}"' in timing and (not kind_of or kind_of[1] == "combinational"):
            table = _group(timing, timing.index(f"{kind} ("))
            slews, loads, values = _numbers(table, "index_1"), _numbers(table, "index_2"), _values(table)
            return lambda slew, load: _bilinear(slews, loads, values, slew, load)
    raise ValueError(f"{name} has no arc {related} -> {output}")


def _bilinear(slews, loads, values, slew, load):
    by_load = numpy.array([numpy.interp(load, loads, row) for row in values])
    return float(numpy.interp(slew, slews, by_load))


def capacitance(text, name, pin):
    body = cell(text, name)
    group = _group(body, body.index(f'pin ("{pin}")'))
    return float(re.search(r"\n\s*capacitance : ([0-9.]+);", group)[1])


def clock_energy(text, name, slew):
    """Internal energy of one rising and one falling clock edge (pJ), with the data held."""
    body = cell(text, name)
    group = _group(body, body.index('pin ("CLK")'))
    energy = 0.0
    for kind in ("rise_power", "fall_power"):
        table = _group(group, group.index(f"{kind} ("))
        energy += float(numpy.interp(slew, _numbers(table, "index_1"), _values(table)[0]))
    return energy
