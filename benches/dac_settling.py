"""Post script of the settling bench: each capacitor's pin-to-plate delay, plate time constant and
top plate settling, from the deck's crossing times.

For capacitor K and side S (p, n) the deck prints, in s and V: pin_s_K, the control pin's 50 %
crossing; start_v_S_K and final_v_S_K, the bottom plate before the edge and at the end of the
capacitor's window; t50_s_S_K, t90_s_S_K and t99_s_S_K, the plate's last crossings of 50, 90 and
99 % of that step; top_final_v_K and top_early_v_K, the top plates' difference at the window's end
and 10 ns before it; top_s_K, the last time that the difference lies half an LSB from its final
value. Then

    delay = t50 - pin        tau = (t99 - t90) / ln 10        settle = top_s - t50

with settle taken from the later plate of the two. The plate's time constant comes from the tail of
its step: up to 90 % the switch turns on and its resistance changes as the plate moves, and past
90 % the switch is a resistor and the step ends as an exponential would. That tail also carries
the other capacitors' plates taking back their kick through the top plate, so tau is the time
constant of the tail as it is, not of the switch alone. The window margin of capacitor 8 is the
settling window that the logic gives at the corner, less its delay and settle.
"""

import argparse
import math
import os
import pathlib
import re
import sys

CAPACITORS = (8, 7, 6, 5, 4, 3, 2, 1, 0)
SIDES = ("p", "n")
REFERENCES = ("vrefp_v", "vrefn_v", "vcm_v", "half_lsb")
PLATE = ("start_v", "final_v", "t50_s", "t90_s", "t99_s")
CAPACITOR = ("pin_s", "top_final_v", "top_early_v", "top_s")
NAMES = (list(REFERENCES) + [f"{name}_{side}_{k}" for k in CAPACITORS for side in SIDES for name in PLATE]
         + [f"{name}_{k}" for k in CAPACITORS for name in CAPACITOR])
# as meas and print write it, so that a log cut inside a number does not read as a shorter one
NUMBER = r"[-+]?\d\.\d+e[-+]\d\d\d?|[-+]?nan|[-+]?inf"
LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})$", re.IGNORECASE)
NAMED = re.compile(r"^(\w+)\s*=")
FAILED = re.compile(r"^(?:error: measure\s+(\w+)|meas\w*\s+tran\s+(\w+)\s.*failed!)", re.IGNORECASE)
PICO = 1e12
# window from P_DOWN[8]'s 50 % crossing to COMP_CLK rising at DEL9 code 3, in ps: SAR logic, Settling window
WINDOWS_PS = {"tt": 1030, "ss_hot": 1680, "ff_cold": 700}
# a plate ends within this of its reference, and starts within it of VCM
LEVEL_MV = 1.0
# the top plates' difference moves less than this share of half an LSB over the tail of a window
DRIFT_SHARE = 0.25


class BenchError(Exception):
    pass


