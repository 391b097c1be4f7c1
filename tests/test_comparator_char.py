import re
import sys

import pytest

from tests.cases.comparator_char import logs
from tests.cases.decks import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import comparator_char as char  # noqa: E402

VDD = dict(logs.VDD)
SOURCE = "commit 0123abc with changes, netlist 0123456789ab"


def analysed(**given):
    return char.analyse(logs.logs(**given), VDD)


def table_rows(text, title):
    """The body rows of the first table under a heading, as lists of cells."""
    section = text.split(f"\n{title}\n", 1)[1]
    table = section[section.index("\n+") + 1:].split("\n\n", 1)[0]
    body = table.split("+=", 1)[1].splitlines()[1:]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in body if line.startswith("|")]


# reading a log

def test_figures_are_read_among_the_other_lines():
    text = logs.log({"flip_low_mv": -1.5, "decision_ps_lsb1": 919.25})
    assert char.figures(text, ["flip_low_mv", "decision_ps_lsb1"], "run") == {"flip_low_mv": -1.5,
                                                                              "decision_ps_lsb1": 919.25}


def test_a_missing_figure_fails():
    text = logs.log(logs.timing_figures(), drop=["clear_ps_lsb0p5"])
    with pytest.raises(char.CharError, match="clear_ps_lsb0p5"):
        char.timing(text, 1.8, "char_timing at tt")


@pytest.mark.parametrize("line", ["decision_ps_lsb1 = 9l9.2", "decision_ps_lsb1 = ", "decision_ps_lsb1 = 919.2 ps",
                                  "decision_ps_lsb1 = nan", "decision_ps_lsb1 = inf"])
def test_a_garbled_number_fails(line):
    text = logs.log(logs.timing_figures(), replace={"decision_ps_lsb1": line})
    with pytest.raises(char.CharError, match="decision_ps_lsb1"):
        char.timing(text, 1.8, "char_timing at tt")


def test_a_figure_printed_twice_fails():
    text = logs.log(logs.timing_figures()) + "decision_ps_lsb1 = 1.5\n"
    with pytest.raises(char.CharError, match="twice"):
        char.timing(text, 1.8, "char_timing at tt")


def test_an_empty_log_fails():
    with pytest.raises(char.CharError, match="no search_low_mv"):
        char.timing("", 1.8, "char_timing at tt")


def test_a_missing_bench_log_fails():
    found = logs.logs()
    del found[("char_timing", "ff_cold")]
    with pytest.raises(char.CharError, match="char_timing at ff_cold"):
        char.analyse(found, VDD)


# limits of each bench

@pytest.mark.parametrize("outp, fails", [(0.901, False), (0.899, True)])
def test_a_decision_must_end_with_outp_above_half_the_supply(outp, fails):
    figures = logs.timing_figures() | {"outp_v_lsb0p5": outp}
    text = logs.log(figures)
    if fails:
        with pytest.raises(char.CharError, match="0.5 LSB"):
            char.timing(text, 1.8, "char_timing at tt")
    else:
        char.timing(text, 1.8, "char_timing at tt")


@pytest.mark.parametrize("outn, fails", [(0.899, False), (0.901, True)])
def test_a_decision_must_end_with_outn_below_half_the_supply(outn, fails):
    text = logs.log(logs.timing_figures() | {"outn_v_lsb10": outn})
    if fails:
        with pytest.raises(char.CharError, match="10 LSB"):
            char.timing(text, 1.8, "char_timing at tt")
    else:
        char.timing(text, 1.8, "char_timing at tt")


@pytest.mark.parametrize("low, high, fails", [(-9.995, -9.985, False), (-10.0, -9.995, True),
                                              (9.985, 9.995, False), (9.995, 10.0, True), (1.0, 1.0, True)])
def test_the_flip_point_must_lie_inside_the_search(low, high, fails):
    text = logs.log(logs.timing_figures() | {"flip_low_mv": low, "flip_high_mv": high})
    if fails:
        with pytest.raises(char.CharError):
            char.timing(text, 1.8, "char_timing at tt")
    else:
        assert char.timing(text, 1.8, "char_timing at tt")["flip_mv"] == pytest.approx((low + high) / 2)


def test_a_decision_time_that_is_not_positive_fails():
    text = logs.log(logs.timing_figures() | {"decision_ps_lsb0p1": 0.0})
    with pytest.raises(char.CharError, match="decision_ps_lsb0p1"):
        char.timing(text, 1.8, "char_timing at tt")


@pytest.mark.parametrize("clear", [{0.1: 420.0, 10.0: 470.0}, {0.1: 470.0, 10.0: 420.0}])
def test_the_slowest_clear_in_either_order(clear):
    assert char.slowest_clear(clear) == (470.0, max(clear, key=clear.get))


@pytest.mark.parametrize("end", ["above_low_mv", "above_high_mv", "below_low_mv", "below_high_mv"])
def test_a_window_search_that_ends_at_an_end_fails(end):
    figures = logs.window_figures()
    moved = {"above_low_mv": ("above_low_mv", figures["above_start_mv"]),
             "above_high_mv": ("above_high_mv", figures["above_end_mv"]),
             "below_low_mv": ("below_low_mv", figures["below_start_mv"]),
             "below_high_mv": ("below_high_mv", figures["below_end_mv"])}[end]
    with pytest.raises(char.CharError, match="end of"):
        char.window(logs.log(figures | dict([moved])), "char_window at ss_hot")


