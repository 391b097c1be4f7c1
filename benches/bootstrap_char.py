"""Characterisation of sar_bootstrap, through signoff's simulation set-up."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

import numpy

from olicap import characterise
from olicap.model import spectrum as spectrum_model
from olicap.characterise import CharError, digest, grid, source

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/bootstrap_char.toml"
CELL = "sar_bootstrap"
WORK = "build/bootstrap_char/runs"
REPORT = "build/bootstrap_char/report.rst"

CORNERS = ("tt", "ss_hot", "ff_cold")
LSB_MV = 1.953
VCM = 0.9
LOW, HIGH = 0.4, 1.4
TRACKING_LIMIT_MV = 0.49
POWER_BUDGET_UW = 40.0
CORES = 4

# tag, load at the start, input
STEPS = (("cm_low", VCM, LOW), ("cm_high", VCM, HIGH), ("low_high", LOW, HIGH), ("high_low", HIGH, LOW))
TRACKING_NS = 12.5
SAMPLE_MHZ = 20.0
LOAD_FF = 788.0
# held values read this long after CLK starts to fall
READ_NS = 5.0
# hold: the inputs move this long after CLK starts to fall
SETTLED_NS = 2.0
# coherent record of the distortion deck
RECORD_SAMPLES = 64
RECORD_CYCLES = 3
AMPLITUDE = 0.5
PEDESTAL_LEVELS = 9
CONVERSION_NS = 32.0
POWER_PERIODS = 8

# folder, benches, corners and cores of each signoff sim call
RUNS = [
    ("tracking", ("char_tracking",), CORNERS, 3),
    ("distortion", ("char_distortion",), ("tt", "ss_hot"), 2),
    ("pedestal", ("char_pedestal",), ("tt", "ss_hot"), 2),
    ("hold", ("char_hold",), ("ss_hot",), 1),
    ("power", ("char_power",), ("tt",), 1),
]

# ngspice's error lines and an aborted analysis; figure names such as error_mv_cm_low don't match
NGSPICE_ERROR = re.compile(r"(?i)^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted")


# reading the logs

def figures(text, names, where):
    return characterise.figures(text, names, where, NGSPICE_ERROR)


def netlist(path, schematic):
    """The netlist of the cell that signoff simulates under the config: the extracted one where the cell has a
    layout, else the schematic."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"can't read {path}: {error}") from None
    cells = [cell for cell in data.get("cell", []) if cell.get("name") == CELL]
    if len(cells) != 1:
        raise CharError(f"{path} must have one [[cell]] named {CELL}, not {len(cells)}")
    cell = cells[0]
    key = "schematic" if schematic or not cell.get("layout") else "extracted"
    value = cell.get(key)
    if not isinstance(value, str) or not value or "$" in value:
        raise CharError(f"{path} gives {CELL} no plain {key} path")
    return key, value


def close(value, wanted, tolerance, what, where):
    if abs(value - wanted) > tolerance:
        raise CharError(f"{where}: {what} is {value:g}, not {wanted:g}")


SETTINGS = {"sample_mhz": (SAMPLE_MHZ, "the sample rate (MHz)"), "load_ff": (LOAD_FF, "the load (fF)"),
            "tracking_ns": (TRACKING_NS, "the tracking time (ns)"), "read_ns": (READ_NS, "the read time (ns)"),
            "settled_ns": (SETTLED_NS, "the time before the inputs move (ns)"),
            "conversion_ns": (CONVERSION_NS, "the conversion (ns)")}


COMMON = ("sample_mhz", "load_ff", "tracking_ns")


def read_settings(text, names, settings, where):
    """The figures of names, once the deck's settings that the report states are found to be its own."""
    values = figures(text, names + list(settings), where)
    for name in settings:
        wanted, what = SETTINGS[name]
        close(values[name], wanted, wanted * 1e-6, what, where)
    return values


# each bench's figures

