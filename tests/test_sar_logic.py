import random
import subprocess
import sys

import pytest

from olicap.checks import sar_sequence
from olicap.model import mcs
from tests.cases.sar_logic import bench, records
from tests.cases.sar_logic.bench import Conversion

# P_UP and P_DOWN (capacitor 8 first) after each step, written out from the code's bits, not the model.
# 767 is 1011111111: capacitor 8 down, 7 up, 6 to 0 down.
HAND_767 = [
    ("000000000", "000000000"),
    ("000000000", "100000000"),
    ("010000000", "100000000"),
    ("010000000", "101000000"),
    ("010000000", "101100000"),
    ("010000000", "101110000"),
    ("010000000", "101111000"),
    ("010000000", "101111100"),
    ("010000000", "101111110"),
    ("010000000", "101111111"),
]
# 256 is 0100000000: capacitor 8 up, 7 down, 6 to 0 up.
HAND_256 = [
    ("000000000", "000000000"),
    ("100000000", "000000000"),
    ("100000000", "010000000"),
    ("101000000", "010000000"),
    ("101100000", "010000000"),
    ("101110000", "010000000"),
    ("101111000", "010000000"),
    ("101111100", "010000000"),
    ("101111110", "010000000"),
    ("101111111", "010000000"),
]

CUT_CODES = (767, 256, 1023, 682, 341)
LATE_KINDS = ("edge_p", "edge_n", "runt_p", "runt_n")
LATE_OFFSETS_PS = (0, 100, 500, 1000)

# delay groups: the codes' order in Conversion.delays and the bits each one follows
GROUP_BITS = ((9,), (8, 7), (6, 5), (4, 3, 2, 1))
PATTERNS = ("zeros", "sevens", "random")
COMPARATORS_PS = {"fast": 200, "slow": 4000}

POWER_UP_STATES = {
    "x": None,
    "zeros": {"pointer": "0" * 10, "above": "0" * 10, "below": "0" * 10, "code": "0" * 10, "flags": "0000"},
    "ones": {"pointer": "1" * 10, "above": "1" * 10, "below": "1" * 10, "code": "1" * 10, "flags": "1111"},
}
for seed in (1, 2):
    draw = random.Random(seed)
    POWER_UP_STATES[f"random_{seed}"] = {
        name: "".join(draw.choice("01") for _ in range(width))
        for name, width in (("pointer", 10), ("above", 10), ("below", 10), ("code", 10), ("flags", 4))
    }


def warm_up():
    return Conversion(0, recorded=False)


def cut_code(code, answers):
    """The decided bits, and zeros below them."""
    shift = mcs.BITS - answers
    return code >> shift << shift


def delay_cases():
    """(group, pattern, code of the group, all four codes), in the order of the delay runs."""
    draw = random.Random(13)
    cases = []
    for group in range(len(GROUP_BITS)):
        for pattern in PATTERNS:
            others = {"zeros": [0] * 4, "sevens": [7] * 4, "random": [draw.randrange(8) for _ in range(4)]}[pattern]
            for code in range(8):
                delays = list(others)
                delays[group] = code
                cases.append((group, pattern, code, tuple(delays)))
    return cases


def following(code):
    """The full conversion after a cut one, every bit flipped."""
    return mcs.CODES - 1 - code


def cut_pairs(cases):
    """A plan of pairs, each a conversion cut after some decisions and then a full one, from
    (answers, code, late decision, its offset), with the plan index of each cut."""
    plan, indices = [warm_up()], []
    for answers, code, late, offset in cases:
        indices.append(len(plan))
        plan.append(Conversion(code, answers=answers, late=late, late_ps=offset, recorded=False))
        plan.append(Conversion(following(code)))
    return plan, indices


CUT_CASES = [(answers, code, "none", 0) for answers in range(10) for code in CUT_CODES]
LATE_CASES = [(answers, CUT_CODES[answers % len(CUT_CODES)], late, offset)
              for answers in range(10) for late in LATE_KINDS for offset in LATE_OFFSETS_PS]
CUT_PLAN, CUT_INDICES = cut_pairs(CUT_CASES)
LATE_PLAN, LATE_INDICES = cut_pairs(LATE_CASES)


