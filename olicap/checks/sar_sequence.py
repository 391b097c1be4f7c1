"""Every-code check: the switching sequence of the SAR logic against the MCS model."""

import argparse
import dataclasses
import pathlib
import re
import sys

from olicap.model import mcs

HEADER = "sar_logic record 1"
BITS = mcs.BITS
CAPACITORS = len(mcs.CAPACITORS)
STROBES = BITS

# capacitor k of the P_UP and P_DOWN buses, from 8 (MSB32) down to 0 (LSB1)
INDEX = {capacitor: CAPACITORS - 1 - position for position, capacitor in enumerate(mcs.CAPACITORS)}

TIME = r"(\d+)"
LEVELS = r"([01xzXZ]+)"
PATTERNS = {
    "conversion": re.compile(r"conversion (\d+)"),
    "strobe": re.compile(rf"strobe {TIME} {LEVELS} {LEVELS}"),
    "end": re.compile(rf"end {TIME} {LEVELS} {LEVELS}"),
    "unknown": re.compile(rf"unknown {TIME} (\w+) {LEVELS}"),
    "total": re.compile(r"total (\d+)"),
}


class SequenceError(Exception):
    pass


@dataclasses.dataclass
class Strobe:
    time: int
    up: str
    down: str


@dataclasses.dataclass
class Conversion:
    code: int
    strobes: list = dataclasses.field(default_factory=list)
    time: int = None
    result: str = None
    done: str = None


@dataclasses.dataclass
class Record:
    conversions: list
    unknowns: list
    total: int


def expected_state(code, steps):
    """P_UP and P_DOWN as the bench prints them (bit 8 first) after the given steps of the model."""
    state = mcs.plates(code, steps)
    up = ["0"] * CAPACITORS
    down = ["0"] * CAPACITORS
    if set(state) != set(mcs.SIDES):
        raise SequenceError(f"model gives sides {sorted(state)} for code {code}")
    # bit k of a bus is printed at position 8 - k
    for capacitor, k in INDEX.items():
        pair = (state["P"].get(capacitor), state["N"].get(capacitor))
        if pair == ("VREFP", "VREFN"):
            up[CAPACITORS - 1 - k] = "1"
        elif pair == ("VREFN", "VREFP"):
            down[CAPACITORS - 1 - k] = "1"
        elif pair != ("VCM", "VCM"):
            raise SequenceError(f"model puts {capacitor} at {pair[0]} on P and {pair[1]} on N for code {code}")
    moved = up.count("1") + down.count("1")
    if moved != steps:
        raise SequenceError(f"model moves {moved} capacitors in {steps} steps for code {code}")
    return "".join(up), "".join(down)


def _width(text, width, what, number):
    if len(text) != width:
        raise SequenceError(f"line {number}: {what} has {len(text)} bits, not {width}")