def tracking(text, where):
    names = [f"{kind}_{tag}" for tag, _, _ in STEPS for kind in ("start_v", "input_v", "error_mv", "settle_ns")]
    values = read_settings(text, names, COMMON, where)
    result = {"error_uv": {}, "settle_ns": {}}
    for tag, start, target in STEPS:
        close(values[f"start_v_{tag}"], start, 5e-3, f"the load's start before step {tag}", where)
        close(values[f"input_v_{tag}"], target, 1e-6, f"the input of step {tag}", where)
        settle = values[f"settle_ns_{tag}"]
        if not 0 < settle <= TRACKING_NS:
            raise CharError(f"{where}: the settling time of step {tag} is {settle:g} ns, outside the tracking phase")
        result["error_uv"][tag] = values[f"error_mv_{tag}"] * 1000
        result["settle_ns"][tag] = settle
    return result


def worst_error(error_uv):
    """The error of greatest magnitude and its step."""
    tag = max(error_uv, key=lambda key: abs(error_uv[key]))
    return error_uv[tag], tag


def slowest_settling(settle_ns):
    """The greatest settling time and its step."""
    tag = max(settle_ns, key=lambda key: settle_ns[key])
    return settle_ns[tag], tag


def harmonic_at(spur, cycles, count):
    """The lowest harmonic of the sine that folds onto the bin spur."""
    for order in range(2, count + 1):
        folded = order * cycles % count
        if min(folded, count - folded) == spur:
            return order
    raise CharError(f"no harmonic of a sine at bin {cycles} of {count} folds onto bin {spur}")


def spectrum(samples, cycles):
    """SFDR, SINAD and ENOB of a coherent record of a sine of `cycles` cycles. DC is left out, and every other
    bin but the sine's counts as noise and distortion."""
    values = numpy.asarray(samples, dtype=float)
    count = len(values)
    if count < 8 or count % 2 or not 0 < cycles < count // 2 or math.gcd(cycles, count) != 1:
        raise CharError(f"{count} samples over {cycles} cycles is no coherent record")
    if not numpy.all(numpy.isfinite(values)):
        raise CharError("the record has a value that is not finite")
    # a sine of amplitude A has 2 |X| / N in its bin
    amplitude = 2 * abs(numpy.fft.rfft(values)[cycles]) / count
    try:
        found = spectrum_model.analyse(values, cycles)
    except ValueError as error:
        raise CharError(f"the record can't be analysed: {error}") from None
    spur = found["spur_bin"]
    if not found["sfdr_db"] > 0:
        raise CharError(f"bin {spur}, not the sine's bin {cycles}, is the largest in the record")
    return {"amplitude": amplitude, "sfdr_db": found["sfdr_db"], "sinad_db": found["sinad_db"],
            "enob": found["enob_bits"], "spur_bin": spur, "spur_harmonic": harmonic_at(spur, cycles, count)}


def distortion(text, where):
    names = ["samples_count", "cycles_count", "supply_uw", "clock_uw"]
    names += [f"held_{side}_mv_{index}" for index in range(RECORD_SAMPLES) for side in ("p", "n")]
    values = read_settings(text, names, COMMON + ("read_ns",), where)
    if values["samples_count"] != RECORD_SAMPLES or values["cycles_count"] != RECORD_CYCLES:
        raise CharError(f"{where}: the deck records {values['samples_count']:g} samples over "
                        f"{values['cycles_count']:g} cycles, not {RECORD_SAMPLES} over {RECORD_CYCLES}")
    positive = [values[f"held_p_mv_{index}"] / 1000 for index in range(RECORD_SAMPLES)]
    negative = [values[f"held_n_mv_{index}"] / 1000 for index in range(RECORD_SAMPLES)]
    differential = [p - n for p, n in zip(positive, negative)]
    result = {"differential": spectrum(differential, RECORD_CYCLES), "single": spectrum(positive, RECORD_CYCLES)}
    amplitude = result["differential"]["amplitude"]
    if abs(amplitude - 2 * AMPLITUDE) > 0.05 * 2 * AMPLITUDE:
        raise CharError(f"{where}: the differential samples' sine is {amplitude:g} V, not near {2 * AMPLITUDE:g} V")
    result["power"] = power_figures(values, where)
    return result


