"""Post script of the linearity bench: both sides' DAC weights from the deck's AC runs, and the
behavioural loop's linearity and ENOB with those weights.

For side S the deck prints, in fF and V/V: charge_S_idle and share_S_idle, the charge on the MSB top plate
and the LSB top plate's voltage per volt on VREFP with every capacitor on VCM; cap_S_K, the charge
on the MSB top plate per volt on VREFP with MSB capacitor K on it; charge_S_K and share_S_K, the
same two for LSB capacitor K; charge_S_top and share_S_top, the same two per volt on the MSB top
plate. Each run through VREFP holds the idle run's values too (VREFP's wiring and the switches that
are off), so they are taken off first. Then, with Cs the split capacitor, Ck the LSB capacitors, Cp
the LSB top plate's parasitic and S = Cs + sum Ck + Cp,

    share_S_K = Ck / S        charge_S_K = Cs Ck / S
    share_S_top = Cs / S      charge_S_top = sum Cmsb + Ctop + Cs (1 - Cs / S)

so Cs = charge_S_K / share_S_K (taken over the three together), Ck = charge_S_K / share_S_top,
S = Cs / share_S_top, Cp = S - Cs - sum Ck and Ctop = charge_S_top - sum Cmsb - Cs (1 - share_S_top).
The loop's weights depend on charge_S_K, charge_S_top and cap_S_K alone, so they hold whatever
share of the split the LSB top plate's other couplings take.

A coupling from an LSB bottom plate straight to the MSB top plate adds to charge_S_K but not to
share_S_K, and the solution above then takes it for part of Ck and of Cs, and moves Cp. So the deck
also measures the split on its own: with every bottom plate on a reference and 1 V on VCM,
charge_S_float and share_S_float with the LSB top plate floating, charge_S_held and share_S_held
with its track switch holding it on VCM. Their differences give Cs = dcharge / dshare, then
S = Cs / share_S_top, the LSB capacitors share_S_K S, Cp = S (1 - share_S_top - sum share_S_K) and
each LSB bottom plate's direct coupling charge_S_K - Cs share_S_K. The lsb_parasitic row takes this
Cp.
"""

import argparse
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

from olicap.model import linearity, loop, spectrum

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})$", re.IGNORECASE)
PREFIXES = ("cap_", "charge_", "share_")
SIDES = ("p", "n")
MSB_BITS = (8, 7, 6, 5, 4, 3)
LSB_BITS = (2, 1, 0)
NAMES = [name for side in SIDES for name in (
    f"charge_{side}_idle", f"share_{side}_idle",
    *(f"cap_{side}_{bit}" for bit in MSB_BITS),
    *(f"{kind}_{side}_{bit}" for bit in LSB_BITS for kind in ("charge", "share")),
    f"charge_{side}_top", f"share_{side}_top",
    *(f"{kind}_{side}_{state}" for state in ("float", "held") for kind in ("charge", "share")))]
# switched units and the split of one side
UNITS = sum(loop.MSB_WEIGHTS) + sum(loop.LSB_WEIGHTS) + 1
# how far below zero a parasitic may come out, in units: the switches' resistance at the bench's
# frequency takes 1.3e-4 units off the stand-in's top plate
TOLERANCE = 1e-3
BOLTZMANN = 1.380649e-23
FEMTO = 1e-15


class BenchError(Exception):
    pass


