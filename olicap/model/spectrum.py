"""ENOB, SINAD and SFDR of a coherent sine record."""

import math

import numpy as np

from olicap.model.linearity import mean_lsb, transition_levels
from olicap.model.loop import CODES

POINTS = 1024
CYCLES = 51
LEVEL_DB = -0.5


def record(converter, rng=None, points=POINTS, cycles=CYCLES, level_db=LEVEL_DB, levels=None):
    """Codes of a sine at level_db of the measured full scale (1024 LSB of the end-point line,
    centred between the first and last transition). levels are the converter's transition
    levels, found here when not given."""
    if math.gcd(points, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {points} points is not coherent with distinct phases")
    if levels is None:
        levels = transition_levels(converter)
    centre = (levels[0] + levels[-1]) / 2
    amplitude = 10 ** (level_db / 20) * mean_lsb(levels) * CODES / 2
    # half a sample of phase keeps samples off the sine's zero crossings, where an ideal
    # converter's record would put a sample exactly on the mid-scale transition
    phase = 2 * np.pi * (cycles * np.arange(points) + 0.5) / points
    return converter.convert(centre + amplitude * np.sin(phase), rng)


def analyse(codes, cycles=CYCLES):
    """SINAD and SFDR in dB, ENOB = (SINAD - 1.76) / 6.02 with no correction for the level, and
    the bin of the largest spur."""
    codes = np.asarray(codes, float)
    points = codes.size
    if codes.ndim != 1 or points < 8 or points % 2 or not 0 < cycles < points // 2:
        raise ValueError(f"a record of {codes.shape} points can't hold {cycles} cycles")
    spectrum = np.abs(np.fft.rfft(codes)) ** 2
    spectrum[1:-1] *= 2
    signal = spectrum[cycles]
    rest = spectrum.copy()
    rest[[0, cycles]] = 0.0
    if signal <= 0 or rest.sum() <= 0:
        raise ValueError("the record has no signal or no noise to compare")
    spur = int(np.argmax(rest))
    sinad = 10 * math.log10(signal / rest.sum())
    sfdr = 10 * math.log10(signal / rest[spur])
    return {"sinad_db": sinad, "sfdr_db": sfdr, "enob_bits": (sinad - 1.76) / 6.02, "spur_bin": spur}