def fit(inputs, outputs):
    """Slope and largest distance from the least-squares line."""
    slope, intercept = numpy.polyfit(inputs, outputs, 1)
    residual = numpy.asarray(outputs) - (slope * numpy.asarray(inputs) + intercept)
    return float(slope), float(numpy.max(numpy.abs(residual)))


def spread(values):
    return max(values) - min(values)


def pedestal(text, where):
    names = ["levels_count"]
    for index in range(PEDESTAL_LEVELS):
        names += [f"{kind}_{side}_{unit}_{index}" for kind, unit in (("input", "v"), ("pedestal", "mv"))
                  for side in ("p", "n")]
    values = read_settings(text, names, COMMON + ("read_ns",), where)
    if values["levels_count"] != PEDESTAL_LEVELS:
        raise CharError(f"{where}: the deck runs {values['levels_count']:g} levels, not {PEDESTAL_LEVELS}")
    levels, single, differential = [], [], []
    for index in range(PEDESTAL_LEVELS):
        level = LOW + index * (HIGH - LOW) / (PEDESTAL_LEVELS - 1)
        close(values[f"input_p_v_{index}"], level, 1e-6, f"the P input of level {index}", where)
        close(values[f"input_n_v_{index}"], 2 * VCM - level, 1e-6, f"the N input of level {index}", where)
        levels.append(level)
        single.append(values[f"pedestal_p_mv_{index}"])
        differential.append(values[f"pedestal_p_mv_{index}"] - values[f"pedestal_n_mv_{index}"])
    inputs = [2 * (level - VCM) for level in levels]
    single_slope, single_residual = fit(levels, single)
    differential_slope, differential_residual = fit(inputs, differential)
    return {"levels": levels, "single_mv": single, "differential_mv": differential,
            "single": {"spread_mv": spread(single), "slope": single_slope, "residual_mv": single_residual},
            "differential": {"spread_mv": spread(differential), "slope": differential_slope,
                             "residual_mv": differential_residual}}


def hold(text, where):
    names = ["held_p_v", "held_n_v", "input_p_v", "input_n_v"]
    names += [f"{kind}_{side}_mv" for kind in ("feedthrough", "leakage") for side in ("p", "n")]
    values = read_settings(text, names, COMMON + ("settled_ns", "read_ns", "conversion_ns"), where)
    close(values["held_p_v"], LOW, 0.05, "the P side's held value", where)
    close(values["held_n_v"], HIGH, 0.05, "the N side's held value", where)
    close(values["input_p_v"], HIGH, 1e-6, "the P side's input in hold", where)
    close(values["input_n_v"], LOW, 1e-6, "the N side's input in hold", where)
    result = {}
    for side in ("p", "n"):
        feedthrough, leakage = values[f"feedthrough_{side}_mv"], values[f"leakage_{side}_mv"]
        result[side] = {"feedthrough_mv": feedthrough, "leakage_mv": leakage, "droop_mv": feedthrough + leakage}
    result["differential"] = {key: result["p"][key] - result["n"][key] for key in result["p"]}
    return result


def worst_droop(found):
    """The side whose droop has the greatest magnitude, and that droop."""
    side = max(("p", "n"), key=lambda key: abs(found[key]["droop_mv"]))
    return found[side]["droop_mv"], side


def power_figures(values, where):
    if not values["supply_uw"] > 0:
        raise CharError(f"{where}: the switches draw no power from VDD")
    return {"supply_uw": values["supply_uw"], "clock_uw": values["clock_uw"]}


