"""Linearity yield of the DAC under unit capacitor mismatch, for the two mismatch models of the
SKY130 MIM capacitor and a range of unit sizes. Writes doc/linearity_yield.rst."""

import argparse
import concurrent.futures
import datetime
import pathlib
import subprocess

import numpy as np

from olicap.model import linearity, loop

SAMPLES = 1000
SEED = 2026
DNL_LIMIT = 0.8
INL_LIMIT = 1.0
RUN = 20
# relative sigma of one unit times the square root of its area, in um
MODELS = {"combined": 0.0047, "ngspice": 0.028}
MODEL_NAMES = {"combined": "libs.tech/combined (sw_mm_cmim)", "ngspice": "libs.tech/ngspice (older)"}
UNITS = (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0)
# cap_mim_m3_1 at tt: 2 fF/um2 over the drawn size grown by 0.15 um
CAPACITANCE_PER_AREA = 2.0
GROWTH = 0.15


def unit_sigma(model, unit):
    if model not in MODELS:
        raise ValueError(f"no mismatch model {model!r}; there are {', '.join(MODELS)}")
    if not unit > 0:
        raise ValueError(f"unit size {unit} is not positive")
    return MODELS[model] / unit


def draw_side(rng, sigma):
    """One side's capacitances in units, each group the sum of its own units."""
    def group(count):
        return float(np.sum(1 + sigma * rng.standard_normal(count)))
    return loop.Side(tuple(group(weight) for weight in loop.MSB_WEIGHTS),
                     tuple(group(weight) for weight in loop.LSB_WEIGHTS), group(1))


def passes(dnl, inl, missing):
    """Which linearity rows one sample meets."""
    return {"dnl": dnl <= DNL_LIMIT, "inl": inl <= INL_LIMIT, "codes": missing == 0}


def study(model, unit, samples=SAMPLES, seed=SEED):
    """Counts of samples that pass each row and all of them, and the worst figures seen."""
    sigma = unit_sigma(model, unit)
    rng = np.random.default_rng([seed, list(MODELS).index(model), int(round(unit * 1000))])
    counts = {"dnl": 0, "inl": 0, "codes": 0, "all": 0}
    worst_dnl, worst_inl = [], []
    for _ in range(samples):
        levels = linearity.transition_levels(loop.Converter(draw_side(rng, sigma), draw_side(rng, sigma)))
        dnl, inl = linearity.worst(linearity.dnl(levels)), linearity.worst(linearity.inl(levels))
        missing = linearity.missing_codes(levels)
        passed = passes(dnl, inl, missing)
        for row, ok in passed.items():
            counts[row] += ok
        counts["all"] += all(passed.values())
        worst_dnl.append(dnl)
        worst_inl.append(inl)
    return {"model": model, "unit": unit, "sigma": sigma, "samples": samples, **counts,
            "dnl_median": float(np.median(worst_dnl)), "inl_median": float(np.median(worst_inl))}


def table(results):
    rows = [("model", "unit (um)", "unit C (fF)", "unit sigma", "median worst DNL", "median worst INL",
             "DNL <= 0.8", "INL <= 1.0", "no missing codes", "all three", "20 of 20")]
    for result in results:
        unit = result["unit"]
        capacitance = CAPACITANCE_PER_AREA * (unit + GROWTH) ** 2
        share = result["all"] / result["samples"]
        rows.append((MODEL_NAMES[result["model"]], f"{unit:g}", f"{capacitance:.1f}", f"{100 * result['sigma']:.3f} %",
                     f"{result['dnl_median']:.3f}", f"{result['inl_median']:.3f}",
                     *(f"{result[row] / result['samples']:.3f}" for row in ("dnl", "inl", "codes", "all")),
                     f"{share ** RUN:.3g}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def write(results, command, path):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    meets = [result["unit"] for result in results
             if result["model"] == "ngspice" and (result["all"] / result["samples"]) ** RUN >= 0.9]
    def sampling_pf(unit):
        # each top plate carries 63 7/8 units
        return 63.875 * CAPACITANCE_PER_AREA * (unit + GROWTH) ** 2 / 1000

    smallest = f"{min(meets):g} um" if meets else "none of the sizes studied"
    cost = (f" It samples on {sampling_pf(min(meets)):.2f} pF on each side, against {sampling_pf(UNITS[0]):.2f} pF for the "
            f"{UNITS[0]:g} um unit.") if meets else ""
    text = f"""Linearity yield under unit mismatch
===================================

.. Written by olicap/model/yield_study.py; run it again rather than editing this file.

Each sample draws every unit capacitor of both DAC sides from a Gaussian with the unit sigma of
the model, builds the groups (32, 16, 8, 4, 2 and 1 units on the MSB side, 4, 2 and 1 units and
the one-unit split capacitor on the LSB side) from their own units, and converts with the
behavioural loop (``olicap.model.loop``) without parasitics or noise. A sample passes when its
worst DNL is at most {DNL_LIMIT} LSB, its worst INL (end-point fit) at most {INL_LIMIT} LSB and no code
is missing, as the linearity rows ask of each of their {RUN} samples. The last column is the
chance that {RUN} samples all pass, the share of passing samples to the power {RUN}, so a 1 there
means that every sample of the row passed, not a proof that none can fail.

The unit sigma is the model's coefficient over the square root of the unit's area: 0.47 % um for
sw_mm_cmim of the kit's libs.tech/combined models, which sign-off loads, and 2.8 % um for the
older libs.tech/ngspice model of cap_mim_m3_1. The whole unit is varied, as the older model does,
although the combined model varies only the area term, so the combined rows are slightly
pessimistic. The unit capacitance is the kit's 2 fF/um2 over the drawn size grown by 0.15 um.

{table(results)}

With the older model the smallest unit studied whose {RUN} samples all pass with a chance of at
least 0.9 is {smallest}.{cost} The array's area and the drivers' charge per conversion grow in
the same proportion.

The table was made with ``{command}`` at commit {commit} on {datetime.date.today()}, with {results[0]['samples']}
samples for each row and the seed {SEED}.
"""
    pathlib.Path(path).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olicap.model.yield_study", description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=1, help="worker processes; the result does not depend on it")
    parser.add_argument("--out", default="doc/linearity_yield.rst")
    options = parser.parse_args(argv)
    if options.samples < 1 or options.jobs < 1:
        parser.error("--samples and --jobs must be at least 1")
    tasks = [(model, unit) for model in MODELS for unit in UNITS]
    with concurrent.futures.ProcessPoolExecutor(options.jobs) as pool:
        results = list(pool.map(study, *zip(*tasks), [options.samples] * len(tasks)))
    command = "python3 -m olicap.model.yield_study" + (f" --samples {options.samples}" if options.samples != SAMPLES else "")
    print(write(results, command, options.out))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
