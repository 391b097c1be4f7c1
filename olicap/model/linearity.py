"""Static linearity of a converter: transition levels, DNL, INL and missing codes, and DNL again
from a sine histogram."""

import math

import numpy as np

from olicap.model.loop import CODES

BISECTIONS = 80
HISTOGRAM_SAMPLES = 1 << 18
HISTOGRAM_CYCLES = 40503        # odd, so every phase of the record is distinct
OVERDRIVE = 1.02


def transition_levels(converter):
    """Input at which each code k = 1 .. 1023 starts, noise left out. A SAR conversion is monotonic
    in its input, so each level is found by bisection on code >= k."""
    quiet = type(converter)(converter.p, converter.n, offset=converter.offset)
    wanted = np.arange(1, CODES)
    low = np.full(wanted.shape, -quiet.span())
    high = np.full(wanted.shape, quiet.span())
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        above = quiet.convert(middle) >= wanted
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return high


def _check_levels(levels):
    levels = np.asarray(levels, float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"need {CODES - 1} finite transition levels, got shape {levels.shape}")
    if levels[-1] <= levels[0]:
        raise ValueError("the last transition level is not above the first")
    return levels


def mean_lsb(levels):
    levels = _check_levels(levels)
    return (levels[-1] - levels[0]) / (CODES - 2)


def dnl(levels):
    """DNL of codes 1 .. 1022, in LSB of the end-point line."""
    levels = _check_levels(levels)
    return np.diff(levels) / mean_lsb(levels) - 1


def inl(levels):
    """INL of the transitions into codes 1 .. 1023 against the end-point line, in LSB."""
    levels = _check_levels(levels)
    return (levels - levels[0]) / mean_lsb(levels) - np.arange(CODES - 1)


def missing_codes(levels):
    """Codes 1 .. 1022 that no input gives."""
    widths = np.diff(_check_levels(levels))
    return int(np.count_nonzero(widths <= 0))


def worst(values):
    """Largest magnitude, whatever its sign or place."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to take the worst of")
    return float(np.max(np.abs(values)))


def histogram_levels(converter, levels=None, samples=HISTOGRAM_SAMPLES, cycles=HISTOGRAM_CYCLES):
    """Transition levels from the code histogram of a sine that overdrives the measured full
    scale (from levels, the converter's own transition levels when given), with noise left out:
    T_k = C - A cos(pi CH_(k-1) / M)."""
    if math.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples repeat phases")
    quiet = type(converter)(converter.p, converter.n, offset=converter.offset)
    levels = transition_levels(quiet) if levels is None else _check_levels(levels)
    centre = (levels[0] + levels[-1]) / 2
    amplitude = OVERDRIVE * mean_lsb(levels) * CODES / 2
    phase = 2 * np.pi * ((np.arange(samples) * cycles) % samples) / samples
    codes = quiet.convert(centre + amplitude * np.sin(phase + 0.5 * 2 * np.pi / samples))
    counts = np.bincount(codes, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the sine does not reach both end codes")
    below = np.cumsum(counts)[:-1]
    return centre - amplitude * np.cos(np.pi * below / samples)


def figures(converter, levels=None):
    """dnl_lsb, inl_lsb, missing_codes and dnl_histogram_gap_lsb of a converter, whose
    transition levels may be given."""
    levels = transition_levels(converter) if levels is None else _check_levels(levels)
    from_histogram = histogram_levels(converter, levels)
    steps = dnl(levels)
    return {
        "dnl_lsb": worst(steps),
        "inl_lsb": worst(inl(levels)),
        "missing_codes": missing_codes(levels),
        "dnl_histogram_gap_lsb": worst(steps - dnl(from_histogram)),
    }
