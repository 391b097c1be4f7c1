"""Linearity yield of the DAC under unit capacitor mismatch, for the two mismatch models of the
SKY130 MIM capacitor and a range of unit sizes, on ideal and on extracted weights. Writes
doc/linearity_yield.rst."""

import argparse
import concurrent.futures
import datetime
import pathlib
import subprocess
import textwrap

import numpy as np

from olicap.model import linearity, loop

SAMPLES = 1000
SEED = 2026
DNL_LIMIT = 0.8
INL_LIMIT = 1.0
RUN = 20
# chance that RUN samples all pass which a unit size must reach
CHANCE = 0.98
# relative sigma of one unit times the square root of its area, in um
MODELS = {"combined": 0.0047, "ngspice": 0.028}
MODEL_NAMES = {"combined": "libs.tech/combined (sw_mm_cmim)", "ngspice": "libs.tech/ngspice (older)"}
UNITS = (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0)
# cap_mim_m3_1 at tt: 2 fF/um2 over the drawn size grown by 0.15 um
CAPACITANCE_PER_AREA = 2.0
GROWTH = 0.15
REPOSITORY = pathlib.Path(__file__).resolve().parents[2]
EXTRACTED = "tests/cases/linearity_yield/sar_dac_tt.json"
EXTRACTED_ORIGIN = ("the weights of both sides in fF that benches/dac_linearity.py wrote from the linearity bench of "
                    "signoff/sar_adc.toml on the RC-extracted sar_dac at tt and nominal supply, run as ``signoff sim "
                    "signoff/sar_adc.toml linearity --corner tt --samples 0`` at commit afc282d")
# unit size of the extracted DAC
DRAWN_UNIT = 2.0


def unit_sigma(model, unit):
    if model not in MODELS:
        raise ValueError(f"no mismatch model {model!r}; there are {', '.join(MODELS)}")
    if not unit > 0:
        raise ValueError(f"unit size {unit} is not positive")
    return MODELS[model] / unit


def unit_capacitance(unit):
    return CAPACITANCE_PER_AREA * (unit + GROWTH) ** 2


def scaled(side, unit):
    """A side of the drawn unit with every capacitance, parasitics included, scaled to a unit of
    another size."""
    ratio = unit_capacitance(unit) / unit_capacitance(DRAWN_UNIT)
    return loop.Side(tuple(value * ratio for value in side.msb), tuple(value * ratio for value in side.lsb),
                     side.split * ratio, side.lsb_parasitic * ratio, side.top_parasitic * ratio)


def draw_side(rng, sigma):
    """One side's capacitances in units, each group the sum of its own units."""
    def group(count):
        return float(np.sum(1 + sigma * rng.standard_normal(count)))
    return loop.Side(tuple(group(weight) for weight in loop.MSB_WEIGHTS),
                     tuple(group(weight) for weight in loop.LSB_WEIGHTS), group(1))


def draw_extracted(rng, side, sigma):
    """One side's extracted capacitances, each group times the mean of its own units' relative
    draws, the parasitics as they are."""
    units = draw_side(rng, sigma)
    def groups(values, sums, weights):
        return tuple(value * total / weight for value, total, weight in zip(values, sums, weights))
    return loop.Side(groups(side.msb, units.msb, loop.MSB_WEIGHTS), groups(side.lsb, units.lsb, loop.LSB_WEIGHTS),
                     side.split * units.split, side.lsb_parasitic, side.top_parasitic)


def figures(p, n):
    """Worst DNL, worst INL and missing codes of the noise-free converter."""
    levels = linearity.transition_levels(loop.Converter(p, n))
    return (linearity.worst(linearity.dnl(levels)), linearity.worst(linearity.inl(levels)),
            linearity.missing_codes(levels))


def passes(dnl, inl, missing):
    """Which linearity rows one sample meets."""
    return {"dnl": dnl <= DNL_LIMIT, "inl": inl <= INL_LIMIT, "codes": missing == 0}