def power(text, where):
    values = read_settings(text, ["periods_count", "supply_uw", "clock_uw"], COMMON, where)
    if values["periods_count"] != POWER_PERIODS:
        raise CharError(f"{where}: the deck averages over {values['periods_count']:g} periods, not {POWER_PERIODS}")
    return power_figures(values, where)


# limits

def failures(results):
    """Each figure past its limit, as a sentence."""
    found = []
    for corner, measured in results["tracking"].items():
        for tag, _, _ in STEPS:
            error = measured["error_uv"][tag]
            if abs(error) > TRACKING_LIMIT_MV * 1000:
                found.append(f"the tracking error of step {tag} at {corner} is {error / 1000:.3f} mV, past "
                             f"{TRACKING_LIMIT_MV} mV")
    for pattern, measured in (("alternating", results["power"]), ("sine", results["distortion"]["tt"]["power"])):
        if measured["supply_uw"] > POWER_BUDGET_UW:
            found.append(f"the supply power with the {pattern} inputs is {measured['supply_uw']:.2f} uW, past "
                         f"{POWER_BUDGET_UW:g} uW")
    return found


# the report

STEP_TEXT = {"cm_low": "0.9 to 0.4 V", "cm_high": "0.9 to 1.4 V", "low_high": "0.4 to 1.4 V",
             "high_low": "1.4 to 0.4 V"}


def verdict(ok):
    return "yes" if ok else "no"


