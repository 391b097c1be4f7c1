"""Linearity and ENOB of the SAR loop for a file of DAC weights."""

import argparse
import sys

import numpy as np

from olicap.model import linearity, loop, spectrum


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olicap.model", description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--weights", metavar="FILE.json", help="capacitances of both sides")
    source.add_argument("--ideal", action="store_true", help="binary weights and no parasitics")
    parser.add_argument("--noise-mv", type=float, default=0.0, help="comparator noise, mV rms at its input")
    parser.add_argument("--ktc-mv", type=float, default=0.0, help="sampling noise, mV rms differential")
    parser.add_argument("--offset-mv", type=float, default=0.0, help="comparator offset, mV")
    parser.add_argument("--seed", type=int, default=1, help="seed of the noise")
    options = parser.parse_args(argv)

    for name in ("noise_mv", "ktc_mv"):
        value = getattr(options, name)
        if not value >= 0 or not np.isfinite(value):
            parser.error(f"--{name.replace('_', '-')} must be a finite value of at least 0, not {value}")
    if not np.isfinite(options.offset_mv):
        parser.error(f"--offset-mv must be finite, not {options.offset_mv}")
    try:
        p, n = (loop.ideal_side(), loop.ideal_side()) if options.ideal else loop.load_weights(options.weights)
    except loop.WeightsError as error:
        print(f"olicap.model: {error}", file=sys.stderr)
        return 2

    converter = loop.Converter(p, n, offset=options.offset_mv * 1e-3, comparator_noise=options.noise_mv * 1e-3,
                               ktc_noise=options.ktc_mv * 1e-3)
    levels = linearity.transition_levels(converter)
    found = linearity.figures(converter, levels)
    codes = spectrum.record(converter, np.random.default_rng(options.seed), levels=levels)
    found["enob_bits"] = spectrum.analyse(codes)["enob_bits"]
    for name in ("dnl_lsb", "inl_lsb", "missing_codes", "dnl_histogram_gap_lsb", "enob_bits"):
        print(f"{name} = {found[name]:.6g}" if name != "missing_codes" else f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
