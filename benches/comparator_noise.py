"""Post script of the noise bench: transient S-curve sigma of sar_comparator against its .noise estimate."""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy

from olicap.decisions import NUMBER, BenchError, decision, supply

LINES = {
    "density": (re.compile(rf"^density\s+({NUMBER})\s+({NUMBER})$"), "density V_PER_ROOT_HZ FREQUENCY_HZ"),
    "integration": (re.compile(rf"^integration\s+({NUMBER})$"), "integration SECONDS"),
    "source": (re.compile(rf"^source\s+({NUMBER})\s+({NUMBER})$"), "source STEP_S SIGMA_V"),
    "decision": (re.compile(rf"^decision\s+(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})$"),
                 "decision K INPUT_V OUTP_V OUTN_V"),
}
# the held source must change several times within the integration, or it is no white noise to it
STEPS_PER_INTEGRATION = 10
SOURCE_TOLERANCE = 0.02
MINIMUM_CYCLES = 100
MINIMUM_EACH = 10
ITERATIONS = 100

erfc = numpy.vectorize(math.erfc, otypes=[float])




# log

def read_log(text):
    """{'density': [V/rtHz, Hz], 'integration': [s], 'source': [s, V], 'decision': [[K, V, V, V], ...]}."""
    found = {"decision": []}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        key = next((key for key in LINES if line.lower().startswith(key)), None)
        if key is None:
            continue
        pattern, form = LINES[key]
        match = pattern.match(line)
        if not match:
            raise BenchError(f"line {number} is not {form}: {line!r}")
        values = [float(word) for word in match.groups()]
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"line {number} holds a value that is not finite: {line!r}")
        if key == "decision":
            found["decision"].append(values)
            continue
        if key in found:
            raise BenchError(f"line {number} is a second {key} line")
        if min(values) <= 0:
            raise BenchError(f"line {number} holds a value that is not positive: {line!r}")
        found[key] = values
    for key in LINES:
        if key not in found:
            raise BenchError(f"the log holds no {key} line")
    for index, values in enumerate(found["decision"]):
        if values[0] != index:
            raise BenchError(f"decision {int(values[0])} stands where cycle {index} belongs")
    return found


def sigma_noise(density, integration):
    """Sigma of white noise of one-sided density V/rtHz averaged over a boxcar of the integration time."""
    return density / math.sqrt(2 * integration)


def check_source(density, step, sigma):
    """The held-sample source's low-frequency one-sided density must be the .noise density."""
    source = math.sqrt(2 * step) * sigma
    if abs(source - density) > SOURCE_TOLERANCE * density:
        raise BenchError(f"the transient source has {source:.4g} V/rtHz where .noise gives {density:.4g} V/rtHz")


# probit fit

def probit(inputs, decisions):
    """(mean, sigma) of P(1) = Phi((x - mean) / sigma) by maximum likelihood, Fisher scoring."""
    x = numpy.asarray(inputs, dtype=float)
    y = numpy.asarray(decisions, dtype=float)
    if len(x) < MINIMUM_CYCLES:
        raise BenchError(f"{len(x)} cycles are too few for an S-curve, at least {MINIMUM_CYCLES} are needed")
    ones = int(y.sum())
    if min(ones, len(y) - ones) < MINIMUM_EACH:
        raise BenchError(f"{ones} decisions of 1 and {len(y) - ones} of 0, at least {MINIMUM_EACH} of each are needed")
    center, scale = x.mean(), x.std()
    if scale == 0:
        raise BenchError("every cycle has the same input")

    # The fit runs on the standardized input, since inputs in volts make the information matrix ill-conditioned.
    z = (x - center) / scale
    design = numpy.column_stack([numpy.ones_like(z), z])
    parameters = numpy.array([0.0, 1.0])
    likelihood = log_likelihood(design @ parameters, y)
    converged = False
    with numpy.errstate(all="ignore"):
        for _ in range(ITERATIONS):
            eta = design @ parameters
            p, q = 0.5 * erfc(-eta / math.sqrt(2)), 0.5 * erfc(eta / math.sqrt(2))
            pdf = numpy.exp(-eta ** 2 / 2) / math.sqrt(2 * math.pi)
            weight = numpy.where(p * q > 0, pdf / (p * q), 0.0)
            score = design.T @ ((y - p) * weight)
            information = design.T @ (design * (pdf * weight)[:, None])
            try:
                step = numpy.linalg.solve(information, score)
            except numpy.linalg.LinAlgError:
                break
            if not numpy.all(numpy.isfinite(step)):
                break

            # halve the step until the likelihood does not fall
            for _ in range(30):
                trial = log_likelihood(design @ (parameters + step), y)
                if trial >= likelihood:
                    break
                step = step / 2
            parameters, likelihood = parameters + step, trial
            if numpy.max(numpy.abs(step)) < 1e-10:
                converged = True
                break
    if not converged or not numpy.all(numpy.isfinite(parameters)):
        raise BenchError(f"the S-curve fit does not converge within {ITERATIONS} iterations: "
                         "the decisions show no transition")
    offset, slope = parameters
    if slope <= 0:
        raise BenchError("the fitted S-curve falls with the input: the decisions show no transition")
    sigma = scale / slope
    mean = center - offset * sigma
    if not x.min() <= mean <= x.max():
        raise BenchError(f"the fitted mean {mean * 1e6:.1f} uV lies outside the inputs swept, "
                         f"{x.min() * 1e6:.1f} to {x.max() * 1e6:.1f} uV")
    return mean, sigma


def log_likelihood(eta, y):
    with numpy.errstate(divide="ignore"):
        p, q = 0.5 * erfc(-eta / math.sqrt(2)), 0.5 * erfc(eta / math.sqrt(2))
        return float(numpy.sum(numpy.where(y > 0, numpy.log(p), numpy.log(q))))


def main(argv):
    parser = argparse.ArgumentParser(prog="comparator_noise.py")
    parser.add_argument("log", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log"))
    parser.add_argument("--vdd", help="supply in V, instead of SIGNOFF_VDD")
    options = parser.parse_args(argv)
    vdd = supply(options.vdd)
    try:
        text = pathlib.Path(options.log).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"can't read {options.log}: {error}") from None
    log = read_log(text)

    density, _ = log["density"]
    (integration,) = log["integration"]
    check_source(density, *log["source"])
    step = log["source"][0]
    if step * STEPS_PER_INTEGRATION > integration:
        raise BenchError(f"the source's step of {step:.3g} s is more than a tenth of the integration time {integration:.3g} s")
    expected = sigma_noise(density, integration)
    inputs = [values[1] for values in log["decision"]]
    decisions = [decision(outp, outn, vdd, f"cycle {int(k)}") for k, _, outp, outn in log["decision"]]
    mean, sigma = probit(inputs, decisions)

    print(f"sigma_noise_uv = {expected * 1e6:.3f}")
    print(f"sigma_tran_uv = {sigma * 1e6:.3f}")
    print(f"mean_uv = {mean * 1e6:.3f}")
    print(f"ratio = {sigma / expected:.4f}")
    print(f"cycles = {len(decisions)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        sys.exit(1)