def read_log(text):
    """Every value that the deck printed under one of NAMES."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        failed = FAILED.match(line)
        if failed:
            raise BenchError(never(failed[1] or failed[2], number))
        named = NAMED.match(line)
        if not named or named[1].lower() not in NAMES:
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"line {number} is not NAME = NUMBER: {line!r}")
        name, value = match[1].lower(), float(match[2])
        if name in values:
            raise BenchError(f"line {number} is a second value of {name}")
        if not math.isfinite(value):
            raise BenchError(f"line {number}: {name} is not finite: {line!r}")
        values[name] = value
    if not values:
        raise BenchError("the log holds none of the deck's values")
    missing = [name for name in NAMES if name not in values]
    if missing:
        whole = [k for k in CAPACITORS if all(name in missing for name in names_of(k))]
        parts = [f"capacitor {k}" for k in whole]
        parts += [name for name in missing if not any(name in names_of(k) for k in whole)]
        shown = ", ".join(parts[:6]) + (f" and {len(parts) - 6} more" if len(parts) > 6 else "")
        raise BenchError(f"the log holds no value of {shown}")
    return values


def names_of(k):
    return [f"{name}_{side}_{k}" for side in SIDES for name in PLATE] + [f"{name}_{k}" for name in CAPACITOR]


def never(name, number):
    """The message for a measure that found no crossing."""
    match = re.fullmatch(r"t(50|90|99)_s_([pn])_(\d)", name.lower())
    if match:
        plate = f"B{match[2].upper()}{match[3]}"
        return f"line {number}: the bottom plate {plate} never crossed {match[1]} % of its step in its window"
    match = re.fullmatch(r"top_s_(\d)", name.lower())
    if match:
        return f"line {number}: the top plates never came to half an LSB of their final value after capacitor {match[1]}"
    return f"line {number}: the measure {name} failed"


def check_levels(values):
    """Each plate starts on VCM and ends on its reference, and the top plates are still at each window's end."""
    vcm, half_lsb = values["vcm_v"], values["half_lsb"]
    expected = (values["vrefp_v"] - values["vrefn_v"]) / 511 / 2
    if not math.isclose(half_lsb, expected, rel_tol=1e-4):
        raise BenchError(f"half an LSB is {half_lsb:g} V in the log, not (VREFP - VREFN) / 511 / 2 = {expected:g} V")
    # P_DOWN puts a P plate on VREFN and an N plate on VREFP
    targets = {"p": values["vrefn_v"], "n": values["vrefp_v"]}
    for k in CAPACITORS:
        for side in SIDES:
            plate = f"B{side.upper()}{k}"
            start, final = values[f"start_v_{side}_{k}"], values[f"final_v_{side}_{k}"]
            if abs(start - vcm) * 1000 > LEVEL_MV:
                raise BenchError(f"{plate} starts at {start:.6f} V, more than {LEVEL_MV:g} mV from VCM ({vcm:g} V)")
            if abs(final - targets[side]) * 1000 > LEVEL_MV:
                raise BenchError(f"{plate} ends at {final:.6f} V, more than {LEVEL_MV:g} mV from its reference "
                                 f"({targets[side]:g} V)")
        drift = values[f"top_final_v_{k}"] - values[f"top_early_v_{k}"]
        if abs(drift) > DRIFT_SHARE * half_lsb:
            raise BenchError(f"the top plates' difference still moves {drift * 1000:.4f} mV in the tail of the window of "
                             f"capacitor {k}, more than {DRIFT_SHARE:g} of half an LSB, so its final value is unknown")


def figures(values):
    """{name: value} of every figure, in ps."""
    result = {}
    for k in CAPACITORS:
        pin = values[f"pin_s_{k}"]
        for side in SIDES:
            t50, t90, t99 = (values[f"t{level}_s_{side}_{k}"] for level in (50, 90, 99))
            if not pin < t50 < t90 < t99:
                raise BenchError(f"the crossings of B{side.upper()}{k} are out of order: pin {pin:.6e} s, "
                                 f"50 % {t50:.6e} s, 90 % {t90:.6e} s, 99 % {t99:.6e} s")
            result[f"delay_ps_{side}_{k}"] = (t50 - pin) * PICO
            result[f"tau_ps_{side}_{k}"] = (t99 - t90) / math.log(10) * PICO
        result[f"delay_ps_{k}"] = max(result[f"delay_ps_{side}_{k}"] for side in SIDES)
        result[f"tau_ps_{k}"] = max(result[f"tau_ps_{side}_{k}"] for side in SIDES)
        later = max(values[f"t50_s_{side}_{k}"] for side in SIDES)
        result[f"settle_ps_{k}"] = (values[f"top_s_{k}"] - later) * PICO
    for name in ("delay", "tau", "settle"):
        result[f"{name}_ps_worst"] = max(result[f"{name}_ps_{k}"] for k in CAPACITORS)
    return result


def window(corner, given):
    if given is not None:
        if not math.isfinite(given) or given <= 0:
            raise BenchError(f"the window {given:g} ps is not a positive time")
        return given
    if corner is None:
        raise BenchError("no corner: set SIGNOFF_CORNER or give --window-ps")
    if corner not in WINDOWS_PS:
        raise BenchError(f"no settling window for corner {corner!r} (known: {', '.join(WINDOWS_PS)}); give --window-ps")
    return WINDOWS_PS[corner]


def main(argv):
    parser = argparse.ArgumentParser(prog="dac_settling.py")
    parser.add_argument("log", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log"))
    parser.add_argument("--window-ps", type=float, help="settling window of capacitor 8, instead of the corner's")
    options = parser.parse_args(argv)
    window_ps = window(os.environ.get("SIGNOFF_CORNER"), options.window_ps)
    try:
        text = pathlib.Path(options.log).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read {options.log}: {error}") from None
    values = read_log(text)
    check_levels(values)
    result = figures(values)
    result["window_ps"] = window_ps
    result["window_margin_ps_8"] = window_ps - result["delay_ps_8"] - result["settle_ps_8"]
    for name, value in result.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"dac_settling: {error}", file=sys.stderr)
        sys.exit(1)