def report(results, source, view, failed, config=CONFIG):
    def run(bench, corner):
        return f"{bench} at {corner}, {source}"

    netlist_text = {"extracted": "its extracted netlist",
                    "schematic": "its schematic, not its layout"}[view]
    lines = ["Bootstrapped switch characterisation", "====================================", "",
             f"Written by benches/bootstrap_char.py from {config}.", "",
             f"We simulate sar_bootstrap on {netlist_text}, through signoff's own simulation set-up at the",
             "corners of the ADC's limits file. Each switch drives 788 fF, just above one side of the DAC at ss_hot",
             "(783.9 fF with its top plate's parasitic), from an ideal input. CLK runs at 20 MS/s and is high for 12.5 ns from the",
             "start of its rise to the start of its fall, and the falling edge samples. 1 LSB is 1.953 mV at the",
             "input. The Run column names the bench, the corner, the project's commit and the first 12 hex digits",
             "of the sha256 of the simulated netlist.", ""]

    # tracking error
    lines += ["Tracking error", "--------------", "",
              "An ideal switch presets the load before each tracking phase, and the error is v(out) - v(in) 5 ps",
              "before CLK starts to fall. The settling time runs from the start of CLK's rise to the last time the",
              f"error exceeds a quarter LSB ({TRACKING_LIMIT_MV} mV), the limit of the error.", ""]
    header = ["Corner"] + [f"{STEP_TEXT[tag]} (uV)" for tag, _, _ in STEPS] + ["Slowest settling (ns)",
                                                                                  "Within limit", "Run"]
    rows = []
    for corner in CORNERS:
        found = results["tracking"][corner]
        error, _ = worst_error(found["error_uv"])
        settle, _ = slowest_settling(found["settle_ns"])
        rows.append([corner] + [f"{found['error_uv'][tag]:.4f}" for tag, _, _ in STEPS]
                    + [f"{settle:.2f}", verdict(abs(error) <= TRACKING_LIMIT_MV * 1000), run("char_tracking", corner)])
    lines += [grid(header, rows), ""]

    # distortion
    frequency_khz = RECORD_CYCLES / RECORD_SAMPLES * 20e3
    lines += ["Distortion", "----------", "",
              f"The P switch samples 0.9 V plus a {AMPLITUDE} V sine and the N switch 0.9 V minus it. The record is",
              f"coherent, {RECORD_SAMPLES} samples over {RECORD_CYCLES} cycles ({frequency_khz:.1f} kHz). Each load "
              "is reset to VCM for",
              "3 ns before each tracking phase, and each held value is read 5 ns after CLK starts to fall. SFDR",
              "and SINAD come from numpy's FFT with no window, leaving out DC, and the ENOB is (SINAD - 1.76) /",
              "6.02: what the sampled values alone allow. The harmonic named is the lowest that folds onto the",
              "largest spur.", ""]
    header = ["Corner", "Signal", "SFDR (dB)", "Largest spur", "SINAD (dB)", "ENOB (bit)", "Run"]
    rows = []
    for corner in ("tt", "ss_hot"):
        for key, label in (("differential", "P - N"), ("single", "P alone")):
            found = results["distortion"][corner][key]
            rows.append([corner, label, f"{found['sfdr_db']:.1f}",
                         f"bin {found['spur_bin']}, harmonic {found['spur_harmonic']}", f"{found['sinad_db']:.1f}",
                         f"{found['enob']:.2f}", run("char_distortion", corner)])
    lines += [grid(header, rows), ""]

    # pedestal
    lines += ["Pedestal", "--------", "",
              "The P input sits at each level and the N input at its complement about 0.9 V. The pedestal is the",
              "held value 5 ns after CLK starts to fall minus the tracked value 5 ps before. The differential",
              "pedestal is the P side's less the N side's, and its input is the differential one.", ""]
    header = ["P input (V)"] + [f"{side} at {corner} (mV)" for corner in ("tt", "ss_hot")
                                for side in ("P side", "Differential")]
    rows = []
    for index in range(PEDESTAL_LEVELS):
        row = [f"{results['pedestal']['tt']['levels'][index]:.3f}"]
        for corner in ("tt", "ss_hot"):
            found = results["pedestal"][corner]
            row += [f"{found['single_mv'][index]:.4f}", f"{found['differential_mv'][index]:.4f}"]
        rows.append(row)
    lines += [grid(header, rows), ""]
    lines += ["The slope is that of the least-squares line through the pedestals against the input, and the",
              "residual the largest distance from that line, the part that distorts.", ""]
    rows = []
    for corner in ("tt", "ss_hot"):
        for key, label in (("single", "P side"), ("differential", "differential")):
            found = results["pedestal"][corner][key]
            rows.append([corner, label, f"{found['spread_mv']:.4f}", f"{found['spread_mv'] / LSB_MV:.3f}",
                         f"{found['slope']:.4f}", f"{found['residual_mv'] * 1000:.2f}", run("char_pedestal", corner)])
    lines += [grid(["Corner", "Signal", "Spread (mV)", "Spread (LSB)", "Slope (mV/V)", "Residual (uV)", "Run"],
                   rows), ""]

    # hold
    found = results["hold"]
    droop, side = worst_droop(found)
    lines += ["Hold", "----", "",
              "The P side holds 0.4 V and the N side 1.4 V. 2 ns after CLK starts to fall both inputs ramp in",
              f"1 ns to the other extreme and stay there until the conversion's {CONVERSION_NS:g} ns have passed. "
              "The",
              "feedthrough is the change of the held value from 2 ns to 5 ns after the edge, the leakage its",
              f"change from 5 ns to {CONVERSION_NS:g} ns, and the droop their sum. The worst droop is "
              f"{droop:.5f} mV, on the",
              f"{side.upper()} side.", ""]
    rows = []
    for key, label in (("p", "P, held 0.4 V, input 1.4 V"), ("n", "N, held 1.4 V, input 0.4 V"),
                       ("differential", "P - N")):
        measured = found[key]
        rows.append([label, f"{measured['feedthrough_mv']:.5f}", f"{measured['leakage_mv']:.5f}",
                     f"{measured['droop_mv']:.5f}", run("char_hold", "ss_hot")])
    lines += [grid(["Side", "Feedthrough (mV)", "Leakage (mV)", "Droop (mV)", "Run"], rows), ""]

    # power
    lines += ["Power", "-----", "",
              "Two switches run at 20 MS/s with complementary inputs and their loads reset to VCM before each",
              "tracking phase. The supply power is the average VDD current times VDD over whole periods: 8 with",
              "the inputs alternating between 0.4 V and 1.4 V on successive samples, and the 64 of the distortion",
              "record with the sine. CLK comes from an ideal source and drives gates only, so what it gives is",
              "not in VDD and stands in a column of its own. It can be negative: a node that VDD drives in step",
              "with CLK gives energy back to the source through its coupling to CLK.", ""]
    rows = []
    for label, found, bench in (("alternating 0.4 V and 1.4 V", results["power"], "char_power"),
                                ("sine", results["distortion"]["tt"]["power"], "char_distortion")):
        rows.append([label, f"{found['supply_uw']:.3f}", f"{found['clock_uw']:.4f}",
                     verdict(found["supply_uw"] <= POWER_BUDGET_UW), run(bench, "tt")])
    lines += [grid(["Inputs", "Supply, both switches (uW)", "CLK source (uW)",
                    f"Within {POWER_BUDGET_UW:g} uW", "Run"], rows), ""]

    lines += ["Limits", "------", ""]
    if failed:
        lines += ["These figures are past their limits:", ""] + [f"- {text[0].upper()}{text[1:]}." for text in failed]
    else:
        lines += [f"Every tracking error is within {TRACKING_LIMIT_MV} mV and both powers within "
                  f"{POWER_BUDGET_UW:g} uW."]
    lines.append("")
    return "\n".join(lines)