def read_log(text):
    """Every value that the deck printed under one of NAMES."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.lower().startswith(PREFIXES):
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"line {number} is not NAME = NUMBER: {line!r}")
        name, value = match[1].lower(), float(match[2])
        if name not in NAMES:
            raise BenchError(f"line {number} holds {name}, which the deck does not print")
        if name in values:
            raise BenchError(f"line {number} is a second value of {name}")
        if not math.isfinite(value):
            raise BenchError(f"line {number}: {name} is not finite: {line!r}")
        values[name] = value
    if not values:
        raise BenchError("the log holds none of the deck's values")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise BenchError(f"the log holds no value of {', '.join(missing)}")
    return values


def positive(values, name, idle=0.0):
    value = values[name] - idle
    if not value > 0:
        less = f" less the idle run's {idle:g}" if idle else ""
        raise BenchError(f"{name} = {values[name]:g}{less} is not positive")
    return value


def share(values, name, idle=0.0):
    value = values[name] - idle
    if not 0 < value < 1:
        less = f" less the idle run's {idle:g}" if idle else ""
        raise BenchError(f"{name} = {values[name]:g}{less} lies outside (0, 1), so the LSB top plate is not the "
                         "floating node between the split and the LSB capacitors")
    return value


def solve_side(values, side):
    """One side's capacitances in fF: the loop's weights, the sampling capacitance and how far the
    three estimates of the split capacitor spread."""
    idle_charge, idle_share = values[f"charge_{side}_idle"], values[f"share_{side}_idle"]
    msb = [positive(values, f"cap_{side}_{bit}", idle_charge) for bit in MSB_BITS]
    charges = [positive(values, f"charge_{side}_{bit}", idle_charge) for bit in LSB_BITS]
    shares = [share(values, f"share_{side}_{bit}", idle_share) for bit in LSB_BITS]
    top_charge = positive(values, f"charge_{side}_top")
    top_share = share(values, f"share_{side}_top")
    split = sum(charges) / sum(shares)
    lsb = [charge / top_share for charge in charges]
    unit = (sum(msb) + sum(lsb) + split) / UNITS
    parasitics = {"lsb_parasitic": split / top_share - split - sum(lsb),
                  "top_parasitic": top_charge - sum(msb) - split * (1 - top_share)}
    for name, value in parasitics.items():
        if value < -TOLERANCE * unit:
            raise BenchError(f"side {side}: {name} comes out {value:.4g} fF, negative by more than "
                             f"{TOLERANCE:g} of a unit; the deck's values do not fit the split DAC")
        parasitics[name] = max(value, 0.0)
    estimates = [charge / part for charge, part in zip(charges, shares)]

    # the split on its own, and from it the LSB top plate as it is
    held = values[f"share_{side}_held"] - values[f"share_{side}_float"]
    if not held > 0.5:
        raise BenchError(f"side {side}: the track switch moves the LSB top plate by {held:g} of VCM's step, "
                         "so it does not hold the plate")
    measured = (values[f"charge_{side}_held"] - values[f"charge_{side}_float"]) / held
    if not measured > 0:
        raise BenchError(f"side {side}: the split capacitor comes out {measured:.4g} fF")
    total = measured / top_share
    cp = total * (1 - top_share - sum(shares))
    if cp < -TOLERANCE * unit:
        raise BenchError(f"side {side}: the LSB top plate's parasitic comes out {cp:.4g} fF, negative by more "
                         f"than {TOLERANCE:g} of a unit")
    direct = [charge - measured * part for charge, part in zip(charges, shares)]
    # sampling: the MSB top plate with every bottom plate and the LSB top plate held
    return {"msb": msb, "lsb": lsb, "split": split, **parasitics,
            "sampling": top_charge + measured * top_share,
            "split_spread": (max(estimates) - min(estimates)) / split,
            "measured_split": measured, "measured_lsb": [part * total for part in shares], "cp": max(cp, 0.0),
            "direct": direct, "measured_top": top_charge - sum(msb) - measured * (1 - top_share) - sum(direct)}


def weights(values):
    """The weights file's table, in fF, and each side's sampling capacitance and split spread."""
    table, extra = {}, {}
    for side in SIDES:
        solved = solve_side(values, side)
        extra[side] = {key: solved.pop(key) for key in ("sampling", "split_spread", "measured_split", "measured_lsb",
                                                        "cp", "direct", "measured_top")}
        table[side] = solved
    return table, extra


def temperature(given):
    text = given if given is not None else os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise BenchError("no temperature: set SIGNOFF_TEMP or give --temp")
    try:
        celsius = float(text)
    except ValueError:
        raise BenchError(f"the temperature {text!r} is no number") from None
    if not math.isfinite(celsius) or celsius <= -273.15:
        raise BenchError(f"the temperature {text!r} C is not above absolute zero")
    return celsius + 273.15


def check_references():
    """The loop converts between fixed references; a corner that feeds the deck others fails."""
    for name, value in (("VREFP", loop.VREFP), ("VREFN", loop.VREFN), ("VCM", loop.VCM)):
        text = os.environ.get(f"SIGNOFF_{name}")
        if text is None:
            continue
        try:
            given = float(text)
        except ValueError:
            raise BenchError(f"SIGNOFF_{name} {text!r} is no number") from None
        if not math.isclose(given, value, abs_tol=1e-9):
            raise BenchError(f"SIGNOFF_{name} is {text} V, and the loop converts with {value:g} V")


def ktc_noise(sampling, kelvin):
    """Differential kT/C noise in V rms of two sides with these sampling capacitances in fF."""
    return math.sqrt(BOLTZMANN * kelvin * sum(1 / (value * FEMTO) for value in sampling))


def figures(p, n, comparator_noise, ktc, seed):
    """The loop's figures, as python3 -m olicap.model gives them for the same weights."""
    converter = loop.Converter(p, n, comparator_noise=comparator_noise, ktc_noise=ktc)
    levels = linearity.transition_levels(converter)
    found = linearity.figures(converter, levels)
    codes = spectrum.record(converter, np.random.default_rng(seed), levels=levels)
    found["enob_bits"] = spectrum.analyse(codes)["enob_bits"]
    return found