def test_the_window_is_the_distance_between_the_inputs_in_time():
    found = char.window(logs.log(logs.window_figures(centre=-3.0, below=18.0, above=16.0)), "char_window at ss_hot")
    assert found["lower_uv"] == pytest.approx(18000, abs=0.5)
    assert found["upper_uv"] == pytest.approx(16000, abs=0.5)
    assert found["width_uv"] == pytest.approx(34000, abs=0.5)
    assert found["step_uv"] == pytest.approx(9.8, abs=0.01)


@pytest.mark.parametrize("allowed, fails", [(1.0, False), (1.001, True)])
def test_the_window_deck_must_allow_the_time_the_report_states(allowed, fails):
    text = logs.log(logs.window_figures() | {"allowed_ns": allowed})
    if fails:
        with pytest.raises(char.CharError, match="allows"):
            char.window(text, "char_window at ss_hot")
    else:
        char.window(text, "char_window at ss_hot")


@pytest.mark.parametrize("loaded, bare", [(1454.1, 1134.5), (1134.5, 1454.1)])
def test_the_part_drawn_by_the_loads_keeps_its_sign(loaded, bare):
    found = char.energy(logs.log(logs.energy_figures(loaded, bare)), 1.8, "char_energy at tt")
    assert found[("loads", "third")] == pytest.approx(loaded - bare)


def test_power_at_two_hundred_million_decisions_a_second():
    assert char.power_uw(1000.0) == pytest.approx(200.0)


@pytest.mark.parametrize("outp, fails", [(0.901, False), (0.899, True)])
def test_an_energy_cycle_without_a_decision_fails(outp, fails):
    text = logs.log(logs.energy_figures() | {"outp_v_third_bare": outp})
    if fails:
        with pytest.raises(char.CharError, match="third cycle"):
            char.energy(text, 1.8, "char_energy at tt")
    else:
        char.energy(text, 1.8, "char_energy at tt")


@pytest.mark.parametrize("start, fails", [(1953.0 + 19.5, False), (1953.0 + 19.6, True), (1953.0 - 19.6, True)])
def test_the_plates_must_start_one_lsb_apart(start, fails):
    text = logs.log(logs.kickback_figures() | {"start_differential_uv": start})
    if fails:
        with pytest.raises(char.CharError, match="start"):
            char.kickback(text, 1.8, "char_kickback at tt")
    else:
        char.kickback(text, 1.8, "char_kickback at tt")


@pytest.mark.parametrize("outp, side", [(1.8, "OUTP"), (2e-7, "OUTN")])
def test_the_kickback_run_reports_its_decision(outp, side):
    found = char.kickback(logs.log(logs.kickback_figures() | {"outp_v": outp}), 1.8, "char_kickback at tt")
    assert found["decided"] == side


# corners and provenance

def test_corners_come_from_the_limits_file():
    assert char.supplies(ROOT / char.LIMITS) == {"tt": 1.8, "ss_hot": 1.62, "ff_cold": 1.98}


def test_a_limits_file_without_a_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "nokit"\n[[corner]]\nname = "tt"\nvdd = 1.8\n[[corner]]\nname = "ss_hot"\nvdd = 1.62\n')
    with pytest.raises(char.CharError, match="ff_cold"):
        char.supplies(path)


def test_a_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(char.CharError, match="can't read"):
        char.supplies(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(char.CharError, match="can't read"):
        char.digest(tmp_path / "sar_comparator.spice")


# the report

def test_the_report_carries_each_corner():
    text = char.report(analysed(), SOURCE)
    for title in ("Decision time", "Clear time"):
        rows = table_rows(text, title)
        assert [row[0] for row in rows] == list(char.CORNERS)
    assert [row[0] for row in table_rows(text, "Metastability window")] == ["ss_hot"]


def test_each_figure_row_names_its_run():
    text = char.report(analysed(), SOURCE)
    for title in ("Decision time", "Clear time", "Metastability window", "Energy and power", "Kickback"):
        for row in table_rows(text, title):
            assert re.fullmatch(rf"char_\w+ at (tt|ss_hot|ff_cold), {SOURCE}", row[-1])


def test_the_report_gives_each_corner_its_own_figures():
    timing = {"tt": logs.timing_figures("tt", decision=(1090.0, 980.0, 920.0, 725.0)),
              "ss_hot": logs.timing_figures("ss_hot", decision=(1486.0, 1366.0, 1283.0, 982.5)),
              "ff_cold": logs.timing_figures("ff_cold", decision=(780.0, 725.0, 691.7, 579.8))}
    rows = {row[0]: row for row in table_rows(char.report(analysed(timing=timing), SOURCE), "Decision time")}
    assert rows["ss_hot"][2:6] == ["1486.0", "1366.0", "1283.0", "982.5"]
    assert rows["ff_cold"][2:6] == ["780.0", "725.0", "691.7", "579.8"]


def test_the_report_is_a_valid_grid_of_tables():
    text = char.report(analysed(), SOURCE)
    for block in re.findall(r"(?m)^\+[-+]+\+\n(?:^[|+].*\n?)+", text):
        lengths = {len(line) for line in block.splitlines()}
        assert len(lengths) == 1