# provenance

# simulation

def command(config, benches, corners, cores, folder, schematic):
    return (["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", str(cores), "--out", str(folder)]
            + (["--schematic"] if schematic else []))


def simulate(config, work, cores, schematic):
    """Runs the signoff sim calls within the core count; returns each bench's log by (bench, corner)."""
    def run(benches, corners, used, folder):
        return command(config, benches, corners, used, folder, schematic)

    return characterise.simulate(RUNS, run, ROOT, work, cores)


def analyse(logs):
    def log(bench, corner):
        if (bench, corner) not in logs:
            raise CharError(f"no log of {bench} at {corner}")
        return logs[(bench, corner)]

    def where(bench, corner):
        return f"{bench} at {corner}"

    return {"tracking": {corner: tracking(log("char_tracking", corner), where("char_tracking", corner))
                         for corner in CORNERS},
            "distortion": {corner: distortion(log("char_distortion", corner), where("char_distortion", corner))
                           for corner in ("tt", "ss_hot")},
            "pedestal": {corner: pedestal(log("char_pedestal", corner), where("char_pedestal", corner))
                         for corner in ("tt", "ss_hot")},
            "hold": hold(log("char_hold", "ss_hot"), where("char_hold", "ss_hot")),
            "power": power(log("char_power", "tt"), where("char_power", "tt"))}


def main(argv):
    parser = argparse.ArgumentParser(prog="bootstrap_char.py")
    parser.add_argument("--config", default=CONFIG, help="signoff configuration naming the cell and the benches")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic even where there is a layout")
    parser.add_argument("--out", default=REPORT, help="report in reStructuredText")
    parser.add_argument("--work", default=WORK, help="folder of the signoff runs, emptied by each run")
    parser.add_argument("--cores", type=int, default=CORES)
    options = parser.parse_args(argv)
    if options.cores < 1:
        raise CharError("--cores must be at least 1")

    view, path = netlist(ROOT / options.config, options.schematic)
    before = digest(ROOT / path)
    logs = simulate(options.config, ROOT / options.work, options.cores, options.schematic)
    if digest(ROOT / path) != before:
        raise CharError(f"{path} changed during the runs")
    results = analyse(logs)
    failed = failures(results)
    text = report(results, source(ROOT, before), view, failed, options.config)

    out = ROOT / options.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    if failed:
        raise CharError("; ".join(failed))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CharError as error:
        print(f"bootstrap_char: {error}", file=sys.stderr)
        sys.exit(1)
