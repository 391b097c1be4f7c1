"""Post script of the mim_array bench: the worst group ratio error of each array, in mean units.

Reads the capacitances that the deck printed as cap_CELL__PORT = value, and each array's
groups and weights from the declaration that the generator wrote beside its GDS.
"""

import json
import math
import os
import pathlib
import re
import sys

LINE = re.compile(r"^cap_(\w+?)__(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_caps(text):
    caps = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lower().startswith("cap_"):
            continue
        match = LINE.match(line.strip().lower())
        if not match:
            raise BenchError(f"line {number} is not cap_CELL__PORT = value: {line.strip()!r}")
        try:
            value = float(match[3])
        except ValueError:
            raise BenchError(f"line {number} has no number: {line.strip()!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"line {number}: {match[1]} group {match[2]} has no positive capacitance ({value})")
        caps.setdefault(match[1], {})[match[2]] = value
    if not caps:
        raise BenchError("the log holds no cap_CELL__PORT line")
    return caps


def ratio_errors(caps, weights):
    """Error of each group against its weight, in units of the array's mean unit."""
    measured, declared = set(caps), set(weights)
    if measured != declared:
        raise BenchError(f"groups measured {sorted(measured)} differ from groups declared {sorted(declared)}")
    mean = sum(caps.values()) / sum(weights.values())
    return {port: caps[port] / mean - weights[port] for port in weights}, mean


def worst(errors):
    return max(abs(error) for error in errors.values())


def declared_weights(folder, cell):
    path = pathlib.Path(folder) / f"{cell}.json"
    try:
        declaration = json.loads(path.read_text())
        return {group["port"].lower(): group["weight"] for group in declaration["groups"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no groups and weights ({error})") from None


def main(argv):
    if len(argv) != 2:
        raise BenchError("usage: mim_ratio.py LOG DECLARATION_FOLDER")
    log, folder = argv
    try:
        text = pathlib.Path(log).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read {log}: {error}") from None
    for cell, caps in sorted(read_caps(text).items()):
        errors, mean = ratio_errors(caps, declared_weights(folder, cell))
        for port, error in errors.items():
            print(f"error_{cell}__{port} = {error:.6f}")
        print(f"unit_ff_{cell} = {mean * 1e15:.6f}")
        print(f"ratio_error_units = {worst(errors):.6f}")


if __name__ == "__main__":
    arguments = sys.argv[1:] or [os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log"), "build/gds"]
    try:
        main(arguments)
    except BenchError as error:
        print(f"mim_ratio: {error}", file=sys.stderr)
        sys.exit(1)
