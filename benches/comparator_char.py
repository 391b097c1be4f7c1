"""Characterisation of sar_comparator on its extracted netlist, through signoff's simulation set-up."""

import argparse
import math
import pathlib
import sys
import tomllib

from olicap import characterise
from olicap.characterise import CharError, digest, figures, grid, source

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/comparator_char.toml"
LIMITS = "signoff/sar_adc.limits.toml"
NETLIST = "build/merged/sar_comparator.spice"
WORK = "build/comparator_char/runs"
REPORT = "build/comparator_char/report.rst"

CORNERS = ("tt", "ss_hot", "ff_cold")
LSB_MV = 1.953
INPUTS = (("lsb0p1", 0.1), ("lsb0p5", 0.5), ("lsb1", 1.0), ("lsb10", 10.0))
ALLOWED_NS = 1.0
DECISIONS_PER_SECOND = 200e6
CORES = 4

# folder, benches, corners and cores of each signoff sim call
RUNS = [
    ("timing", ("char_timing",), CORNERS, 3),
    ("window", ("char_window",), ("ss_hot",), 1),
    ("typical", ("char_energy", "char_kickback"), ("tt",), 2),
]

# reading the logs

def supplies(path):
    """The supply of each corner this script runs, from the limits file."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"can't read the corners of {path}: {error}") from None
    given = {corner.get("name"): corner.get("vdd") for corner in data.get("corner", [])}
    result = {}
    for name in CORNERS:
        vdd = given.get(name)
        if not isinstance(vdd, (int, float)) or vdd <= 0:
            raise CharError(f"{path} gives the corner {name} no supply")
        result[name] = float(vdd)
    return result


def flip_mv(values, where):
    low, high = values["flip_low_mv"], values["flip_high_mv"]
    if not low < high:
        raise CharError(f"{where}: the flip point's bracket [{low:g}, {high:g}] mV is empty")
    return (low + high) / 2, high - low


# each bench's figures

def timing(text, vdd, where):
    names = ["search_low_mv", "search_high_mv", "flip_low_mv", "flip_high_mv"]
    for tag, _ in INPUTS:
        names += [f"decision_ps_{tag}", f"clear_ps_{tag}", f"outp_v_{tag}", f"outn_v_{tag}"]
    values = figures(text, names, where)
    flip, step = flip_mv(values, where)
    if not values["search_low_mv"] < values["flip_low_mv"] < values["flip_high_mv"] < values["search_high_mv"]:
        raise CharError(f"{where}: the flip point lies at an end of the search")
    result = {"flip_mv": flip, "step_uv": step * 1000, "decision_ps": {}, "clear_ps": {}}
    for tag, size in INPUTS:
        if not values[f"outp_v_{tag}"] > vdd / 2 > values[f"outn_v_{tag}"]:
            raise CharError(f"{where}: {size:g} LSB above the flip point did not end with OUTP high and OUTN low")
        for kind in ("decision_ps", "clear_ps"):
            if values[f"{kind}_{tag}"] <= 0:
                raise CharError(f"{where}: {kind}_{tag} is not positive")
            result[kind][size] = values[f"{kind}_{tag}"]
    return result


def slowest_clear(clear_ps):
    """The greatest clear time and the input it came at."""
    size = max(clear_ps, key=lambda key: clear_ps[key])
    return clear_ps[size], size


def window(text, where):
    names = ["allowed_ns", "flip_low_mv", "flip_high_mv"]
    names += [f"{side}_{end}_mv" for side in ("above", "below") for end in ("start", "end", "low", "high")]
    values = figures(text, names, where)
    if not math.isclose(values["allowed_ns"], ALLOWED_NS, rel_tol=1e-6):
        raise CharError(f"{where}: the deck allows {values['allowed_ns']:g} ns, not {ALLOWED_NS:g} ns")
    flip, _ = flip_mv(values, where)
    for side in ("above", "below"):
        start, low, high, end = (values[f"{side}_{key}_mv"] for key in ("start", "low", "high", "end"))
        if not start < low < high < end:
            raise CharError(f"{where}: the search {side} the flip point ended at an end of [{start:g}, {end:g}] mV, "
                            f"so its edge lies outside it or within one step of the flip point")
    upper, lower = values["above_high_mv"], values["below_low_mv"]
    return {"flip_mv": flip, "upper_uv": (upper - flip) * 1000, "lower_uv": (flip - lower) * 1000,
            "width_uv": (upper - lower) * 1000,
            "step_uv": max(values["above_high_mv"] - values["above_low_mv"],
                           values["below_high_mv"] - values["below_low_mv"]) * 1000}


def energy(text, vdd, where):
    names = ["flip_low_mv", "flip_high_mv"]
    for loads in ("loaded", "bare"):
        for cycle in ("second", "third"):
            names += [f"energy_fj_{cycle}_{loads}", f"outp_v_{cycle}_{loads}"]
    values = figures(text, names, where)
    flip, _ = flip_mv(values, where)
    result = {"flip_mv": flip}
    for loads in ("loaded", "bare"):
        for cycle in ("second", "third"):
            if not values[f"outp_v_{cycle}_{loads}"] > vdd / 2:
                raise CharError(f"{where}: the {cycle} cycle ({loads}) did not decide OUTP at 1 LSB above the "
                                "flip point")
            if values[f"energy_fj_{cycle}_{loads}"] <= 0:
                raise CharError(f"{where}: the {cycle} cycle ({loads}) draws no energy from VDD")
            result[(loads, cycle)] = values[f"energy_fj_{cycle}_{loads}"]
    for cycle in ("second", "third"):
        result[("loads", cycle)] = result[("loaded", cycle)] - result[("bare", cycle)]
    return result


def power_uw(energy_fj):
    return energy_fj * 1e-15 * DECISIONS_PER_SECOND * 1e6


def kickback(text, vdd, where):
    names = ["start_differential_uv", "kick_differential_decision_uv", "outp_v"]
    names += [f"kick_{kind}_{phase}_uv" for kind in ("differential", "common")
              for phase in ("evaluation", "reset", "end")]
    values = figures(text, names, where)
    if abs(values["start_differential_uv"] - LSB_MV * 1000) > LSB_MV * 10:
        raise CharError(f"{where}: the plates start {values['start_differential_uv']:g} uV apart, not 1 LSB")
    result = {key: values[f"kick_{key}_uv"] for key in
              ("differential_decision", "differential_evaluation", "common_evaluation", "differential_reset",
               "common_reset", "differential_end", "common_end")}
    result["decided"] = "OUTP" if values["outp_v"] > vdd / 2 else "OUTN"
    return result


# the report

def size_text(size):
    return f"{size:g} LSB"


def report(results, source):
    def run(bench, corner):
        return f"{bench} at {corner}, {source}"

    lines = ["Comparator characterisation", "===========================", "",
             "Written by benches/comparator_char.py.", "",
             "We simulate sar_comparator on its extracted netlist (Magic's RC extraction with the supply meshes",
             "merged) through signoff's own simulation set-up, at the corners of the ADC's limits file. OUTP, OUTN",
             "and VALID each carry 50 fF, the input common mode is 0.9 V and 1 LSB is 1.953 mV. The Run column",
             "names the bench, the corner, the project's commit and the first 12 hex digits of the sha256 of the",
             "simulated netlist.", ""]

    # decision time
    lines += ["Decision time", "-------------", "",
              "The flip point comes first from a 12-step binary search between -10 mV and 10 mV, and every input",
              "is applied that far above it. The decision time runs from CLK rising to VALID rising, both at half",
              "the supply. CLK stays high for 5 ns, and every decision ended with OUTP high.", ""]
    header = ["Corner", "Flip point (mV)"] + [f"{size_text(size)} (ps)" for _, size in INPUTS] + ["Run"]
    rows = []
    for corner in CORNERS:
        found = results["timing"][corner]
        rows.append([corner, f"{found['flip_mv']:.4f}"]
                    + [f"{found['decision_ps'][size]:.1f}" for _, size in INPUTS] + [run("char_timing", corner)])
    lines += [grid(header, rows), ""]

    # clear time
    lines += ["Clear time", "----------", "",
              "The clear time runs from CLK falling to VALID falling, both at half the supply. The table gives the",
              "greatest of the four inputs above.", ""]
    rows = []
    for corner in CORNERS:
        clear, size = slowest_clear(results["timing"][corner]["clear_ps"])
        rows.append([corner, f"{clear:.1f}", size_text(size), run("char_timing", corner)])
    lines += [grid(["Corner", "Clear time (ps)", "Input", "Run"], rows), ""]

    # metastability window
    found = results["window"]
    lines += ["Metastability window", "--------------------", "",
              f"A bit allows the comparator {ALLOWED_NS:.1f} ns after CLK rises. A decision counts as in time when",
              "VALID and the output of the input's side are above half the supply then. Two 12-step binary",
              "searches over 40 mV on either side of the flip point give the smallest inputs that decide in time,",
              "and the window lies between them.", ""]
    rows = [["ss_hot", f"{found['flip_mv']:.4f}", f"{found['lower_uv']:.0f}", f"{found['upper_uv']:.0f}",
             f"{found['width_uv']:.0f}", f"{found['width_uv'] / (LSB_MV * 1000):.2f}", f"{found['step_uv']:.1f}",
             run("char_window", "ss_hot")]]
    lines += [grid(["Corner", "Flip point (mV)", "Below flip (uV)", "Above flip (uV)", "Width (uV)", "Width (LSB)",
                    "Search step (uV)", "Run"], rows), ""]

    # energy and power
    found = results["energy"]
    lines += ["Energy and power", "----------------", "",
              "The input is 1 LSB above the flip point and CLK has a 5 ns period, so every cycle holds one reset",
              "and one decision. The charge drawn from VDD over the second and the third cycle gives the energy",
              "per decision, and the power is that of the third cycle at 200 M decisions/s (20 MS/s with ten",
              "decisions a sample). CLK comes from an ideal source, so its own gate charge is not in VDD. The part",
              "drawn by the loads is the difference from a run with 1 aF in place of each 50 fF.", ""]
    rows = []
    for key, label in (("loaded", "50 fF on OUTP, OUTN, VALID"), ("bare", "1 aF on OUTP, OUTN, VALID"),
                       ("loads", "drawn by the loads")):
        second, third = found[(key, "second")], found[(key, "third")]
        rows.append([label, f"{second:.1f}", f"{third:.1f}", f"{power_uw(third):.1f}", run("char_energy", "tt")])
    lines += [grid(["Loads", "Second cycle (fJ)", "Third cycle (fJ)", "Power (uW)", "Run"], rows), ""]

    # kickback
    found = results["kickback"]
    lines += ["Kickback", "--------", "",
              "INP and INN each sit on a 0.6 pF plate to ground, biased through 1 Gohm at 0.9 V plus and minus",
              "half an LSB, so the plates float over the run. The bias is not corrected for the flip point,",
              f"and the decision was {found['decided']} high. The table gives the largest change of the plates'",
              "differential and common-mode voltages from their start in the evaluation phase (CLK rising to CLK",
              "falling, and the part of it before VALID rises) and in the reset phase that follows, and the",
              "signed change left at the end of the cycle.", ""]
    rows = [["evaluation, before VALID rises", f"{found['differential_decision']:.1f}", "", run("char_kickback", "tt")],
            ["evaluation", f"{found['differential_evaluation']:.1f}", f"{found['common_evaluation']:.1f}",
             run("char_kickback", "tt")],
            ["reset", f"{found['differential_reset']:.1f}", f"{found['common_reset']:.1f}", run("char_kickback", "tt")],
            ["left at the end of the cycle", f"{found['differential_end']:.1f}", f"{found['common_end']:.1f}",
             run("char_kickback", "tt")]]
    lines += [grid(["Phase", "Differential (uV)", "Common mode (uV)", "Run"], rows), ""]
    return "\n".join(lines)


# provenance

# simulation

def command(benches, corners, cores, folder):
    return ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", str(cores), "--out", str(folder)]


def simulate(work, cores):
    """Runs the signoff sim calls within the core count; returns each bench's log by (bench, corner)."""
    return characterise.simulate(RUNS, command, ROOT, work, cores)


