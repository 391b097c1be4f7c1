"""Post script of the comparator bench: the input offset from the deck's binary search."""

import argparse
import math
import os
import pathlib
import re
import sys

from olicap.decisions import NUMBER, BenchError, decision, supply

SEARCH = re.compile(rf"^search\s+({NUMBER})\s+({NUMBER})\s+(\d+)$")
TRIAL = re.compile(rf"^trial\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})$")




def numbers(match, number, line):
    values = [float(word) for word in match.groups()]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"line {number} holds a value that is not finite: {line!r}")
    return values


def read_log(text):
    """The starting bracket, the step count and the trials as (input mV, OUTP V, OUTN V)."""
    search, trials = None, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.lower().startswith("search"):
            match = SEARCH.match(line)
            if not match:
                raise BenchError(f"line {number} is not search LOW_MV HIGH_MV STEPS: {line!r}")
            if search is not None:
                raise BenchError(f"line {number} is a second search line")
            if trials:
                raise BenchError(f"line {number}: the search line comes after a trial")
            search = numbers(match, number, line)
        elif line.lower().startswith("trial"):
            match = TRIAL.match(line)
            if not match:
                raise BenchError(f"line {number} is not trial INPUT_MV OUTP_V OUTN_V: {line!r}")
            trials.append(numbers(match, number, line))
    if search is None:
        raise BenchError("the log holds no search line")
    low, high, steps = search
    if not low < high:
        raise BenchError(f"the search bracket [{low:g}, {high:g}] mV is empty")
    if steps < 1:
        raise BenchError("the search has no steps")
    if len(trials) != steps:
        raise BenchError(f"the log holds {len(trials)} trials for a search of {int(steps)} steps")
    return low, high, trials


def bisect(low, high, trials, vdd):
    """The final bracket of the flip point, replayed from the trials' decisions."""
    decisions = set()
    for index, (value, outp, outn) in enumerate(trials, 1):
        if not low < value < high:
            raise BenchError(f"trial {index} at {value:g} mV lies outside the bracket [{low:g}, {high:g}] mV")
        result = decision(outp, outn, vdd, f"trial {index} at {value:g} mV")
        decisions.add(result)
        if result:
            high = value
        else:
            low = value
    if len(decisions) < 2:
        side = "below" if decisions == {1} else "above"
        raise BenchError(f"every trial decided {decisions.pop()}, so the flip point lies {side} the bracket searched")
    return low, high


def main(argv):
    parser = argparse.ArgumentParser(prog="comparator_offset.py")
    parser.add_argument("log", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log"))
    parser.add_argument("--vdd", help="supply in V, instead of SIGNOFF_VDD")
    options = parser.parse_args(argv)
    vdd = supply(options.vdd)
    try:
        text = pathlib.Path(options.log).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read {options.log}: {error}") from None
    low, high = bisect(*read_log(text), vdd)
    offset = (low + high) / 2
    print(f"offset_mv = {offset:.4f}")
    print(f"offset_abs_mv = {abs(offset):.4f}")
    print(f"resolution_mv = {high - low:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        sys.exit(1)
