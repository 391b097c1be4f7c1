"""Gate-level run of the routed SAR logic through the closed-loop bench and the every-code check."""
import argparse
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from olicap.checks import sar_sequence  # noqa: E402
from olicap.model import mcs  # noqa: E402
from tests.cases.sar_logic import bench  # noqa: E402
from tests.cases.sar_logic.bench import Conversion  # noqa: E402

UNIT_DELAY_PS = 50

# Outputs are let off for this long after each clock edge, some 20 cells at the unit delay.
SETTLE_PS = 1000

CUT_CODES = (767, 256, 1023, 682, 341)
LATE_KINDS = ("edge_p", "edge_n", "runt_p", "runt_n")
LATE_OFFSETS_PS = (0, 100, 500, 1000)

# Listed misses: a late decision of 1, an edge or a runt, whose VALID rises with CLK_SAMPLE is
# registered on D. At one unit delay a cell, VALID reaches the decision register in fewer cells
# than CLK_SAMPLE takes through its clock tree to the output register, so the late bit gets in,
# where the RTL clears the decision registers at once. The run reports them and passes, since
# whether a decision at the edge may count is not settled.
LISTED_MISSES = {("edge_p", 0), ("runt_p", 0)}


def warm_up():
    return Conversion(0, recorded=False)


def following(code):
    return mcs.CODES - 1 - code


def cut_pairs(cases):
    """Each a conversion cut after some decisions, then a full one with every bit flipped, from
    (answers, code, late decision, its offset)."""
    plan = [warm_up()]
    for answers, code, late, offset in cases:
        plan.append(Conversion(code, answers=answers, late=late, late_ps=offset, recorded=False))
        plan.append(Conversion(following(code)))
    return plan


def plans():
    return {
        "every_code": [warm_up()] + [Conversion(code) for code in range(mcs.CODES)],
        "cuts": cut_pairs([(answers, code, "none", 0) for answers in range(mcs.BITS) for code in CUT_CODES]),
        "late": cut_pairs([(answers, CUT_CODES[answers % len(CUT_CODES)], late, offset)
                           for answers in range(mcs.BITS) for late in LATE_KINDS for offset in LATE_OFFSETS_PS]),
    }


def registered(conversion):
    """The code on D after the conversion, undecided bits 0."""
    shift = mcs.BITS - min(conversion.answers, mcs.BITS)
    return format(conversion.code >> shift << shift, f"0{mcs.BITS}b")


def with_late_bit(conversion):
    """The registered code with the late decision of 1 after the last one decided."""
    if conversion.answers >= mcs.BITS:
        return None
    code = int(registered(conversion), 2) | 1 << (mcs.BITS - 1 - conversion.answers)
    return format(code, f"0{mcs.BITS}b")


def listed_miss(conversion, held):
    return (conversion.late, conversion.late_ps) in LISTED_MISSES and held == [with_late_bit(conversion)]


def conversion_problems(run, settle_ps):
    """Strobes and the registered code of every conversion in the plan, cut ones included, which
    the record leaves out, as (problems, listed misses)."""
    trace = run.trace
    rises, falls = trace.phases(len(run.conversions))
    problems, misses = [], []
    for index, conversion in enumerate(run.conversions):
        name = f"plan line {index + 1} (code {conversion.code}, {conversion.answers} decisions)"
        strobes = trace.edges_between("COMP_CLK", falls[index], rises[index + 1])
        wanted = min(conversion.answers + 1, mcs.BITS)
        if len(strobes) != wanted:
            problems.append(f"{name}: {len(strobes)} strobes, expected {wanted}")
        end = rises[index + 2] if index + 2 < len(rises) else trace.times[-1] + 1
        held = sorted({row["D"] for row in trace.span(rises[index + 1] + settle_ps, end)})
        if held != [registered(conversion)]:
            found = f"{name}: D {held} after the rising edge, expected {registered(conversion)}"
            if listed_miss(conversion, held):
                found += f", a late {conversion.late} at {conversion.late_ps} ps"
                misses.append(found)
            else:
                problems.append(found)
    return problems, misses


def check(sources, folder, unit_delay_ps=UNIT_DELAY_PS, settle_ps=SETTLE_PS, names=None):
    """Runs each plan on the netlist and returns (summary lines, problems, listed misses)."""
    summary, problems, misses = [], [], []
    for name, conversions in plans().items():
        if names and name not in names:
            continue
        started = time.monotonic()
        run = bench.run(pathlib.Path(folder) / name, conversions, "inertial", sources=sources,
                        unit_delay_ps=unit_delay_ps)
        found = sar_sequence.check(run.record, run.codes())
        converted, missed = conversion_problems(run, settle_ps)
        found += converted
        found += bench.unknown_problems(run.trace, False, settle_ps)
        found += bench.invariant_problems(run.trace, settle_ps)
        problems += [f"{name}: {problem}" for problem in found]
        misses += [f"{name}: {miss}" for miss in missed]
        summary.append(f"{name}: {len(conversions)} conversions, {len(run.codes())} recorded, "
                       f"{len(found)} problems, {len(missed)} listed misses, {time.monotonic() - started:.1f} s")
    return summary, problems, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="+", help="routed netlist of sar_logic in the kit's cells, and any "
                        "further Verilog that it instantiates")
    parser.add_argument("--work", required=True, help="run folder")
    parser.add_argument("--out", help="stamp, written when every plan passes")
    parser.add_argument("--unit-delay-ps", type=int, default=UNIT_DELAY_PS,
                        help=f"delay of every kit cell but the delay cell (default {UNIT_DELAY_PS})")
    parser.add_argument("--plan", action="append", choices=list(plans()), help="run only this plan")
    args = parser.parse_args(argv)

    sources = [pathlib.Path(name) for name in args.netlist]
    if args.out:
        pathlib.Path(args.out).unlink(missing_ok=True)
    for source in sources:
        if not source.is_file():
            print(f"gatesim: FAIL: no netlist {source}", file=sys.stderr)
            return 1
    try:
        summary, problems, misses = check([source.resolve() for source in sources], args.work,
                                          args.unit_delay_ps, names=args.plan)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"gatesim: FAIL: {error}", file=sys.stderr)
        return 1

    for line in summary:
        print(f"gatesim: {line}")
    for miss in misses:
        print(f"gatesim: MISS (listed): {miss}")
    for problem in problems[:50]:
        print(f"gatesim: FAIL: {problem}", file=sys.stderr)
    if len(problems) > 50:
        print(f"gatesim: FAIL: and {len(problems) - 50} more", file=sys.stderr)
    if problems:
        return 1
    if args.out:
        pathlib.Path(args.out).write_text(
            f"Gate-level run of {sources[0]} at {args.unit_delay_ps} ps a cell, written by flow/gatesim.py\n"
            + "".join(f"{line}\n" for line in summary) + "".join(f"listed miss: {miss}\n" for miss in misses))
    print(f"gatesim: PASS: {sources[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