def plans():
    every = [warm_up()] + [Conversion(code) for code in range(mcs.CODES)]

    # inputs on a transition, where a tie reads 1
    ties = [warm_up()] + [Conversion(mcs.convert((code - 512) * mcs.LSB)[0], input_half=2 * code - 1024)
                          for code in (1, 255, 256, 511, 512, 513, 767, 768, 1023)]

    table = {
        "every_code": (every, {}),
        "ties": (ties, {}),
        "cuts": (CUT_PLAN, {}),
        "late": (LATE_PLAN, {}),
    }
    for flavour in bench.DELAY_MODELS:
        for speed, decide_ps in COMPARATORS_PS.items():
            plan = [warm_up()] + [Conversion((37 * index + 100) % mcs.CODES, decide_ps=decide_ps, delays=delays,
                                             low_ps=150000)
                                  for index, (_, _, _, delays) in enumerate(delay_cases())]
            table[f"delay_{flavour}_{speed}"] = (plan, {"flavour": flavour})
    for name, state in POWER_UP_STATES.items():
        table[f"power_up_{name}"] = ([Conversion(767), Conversion(256)], {"power_up": state})
    return table


PLANS = plans()
DELAY_RUNS = [f"delay_{flavour}_{speed}" for flavour in bench.DELAY_MODELS for speed in COMPARATORS_PS]


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    runs = {}

    def get(name):
        if name not in runs:
            conversions, options = PLANS[name]
            runs[name] = bench.run(tmp_path_factory.mktemp(name), conversions, **options)
        return runs[name]

    return get


def conversion_problems(run, index, answers, code):
    """The conversion at plan index, answered for the given number of decisions: its strobes,
    DONE, the registered code, and the tracking phase after it."""
    trace = run.trace
    rises, falls = trace.phases(len(run.conversions))
    start, end, tracked = falls[index], rises[index + 1], falls[index + 1]
    next_end = rises[index + 2] if index + 2 < len(rises) else trace.times[-1] + 1
    problems = []

    strobes = trace.edges_between("COMP_CLK", start, end)
    if len(strobes) != min(answers + 1, mcs.BITS):
        problems.append(f"{len(strobes)} strobes, expected {min(answers + 1, mcs.BITS)}")
    for steps, time in enumerate(strobes[:answers + 1]):
        row = trace.at(time)
        if (row["P_UP"], row["P_DOWN"]) != sar_sequence.expected_state(code, steps):
            problems.append(f"strobe {steps}: P_UP {row['P_UP']} P_DOWN {row['P_DOWN']}")

    # DONE from the tenth VALID to the next falling edge, low otherwise
    valids = trace.edges_between("VALID", start, end)
    finished = valids[9] if answers == mcs.BITS and len(valids) == mcs.BITS else tracked
    levels = [(row["DONE"], "0") for row in trace.span(start, finished)]
    levels += [(row["DONE"], "1") for row in trace.span(finished, tracked)]
    found, wanted = "".join(level for level, _ in levels), "".join(level for _, level in levels)
    if found != wanted:
        problems.append(f"DONE {found}, expected {wanted}")
    if trace.at(tracked)["DONE"] != "0":
        problems.append("DONE still high after the next falling edge")

    # tracking, with the code held until the next rising edge
    for row in trace.span(end, tracked):
        if row["P_UP"] != "0" * 9 or row["P_DOWN"] != "0" * 9 or row["COMP_CLK"] != "0":
            problems.append(f"while tracking: COMP_CLK {row['COMP_CLK']} P_UP {row['P_UP']} P_DOWN {row['P_DOWN']}")
            break
    result = format(cut_code(code, min(answers, mcs.BITS)), "010b")
    held = sorted({row["D"] for row in trace.span(end, next_end)})
    if held != [result]:
        problems.append(f"D {held} from the rising edge to the next, expected {result}")
    return problems


def delay_gaps(run):
    """Gap after each bit, in ps, for every delay case."""
    rises, falls = run.trace.phases(len(run.conversions))
    return [run.trace.strobe_gaps(falls[index + 1], rises[index + 2]) for index in range(len(delay_cases()))]


# model picture against the hand calculation

@pytest.mark.parametrize("code, hand", [(767, HAND_767), (256, HAND_256)])
def test_model_states_match_hand(code, hand):
    assert [sar_sequence.expected_state(code, steps) for steps in range(10)] == hand


def test_centre_of_each_code_converts_to_it():
    assert [mcs.convert((code - 512 + 0.5) * mcs.LSB)[0] for code in range(mcs.CODES)] == list(range(mcs.CODES))


# every code

