"""Post script of the mim_array bench: the worst group ratio error of each array, in mean units.

Reads the capacitances that the deck printed as cap_CELL__PORT = value, and each array's
groups and weights from the declaration that the generator wrote beside its GDS.
"""

import argparse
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
    parser = argparse.ArgumentParser(prog="mim_ratio.py")
    parser.add_argument("log", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log"))
    parser.add_argument("folder", nargs="?", help="declarations written beside the arrays' GDS")
    parser.add_argument("--declarations", help="the same folder, with the log left at its default")
    options = parser.parse_args(argv)
    if options.folder and options.declarations:
        raise BenchError("give the declaration folder once")
    folder = options.folder or options.declarations or "build/gds"
    try:
        text = pathlib.Path(options.log).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read {options.log}: {error}") from None
    for cell, caps in sorted(read_caps(text).items()):
        errors, mean = ratio_errors(caps, declared_weights(folder, cell))
        for port, error in errors.items():
            print(f"error_{cell}__{port} = {error:.6f}")
        print(f"unit_ff_{cell} = {mean * 1e15:.6f}")
        print(f"ratio_error_units = {worst(errors):.6f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"mim_ratio: {error}", file=sys.stderr)
        sys.exit(1)