def study(model, unit, samples=SAMPLES, seed=SEED, weights=None):
    """Counts of samples that pass each row and all of them, and the worst figures seen. weights
    holds the two extracted sides of the drawn unit; without them the weights are binary."""
    sigma = unit_sigma(model, unit)
    stream = [seed, list(MODELS).index(model), int(round(unit * 1000))]
    if weights is None:
        rng = np.random.default_rng(stream)
        def draw():
            return draw_side(rng, sigma), draw_side(rng, sigma)
    else:
        rng = np.random.default_rng(stream + [1])
        sides = [scaled(side, unit) for side in weights]
        def draw():
            return tuple(draw_extracted(rng, side, sigma) for side in sides)
    counts = {"dnl": 0, "inl": 0, "codes": 0, "all": 0}
    worst_dnl, worst_inl = [], []
    for _ in range(samples):
        dnl, inl, missing = figures(*draw())
        passed = passes(dnl, inl, missing)
        for row, ok in passed.items():
            counts[row] += ok
        counts["all"] += all(passed.values())
        worst_dnl.append(dnl)
        worst_inl.append(inl)
    return {"model": model, "weights": "ideal" if weights is None else "extracted", "unit": unit, "sigma": sigma,
            "samples": samples, **counts,
            "dnl_median": float(np.median(worst_dnl)), "inl_median": float(np.median(worst_inl))}


def chance(result):
    """Chance that RUN samples all pass: the share of passing samples to the power RUN."""
    return (result["all"] / result["samples"]) ** RUN


def smallest_unit(results, model, weights):
    """Smallest unit size of one model and kind of weights whose chance reaches CHANCE, or None."""
    meets = [result["unit"] for result in results
             if result["model"] == model and result["weights"] == weights and chance(result) >= CHANCE]
    return min(meets) if meets else None