def read_record(path):
    """The record as conversions in file order. Raises SequenceError on anything it can't parse."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SequenceError(f"{path}: can't be read ({error})") from None
    if not text:
        raise SequenceError(f"{path}: is empty")
    lines = text.split("\n")
    if not text.endswith("\n"):
        raise SequenceError(f"{path}: the last line is cut short")
    lines.pop()
    if not lines or lines[0] != HEADER:
        raise SequenceError(f"{path}: does not begin with '{HEADER}'")

    conversions, unknowns = [], []
    current, total, last_time = None, None, 0
    for number, line in enumerate(lines[1:], start=2):
        if total is not None:
            raise SequenceError(f"line {number}: follows the total")
        kind = line.split(" ", 1)[0]
        match = PATTERNS[kind].fullmatch(line) if kind in PATTERNS else None
        if not match:
            raise SequenceError(f"line {number}: can't be parsed: {line[:80]!r}")

        if kind in ("strobe", "end", "unknown"):
            time = int(match.group(1))
            if time < last_time:
                raise SequenceError(f"line {number}: time {time} ps is before {last_time} ps")
            last_time = time

        if kind == "conversion":
            if current is not None:
                raise SequenceError(f"line {number}: code {current.code} has no end line")
            code = int(match.group(1))
            if code >= mcs.CODES:
                raise SequenceError(f"line {number}: code {code} is outside 0..{mcs.CODES - 1}")
            current = Conversion(code)
        elif kind == "strobe":
            if current is None:
                raise SequenceError(f"line {number}: strobe outside a conversion")
            _width(match.group(2), CAPACITORS, "P_UP", number)
            _width(match.group(3), CAPACITORS, "P_DOWN", number)
            current.strobes.append(Strobe(int(match.group(1)), match.group(2), match.group(3)))
        elif kind == "end":
            if current is None:
                raise SequenceError(f"line {number}: end outside a conversion")
            _width(match.group(2), BITS, "D", number)
            _width(match.group(3), 1, "DONE", number)
            current.time, current.result, current.done = int(match.group(1)), match.group(2), match.group(3)
            conversions.append(current)
            current = None
        elif kind == "unknown":
            unknowns.append((int(match.group(1)), match.group(2), match.group(3)))
        else:
            total = int(match.group(1))

    if current is not None:
        raise SequenceError(f"{path}: code {current.code} has no end line")
    if total is None:
        raise SequenceError(f"{path}: no total line, so the record is cut short")
    if total != len(conversions):
        raise SequenceError(f"{path}: total says {total} conversions, the record holds {len(conversions)}")
    return Record(conversions, unknowns, total)


def _unknown(value):
    return any(level in "xzXZ" for level in value)


def check_conversion(conversion):
    problems = []
    code = conversion.code
    name = f"code {code}"

    for index, strobe in enumerate(conversion.strobes):
        for bus, value in (("P_UP", strobe.up), ("P_DOWN", strobe.down)):
            if _unknown(value):
                problems.append(f"{name}: X or Z on {bus} ({value}) at strobe {index} ({strobe.time} ps)")
    if len(conversion.strobes) != STROBES:
        problems.append(f"{name}: {len(conversion.strobes)} strobes, not {STROBES}")

    for steps, strobe in enumerate(conversion.strobes[:STROBES]):
        if _unknown(strobe.up + strobe.down):
            continue
        up, down = expected_state(code, steps)
        if (strobe.up, strobe.down) != (up, down):
            problems.append(f"{name}: at strobe {steps} ({strobe.time} ps) P_UP {strobe.up} P_DOWN {strobe.down}, "
                            f"model {up} {down}")

    if _unknown(conversion.result):
        problems.append(f"{name}: X or Z on D ({conversion.result})")
    elif int(conversion.result, 2) != code:
        problems.append(f"{name}: D is {conversion.result} ({int(conversion.result, 2)})")
    if _unknown(conversion.done):
        problems.append(f"{name}: X or Z on DONE ({conversion.done})")
    elif conversion.done != "1":
        problems.append(f"{name}: DONE low at the end of the conversion")
    return problems


def check(path, codes=range(mcs.CODES)):
    """Problems with the record, empty when it holds the expected codes in order and each matches
    the model at every strobe and ends with its code on D and DONE high. A record that can't be
    read in full is a problem, and so is any X or Z on an output."""
    try:
        record = read_record(path)
    except SequenceError as error:
        return [str(error)]
    codes = list(codes)
    if not codes:
        return ["no codes expected"]

    problems = [f"X or Z on {signal} ({value}) at {time} ps" for time, signal, value in record.unknowns]
    found = [conversion.code for conversion in record.conversions]
    if found != codes:
        missing = sorted(set(codes) - set(found))
        extra = sorted(set(found) - set(codes))
        detail = f", missing {missing[:8]}" if missing else ""
        detail += f", not expected {extra[:8]}" if extra else ""
        problems.append(f"the record holds {len(found)} conversions, {len(codes)} expected in order{detail}")

    try:
        for conversion in record.conversions:
            problems += check_conversion(conversion)
    except (SequenceError, ValueError) as error:
        problems.append(f"model: {error}")
    return problems


def _codes(text):
    try:
        return [int(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of codes: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olicap.checks.sar_sequence", description=__doc__.splitlines()[0])
    parser.add_argument("record", help="record written by the closed-loop bench")
    parser.add_argument("--codes", type=_codes, default=list(range(mcs.CODES)),
                        help="expected codes in order, separated by commas (default: 0 to 1023)")
    options = parser.parse_args(argv)
    problems = check(options.record, options.codes)
    for problem in problems[:50]:
        print(f"FAIL {problem}")
    if len(problems) > 50:
        print(f"FAIL and {len(problems) - 50} more")
    if problems:
        return 1
    print(f"PASS {len(options.codes)} conversions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