def test_every_code_matches_model(simulate):
    run = simulate("every_code")
    assert sar_sequence.check(run.record, range(mcs.CODES)) == []


def test_every_code_from_command_line(simulate):
    run = simulate("every_code")
    result = subprocess.run([sys.executable, "-m", "olicap.checks.sar_sequence", str(run.record)],
                            capture_output=True, text=True, cwd=bench.ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "PASS 1024 conversions"


@pytest.mark.parametrize("code, hand", [(767, HAND_767), (256, HAND_256)])
def test_rtl_states_match_hand(simulate, code, hand):
    record = sar_sequence.read_record(simulate("every_code").record)
    conversion = next(conversion for conversion in record.conversions if conversion.code == code)
    assert [(strobe.up, strobe.down) for strobe in conversion.strobes] == hand


def test_every_code_timing(simulate):
    run = simulate("every_code")
    problems = {code: conversion_problems(run, code + 1, mcs.BITS, code) for code in range(mcs.CODES)}
    assert {code: found for code, found in problems.items() if found} == {}


def test_ties_read_one(simulate):
    run = simulate("ties")
    assert run.codes() == [1, 255, 256, 511, 512, 513, 767, 768, 1023]
    assert sar_sequence.check(run.record, run.codes()) == []


# conversions cut short

@pytest.mark.parametrize("answers", range(10))
def test_cut_conversion(simulate, answers):
    run = simulate("cuts")
    problems = {code: conversion_problems(run, index, answers, code)
                + conversion_problems(run, index + 1, mcs.BITS, following(code))
                for index, (cut, code, _, _) in zip(CUT_INDICES, CUT_CASES) if cut == answers}
    assert problems == dict.fromkeys(CUT_CODES, [])


def test_conversion_after_cut(simulate):
    run = simulate("cuts")
    assert sar_sequence.check(run.record, run.codes()) == []


@pytest.mark.parametrize("offset", LATE_OFFSETS_PS)
@pytest.mark.parametrize("late", LATE_KINDS)
def test_late_decision_after_cut(simulate, late, offset):
    run = simulate("late")
    problems = {answers: conversion_problems(run, index, answers, code)
                + conversion_problems(run, index + 1, mcs.BITS, following(code))
                for index, (answers, code, kind, at) in zip(LATE_INDICES, LATE_CASES) if (kind, at) == (late, offset)}
    assert problems == dict.fromkeys(range(10), [])


def test_conversion_after_late_decision(simulate):
    run = simulate("late")
    assert sar_sequence.check(run.record, run.codes()) == []


# delay lines

@pytest.mark.parametrize("name", DELAY_RUNS)
def test_delay_conversions_match_model(simulate, name):
    run = simulate(name)
    assert sar_sequence.check(run.record, run.codes()) == []


@pytest.mark.parametrize("name", DELAY_RUNS)
def test_delay_grows_at_every_code_step(simulate, name):
    gaps = delay_gaps(simulate(name))
    cases = delay_cases()
    shrinking = []
    for group, bits in enumerate(GROUP_BITS):
        for pattern in PATTERNS:
            chosen = [gap for gap, case in zip(gaps, cases) if case[:2] == (group, pattern)]
            for bit in bits:
                for code in range(7):
                    if chosen[code + 1][bit] <= chosen[code][bit]:
                        shrinking.append(f"bit {bit}, {pattern}: code {code} {chosen[code][bit]} ps, "
                                         f"code {code + 1} {chosen[code + 1][bit]} ps")
    assert shrinking == []


@pytest.mark.parametrize("name", DELAY_RUNS)
def test_other_groups_move_delay_less_than_a_step(simulate, name):
    gaps = delay_gaps(simulate(name))
    cases = delay_cases()
    moved = []
    for group, bits in enumerate(GROUP_BITS):
        for bit in bits:
            # own code against every gap seen for this bit, whatever the other groups' codes
            seen = {code: [gap[bit] for gap, case in zip(gaps, cases) if case[3][group] == code] for code in range(8)}
            steps = [min(seen[code + 1]) - max(seen[code]) for code in range(7)]
            for code in range(8):
                spread = max(seen[code]) - min(seen[code])
                if spread >= min(steps) or min(steps) <= 0:
                    moved.append(f"bit {bit}, code {code}: spread {spread} ps, least step {min(steps)} ps")
    assert moved == []


# port rules over every run

@pytest.mark.parametrize("name", list(PLANS))
def test_invariants(simulate, name):
    assert bench.invariant_problems(simulate(name).trace) == []


@pytest.mark.parametrize("name", list(PLANS))
def test_no_unknown_outputs(simulate, name):
    assert bench.unknown_problems(simulate(name).trace, strict_done=False) == []


@pytest.mark.xfail(strict=True, reason="DONE keeps the power-up X of sar_control's held latch from the first "
                                        "rising edge of CLK_SAMPLE to the first falling edge")
def test_done_known_from_first_rising_edge(simulate):
    assert bench.unknown_problems(simulate("power_up_x").trace) == []


# power-up

@pytest.mark.parametrize("state", list(POWER_UP_STATES))
def test_first_conversion_after_power_up(simulate, state):
    run = simulate(f"power_up_{state}")
    assert sar_sequence.check(run.record, [767, 256]) == []


# the bench's own rules, on short traces

@pytest.fixture
def trace_file(tmp_path):
    def write(text):
        path = tmp_path / "trace.txt"
        path.write_text(text)
        return bench.Trace(path)

    return write


def test_good_trace_keeps_rules(trace_file):
    trace = trace_file(records.TRACE)
    assert bench.invariant_problems(trace) == []
    assert bench.unknown_problems(trace) == []


@pytest.mark.parametrize("name", list(records.TRACE_EDITS))
def test_trace_breaking_a_rule_fails(trace_file, name):
    problems = bench.invariant_problems(trace_file(records.trace_edited(records.TRACE_EDITS, name)))
    assert any(records.TRACE_EDITS[name][2] in problem for problem in problems), problems


@pytest.mark.parametrize("name", list(records.UNKNOWN_EDITS))
def test_trace_with_unknown_output_fails(trace_file, name):
    problems = bench.unknown_problems(trace_file(records.trace_edited(records.UNKNOWN_EDITS, name)),
                                      strict_done=False)
    assert any(records.UNKNOWN_EDITS[name][2] in problem for problem in problems), problems


def test_done_unknown_in_first_tracking(trace_file):
    trace = trace_file(records.TRACE.replace("1000 1 0 0 0 0 000000000 000000000 xxxxxxxxxx 0",
                                             "1000 1 0 0 0 0 000000000 000000000 xxxxxxxxxx x"))
    assert bench.unknown_problems(trace) == ["1000 ps: DONE is x"]
    assert bench.unknown_problems(trace, strict_done=False) == []


@pytest.mark.parametrize("settle_ps, failed", [(0, True), (299, True), (300, False)])
def test_settling_after_rising_edge(trace_file, settle_ps, failed):
    trace = trace_file(records.TRACE.replace("4000 1 0 0 0 0 000000000 000000000 1000000000 0\n",
                                             "4000 1 0 0 0 0 000000000 000000001 1000000000 0\n"
                                             "4300 1 0 0 0 0 000000000 000000000 1000000000 0\n"))
    assert bool(bench.invariant_problems(trace, settle_ps)) == failed


def test_garbled_trace_fails(trace_file):
    with pytest.raises(ValueError, match="line 3"):
        trace_file(records.TRACE.replace("1000 1 0 0 0", "1000 1 0 0"))
    with pytest.raises(ValueError, match="empty trace"):
        trace_file("")


# the bench's cell models and DUT files

def test_kit_models_for_the_rtl(tmp_path):
    text = bench.kit_models(bench.RTL, tmp_path / "cells.v").read_text()
    assert "module sky130_fd_sc_hd__o211a_1 " in text
    assert not any(cell in text for cell in bench.DELAY_CELLS)


def test_kit_model_missing_fails(tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text("sky130_fd_sc_hd__nocell_1 gate (.A(a), .X(x));\n")
    with pytest.raises(RuntimeError, match="no functional model of sky130_fd_sc_hd__nocell_1"):
        bench.kit_models([netlist], tmp_path / "cells.v")


def test_kit_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        bench.kit_models(bench.RTL, tmp_path / "cells.v")


def test_broken_dut_fails(tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text("module sar_logic (input wire CLK_SAMPLE);\nendmodul\n")
    with pytest.raises(RuntimeError, match="iverilog failed"):
        bench.run(tmp_path / "run", [Conversion(767)], sources=[netlist])


def test_short_plan_line_fails(tmp_path):
    with pytest.raises(RuntimeError, match="plan line 1 has 12 fields"):
        bench.run(tmp_path, [Conversion(767, delays=(3, 3, 3))])