def lsb_parasitic(p, n, extra):
    """The larger side's measured Cp, and the mean unit over the switched units and the measured
    splits of both sides."""
    unit = sum(extra[name]["measured_split"] + sum(side.msb) + sum(extra[name]["measured_lsb"])
               for side, name in zip((p, n), SIDES)) / (2 * UNITS)
    return max(extra[name]["cp"] for name in SIDES), unit


def main(argv):
    parser = argparse.ArgumentParser(prog="dac_linearity.py")
    parser.add_argument("log", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log"))
    parser.add_argument("--noise-mv", type=float, required=True, help="comparator noise, mV rms at its input")
    parser.add_argument("--temp", help="temperature in C, instead of SIGNOFF_TEMP")
    parser.add_argument("--seed", type=int, default=1, help="seed of the noise")
    options = parser.parse_args(argv)
    if not math.isfinite(options.noise_mv) or options.noise_mv < 0:
        raise BenchError(f"--noise-mv must be a finite value of at least 0, not {options.noise_mv}")
    kelvin = temperature(options.temp)
    check_references()
    try:
        text = pathlib.Path(options.log).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read {options.log}: {error}") from None
    table, extra = weights(read_log(text))

    # the file that python3 -m olicap.model --weights reads, and the loop runs on what it reads back
    out = pathlib.Path(options.log).parent / "weights.json"
    out.write_text(json.dumps(table, indent=1) + "\n")
    try:
        p, n = loop.load_weights(out)
    except loop.WeightsError as error:
        raise BenchError(str(error)) from None
    ktc = ktc_noise([extra[side]["sampling"] for side in SIDES], kelvin)
    found = figures(p, n, options.noise_mv * 1e-3, ktc, options.seed)

    cp, unit = lsb_parasitic(p, n, extra)
    for name in ("dnl_lsb", "inl_lsb", "dnl_histogram_gap_lsb", "enob_bits"):
        print(f"{name} = {found[name]:.6f}")
    print(f"missing_codes = {found['missing_codes']}")
    print(f"lsb_parasitic_units = {cp / unit:.6f}")
    print(f"cp_ff = {cp:.4f}")
    print(f"unit_ff = {unit:.4f}")
    print(f"ktc_mv = {ktc * 1e3:.5f}")
    for side, name in zip((p, n), SIDES):
        print(f"cp_{name}_ff = {extra[name]['cp']:.4f}")
        print(f"cp_model_{name}_ff = {side.lsb_parasitic:.4f}")
        print(f"split_{name}_ff = {extra[name]['measured_split']:.4f}")
        print(f"split_model_{name}_ff = {side.split:.4f}")
        for bit, value in zip(LSB_BITS, extra[name]["direct"]):
            print(f"direct_{name}_{bit}_ff = {value:.4f}")
        print(f"top_parasitic_{name}_ff = {extra[name]['measured_top']:.4f}")
        print(f"sampling_{name}_ff = {extra[name]['sampling']:.4f}")
        print(f"split_spread_{name} = {extra[name]['split_spread']:.6f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"dac_linearity: {error}", file=sys.stderr)
        sys.exit(1)