def analyse(logs, vdd):
    def log(bench, corner):
        if (bench, corner) not in logs:
            raise CharError(f"no log of {bench} at {corner}")
        return logs[(bench, corner)]

    def where(bench, corner):
        return f"{bench} at {corner}"

    return {"timing": {corner: timing(log("char_timing", corner), vdd[corner], where("char_timing", corner))
                       for corner in CORNERS},
            "window": window(log("char_window", "ss_hot"), where("char_window", "ss_hot")),
            "energy": energy(log("char_energy", "tt"), vdd["tt"], where("char_energy", "tt")),
            "kickback": kickback(log("char_kickback", "tt"), vdd["tt"], where("char_kickback", "tt"))}


def main(argv):
    parser = argparse.ArgumentParser(prog="comparator_char.py")
    parser.add_argument("--out", default=REPORT, help="report in reStructuredText")
    parser.add_argument("--work", default=WORK, help="folder of the signoff runs, emptied by each run")
    parser.add_argument("--cores", type=int, default=CORES)
    options = parser.parse_args(argv)
    if options.cores < 1:
        raise CharError("--cores must be at least 1")

    vdd = supplies(ROOT / LIMITS)
    before = digest(ROOT / NETLIST)
    logs = simulate(ROOT / options.work, options.cores)
    if digest(ROOT / NETLIST) != before:
        raise CharError(f"{NETLIST} changed during the runs")
    text = report(analyse(logs, vdd), source(ROOT, before))

    out = ROOT / options.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CharError as error:
        print(f"comparator_char: {error}", file=sys.stderr)
        sys.exit(1)