def table(results):
    rows = [("model", "weights", "unit (um)", "unit C (fF)", "unit sigma", "median worst DNL", "median worst INL",
             "DNL <= 0.8", "INL <= 1.0", "no missing codes", "all three", "20 of 20")]
    for result in results:
        unit = result["unit"]
        rows.append((MODEL_NAMES[result["model"]], result["weights"], f"{unit:g}", f"{unit_capacitance(unit):.1f}",
                     f"{100 * result['sigma']:.3f} %", f"{result['dnl_median']:.3f}", f"{result['inl_median']:.3f}",
                     *(f"{result[row] / result['samples']:.3f}" for row in ("dnl", "inl", "codes", "all")),
                     f"{chance(result):.3g}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def revision():
    """The commit, and whether the model's code differs from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=REPOSITORY, capture_output=True, text=True,
                              check=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "olicap/model")
    return f"{commit} with uncommitted changes to olicap/model" if changed else commit


def write(results, command, path, extracted):
    """The document. extracted names the weights file (file, origin) and gives the loop's DNL and
    INL on its own weights (dnl, inl)."""
    def sampling_pf(unit):
        # each top plate carries 63 7/8 units
        return 63.875 * unit_capacitance(unit) / 1000

    def size(unit):
        return f"{unit:g} um" if unit is not None else "none of the sizes studied"

    ideal_unit = smallest_unit(results, "ngspice", "ideal")
    extracted_unit = smallest_unit(results, "ngspice", "extracted")
    cost = (f" At {extracted_unit:g} um each side samples on {sampling_pf(extracted_unit):.2f} pF of units, against "
            f"{sampling_pf(UNITS[0]):.2f} pF at {UNITS[0]:g} um; the array's area and the drivers' charge per "
            f"conversion grow in the same proportion.") if extracted_unit not in (None, UNITS[0]) else ""
    def paragraph(*sentences):
        return textwrap.fill(" ".join(sentences), width=100, break_long_words=False, break_on_hyphens=False)

    title = "Linearity yield under unit mismatch"
    parts = [
        f"{title}\n{'=' * len(title)}",
        ".. Written by olicap/model/yield_study.py; run it again rather than editing this file.",
        paragraph(
            "In the rows of ideal weights each sample draws every unit capacitor of both DAC sides from a",
            "Gaussian with the unit sigma of the model, builds the groups (32, 16, 8, 4, 2 and 1 units on the",
            "MSB side, 4, 2 and 1 units and the one-unit split capacitor on the LSB side) from their own units,",
            "and converts with the behavioural loop (``olicap.model.loop``) without parasitics or noise. A",
            f"sample passes when its worst DNL is at most {DNL_LIMIT} LSB, its worst INL (end-point fit) at most",
            f"{INL_LIMIT} LSB and no code is missing, as the linearity rows ask of each of their {RUN} samples. The",
            f"last column is the chance that {RUN} samples all pass, the share of passing samples to the power",
            f"{RUN}, so a 1 there means that every sample of the row passed, not a proof that none can fail."),
        paragraph(
            "The unit sigma is the model's coefficient over the square root of the unit's area: 0.47 % um for",
            "sw_mm_cmim of the kit's libs.tech/combined models, which sign-off loads, and 2.8 % um for the",
            "older libs.tech/ngspice model of cap_mim_m3_1. The whole unit is varied, as the older model does,",
            "although the combined model varies only the area term, so the combined rows are slightly",
            "pessimistic. The unit capacitance is the kit's 2 fF/um2 over the drawn size grown by 0.15 um."),
        paragraph(
            f"The rows of extracted weights start from {extracted['file']}: {extracted['origin']}.",
            "Its LSB and split values are the loop's equivalents, which reproduce the measured charges exactly,",
            "couplings from the LSB bottom plates straight to the MSB top plate included, and its parasitics",
            "are the matching ones. With no mismatch the loop gives these weights a DNL of",
            f"{extracted['dnl']:.3f} LSB and an INL of {extracted['inl']:.3f} LSB. Each sample multiplies every",
            "group of each side, the split included, by the mean of its own units' relative draws, which also",
            "varies the couplings folded into the LSB and split values, and keeps the parasitics as extracted.",
            f"For unit sizes other than the drawn {DRAWN_UNIT:g} um every capacitance of the file, parasitics",
            "included, is scaled by the ratio of the unit capacitances. This holds each parasitic at its",
            "extracted share of the unit, which is pessimistic for larger units, since the wiring grows more",
            "slowly than the area. The extracted rows of one model thus differ only in the unit sigma."),
        table(results),
        paragraph(
            f"With the older model the smallest unit studied whose {RUN} samples all pass with a chance of at",
            f"least {CHANCE} is {size(ideal_unit)} with ideal weights and {size(extracted_unit)} with the",
            f"extracted weights.{cost}"),
        paragraph(
            f"The table was made with ``{command}`` at commit {revision()} on {datetime.date.today()}, with",
            f"{results[0]['samples']} samples for each row and the seed {SEED}."),
    ]
    text = "\n\n".join(parts) + "\n"
    pathlib.Path(path).write_text(text)
    return text


def shown(path):
    """A path as the document names it: from the top of the repository when it lies inside."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(REPOSITORY)) if path.is_relative_to(REPOSITORY) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olicap.model.yield_study", description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=1, help="worker processes; the result does not depend on it")
    parser.add_argument("--weights", metavar="FILE.json", default=str(REPOSITORY / EXTRACTED),
                        help=f"extracted weights of the {DRAWN_UNIT:g} um unit, as olicap.model reads them "
                             f"(default {EXTRACTED})")
    parser.add_argument("--weights-origin", metavar="TEXT",
                        help="what the weights file holds and which run measured it, for the document; "
                             "needed for any file but the default")
    parser.add_argument("--out", default="doc/linearity_yield.rst")
    options = parser.parse_args(argv)
    if options.samples < 1 or options.jobs < 1:
        parser.error("--samples and --jobs must be at least 1")
    default = pathlib.Path(options.weights).resolve() == REPOSITORY / EXTRACTED
    if not default and not options.weights_origin:
        parser.error(f"--weights {options.weights} needs --weights-origin to say what it holds")
    try:
        weights = loop.load_weights(options.weights)
    except loop.WeightsError as error:
        parser.error(str(error))
    dnl, inl, _ = figures(*weights)
    extracted = {"file": shown(options.weights), "origin": options.weights_origin or EXTRACTED_ORIGIN,
                 "dnl": dnl, "inl": inl}

    tasks = [(model, unit, None) for model in MODELS for unit in UNITS]
    tasks += [(model, unit, weights) for model in MODELS for unit in UNITS]
    with concurrent.futures.ProcessPoolExecutor(options.jobs) as pool:
        results = list(pool.map(study, *zip(*[(model, unit, options.samples, SEED, kind)
                                                for model, unit, kind in tasks])))
    command = "python3 -m olicap.model.yield_study"
    command += f" --samples {options.samples}" if options.samples != SAMPLES else ""
    command += f" --weights {shown(options.weights)}" if not default else ""
    print(write(results, command, options.out, extracted))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
