import math
import os
import re
import sys

import numpy
import pytest

from tests.cases.bootstrap_char import logs
from tests.cases.decks import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import bootstrap_char as char  # noqa: E402

SOURCE = "commit 0123abc with changes, netlist 0123456789ab"
STAND_IN = ROOT / "tests" / "cases" / "bootstrap_char" / "stand_in.py"


def sine(amplitude=0.5, harmonics=None, count=64, cycles=3, phase=0.7, offset=0.0):
    """A coherent record with harmonics given as {order: amplitude}."""
    angle = 2 * numpy.pi * cycles * numpy.arange(count) / count + phase
    values = offset + amplitude * numpy.sin(angle)
    for order, size in (harmonics or {}).items():
        values += size * numpy.sin(order * angle)
    return values


def table_rows(text, title):
    """The body rows of the first table under a heading, as lists of cells."""
    section = text.split(f"\n{title}\n", 1)[1]
    table = section[section.index("\n+") + 1:].split("\n\n", 1)[0]
    body = table.split("+=", 1)[1].splitlines()[1:]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in body if line.startswith("|")]


# SFDR, SINAD and ENOB against a hand calculation

def test_one_harmonic_seventy_db_down():
    # 0.5 V and 0.5 mV x 10^-0.5: SFDR = SINAD = 70 dB, ENOB = (70 - 1.76) / 6.02 = 11.3355
    found = char.spectrum(sine(harmonics={3: 0.5e-3 * 10 ** -0.5}), 3)
    assert found["sfdr_db"] == pytest.approx(70.0, abs=1e-6)
    assert found["sinad_db"] == pytest.approx(70.0, abs=1e-6)
    assert found["enob"] == pytest.approx(11.3355, abs=1e-4)
    assert (found["spur_bin"], found["spur_harmonic"]) == (9, 3)
    assert found["amplitude"] == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("second, third, spur", [(0.5e-3, 0.5e-4, (6, 2)), (0.5e-4, 0.5e-3, (9, 3))])
def test_two_harmonics_in_either_order(second, third, spur):
    # by hand: SFDR = 20 log10(0.5 / 0.5e-3) = 60 dB; SINAD = -10 log10(1e-6 + 1e-8) = 59.9568 dB;
    # ENOB = (59.9568 - 1.76) / 6.02 = 9.6672
    found = char.spectrum(sine(harmonics={2: second, 3: third}, offset=0.9), 3)
    assert found["sfdr_db"] == pytest.approx(60.0, abs=1e-6)
    assert found["sinad_db"] == pytest.approx(59.9568, abs=1e-4)
    assert found["enob"] == pytest.approx(9.6672, abs=1e-4)
    assert (found["spur_bin"], found["spur_harmonic"]) == spur


def test_a_harmonic_past_nyquist_is_named_where_it_folds():
    # the 12th harmonic of bin 3 of 64 is at bin 36, which folds onto bin 28
    found = char.spectrum(sine(harmonics={12: 1e-4}), 3)
    assert (found["spur_bin"], found["spur_harmonic"]) == (28, 12)


def test_the_nyquist_bin_counts_once():
    values = sine() + 1e-4 * numpy.cos(numpy.pi * numpy.arange(64))
    found = char.spectrum(values, 3)
    assert found["spur_bin"] == 32
    assert found["sfdr_db"] == pytest.approx(20 * math.log10(0.5 / math.sqrt(2) / 1e-4), abs=1e-6)


@pytest.mark.parametrize("count, cycles", [(64, 4), (64, 0), (64, 33), (63, 5), (4, 1)])
def test_a_record_that_is_not_coherent_fails(count, cycles):
    with pytest.raises(char.CharError, match="coherent"):
        char.spectrum(sine(count=count, cycles=3), cycles)


def test_a_record_whose_largest_bin_is_not_the_sine_fails():
    with pytest.raises(char.CharError, match="largest"):
        char.spectrum(sine(amplitude=1e-3, harmonics={2: 0.1}), 3)


@pytest.mark.xfail(strict=True, reason="64 samples over 3 cycles put the 63rd and 65th harmonics on the sine's own "
                   "bin, where they count as signal; only a longer record tells them apart")
def test_a_harmonic_on_the_sines_own_bin_counts_as_distortion():
    found = char.spectrum(sine(harmonics={63: 1e-3}), 3)
    assert found["sinad_db"] == pytest.approx(20 * math.log10(0.5 / 1e-3), abs=0.1)


def test_a_record_with_a_value_that_is_not_finite_fails():
    values = sine()
    values[5] = numpy.nan
    with pytest.raises(char.CharError, match="finite"):
        char.spectrum(values, 3)


# reading a log

def test_figures_are_read_among_the_other_lines():
    text = logs.log({"error_mv_cm_low": -2.2e-5, "settle_ns_cm_low": 1.41})
    assert char.figures(text, ["error_mv_cm_low", "settle_ns_cm_low"], "run") == {"error_mv_cm_low": -2.2e-5,
                                                                                   "settle_ns_cm_low": 1.41}


def test_a_missing_figure_fails():
    text = logs.log(logs.tracking_figures(), drop=["error_mv_high_low"])
    with pytest.raises(char.CharError, match="error_mv_high_low"):
        char.tracking(text, "char_tracking at ss_hot")


def test_a_missing_sample_fails():
    text = logs.log(logs.distortion_figures(), drop=["held_n_mv_63"])
    with pytest.raises(char.CharError, match="held_n_mv_63"):
        char.distortion(text, "char_distortion at tt")


@pytest.mark.parametrize("line", ["error_mv_cm_high = -1.5e-5 mV", "error_mv_cm_high = ", "error_mv_cm_high = -1.5e-",
                                  "error_mv_cm_high = nan", "error_mv_cm_high = -inf"])
def test_a_garbled_number_fails(line):
    text = logs.log(logs.tracking_figures(), replace={"error_mv_cm_high": line})
    with pytest.raises(char.CharError, match="error_mv_cm_high"):
        char.tracking(text, "char_tracking at tt")


def test_a_figure_printed_twice_fails():
    text = logs.log(logs.power_figures()) + "supply_uw = 1.5\n"
    with pytest.raises(char.CharError, match="twice"):
        char.power(text, "char_power at tt")


@pytest.mark.parametrize("line", ["Error: no such vector as v(nosuch).",
                                  "doAnalyses: TRAN:  Timestep too small; time = 2.5605e-07, timestep = 5e-24: "
                                  "trouble with node \"xp.clkd\"", "tran simulation(s) aborted"])
def test_an_ngspice_error_fails_even_with_every_figure(line):
    text = logs.log(logs.power_figures()) + line + "\n"
    with pytest.raises(char.CharError, match="ngspice reports an error"):
        char.power(text, "char_power at tt")


def test_an_empty_log_fails():
    with pytest.raises(char.CharError, match="no periods_count"):
        char.power("", "char_power at tt")


@pytest.mark.parametrize("bench, corner", [("char_tracking", "ff_cold"), ("char_distortion", "ss_hot"),
                                           ("char_pedestal", "tt"), ("char_hold", "ss_hot"), ("char_power", "tt")])
def test_a_missing_bench_log_fails(bench, corner):
    found = logs.logs()
    del found[(bench, corner)]
    with pytest.raises(char.CharError, match=f"{bench} at {corner}"):
        char.analyse(found)


# the settings the report states

@pytest.mark.parametrize("name, value", [("sample_mhz", 40.0), ("load_ff", 700.0), ("tracking_ns", 12.0),
                                         ("read_ns", 3.0)])
def test_a_deck_with_other_settings_than_the_report_states_fails(name, value):
    text = logs.log(logs.distortion_figures() | {name: value})
    with pytest.raises(char.CharError, match=rf"is {value:g}, not"):
        char.distortion(text, "char_distortion at tt")


@pytest.mark.parametrize("parse, figures", [(char.tracking, logs.tracking_figures), (char.power, logs.power_figures),
                                            (char.hold, logs.hold_figures), (char.pedestal, logs.pedestal_figures)])
def test_every_deck_must_print_its_settings(parse, figures):
    with pytest.raises(char.CharError, match="load_ff"):
        parse(logs.log(figures(), drop=["load_ff"]), "a bench")


# tracking error

@pytest.mark.parametrize("error_mv, fails", [(0.489, False), (0.491, True), (-0.489, False), (-0.491, True)])
def test_a_tracking_error_just_past_a_quarter_lsb_fails(error_mv, fails):
    errors = {"cm_low": 0.0, "cm_high": 0.0, "low_high": error_mv, "high_low": 0.0}
    results = char.analyse(logs.logs(tracking={"ff_cold": logs.tracking_figures(errors)}))
    failed = char.failures(results)
    assert bool(failed) == fails
    if fails:
        assert failed == [f"the tracking error of step low_high at ff_cold is {error_mv:.3f} mV, past 0.49 mV"]


@pytest.mark.parametrize("errors", [{"cm_low": -0.3, "high_low": 0.2}, {"cm_low": 0.2, "high_low": -0.3}])
def test_the_worst_tracking_error_in_either_order(errors):
    worst = min(errors, key=errors.get)
    assert char.worst_error(errors) == (-0.3, worst)


@pytest.mark.parametrize("settle", [{"cm_low": 1.4, "high_low": 1.6}, {"cm_low": 1.6, "high_low": 1.4}])
def test_the_slowest_settling_in_either_order(settle):
    assert char.slowest_settling(settle) == (1.6, max(settle, key=settle.get))


@pytest.mark.parametrize("name, value, match", [("start_v_low_high", 0.9, "start"), ("input_v_cm_high", 0.9, "input"),
                                                ("settle_ns_cm_low", 12.6, "settling"),
                                                ("settle_ns_cm_low", 0.0, "settling")])
def test_a_tracking_step_that_did_not_run_as_planned_fails(name, value, match):
    text = logs.log(logs.tracking_figures() | {name: value})
    with pytest.raises(char.CharError, match=match):
        char.tracking(text, "char_tracking at tt")


# distortion

def test_even_harmonics_cancel_in_the_differential_record():
    found = char.distortion(logs.log(logs.distortion_figures()), "char_distortion at tt")
    # P alone: the second harmonic, 0.02 mV on 500 mV; P - N: the third, 0.02 mV on 1000 mV
    assert found["single"]["spur_harmonic"] == 2
    assert found["single"]["sfdr_db"] == pytest.approx(20 * math.log10(500 / 0.02), abs=1e-3)
    assert found["differential"]["spur_harmonic"] == 3
    assert found["differential"]["sfdr_db"] == pytest.approx(20 * math.log10(1000 / 0.02), abs=1e-3)


@pytest.mark.parametrize("amplitude_mv, fails", [(476.0, False), (474.0, True)])
def test_a_record_whose_sine_is_not_full_scale_fails(amplitude_mv, fails):
    text = logs.log(logs.distortion_figures(*logs.record(amplitude_mv=amplitude_mv)))
    if fails:
        with pytest.raises(char.CharError, match="not near 1 V"):
            char.distortion(text, "char_distortion at tt")
    else:
        char.distortion(text, "char_distortion at tt")


def test_a_record_of_other_length_fails():
    text = logs.log(logs.distortion_figures() | {"cycles_count": 5})
    with pytest.raises(char.CharError, match="not 64 over 3"):
        char.distortion(text, "char_distortion at tt")


# pedestal

def test_pedestal_slope_residual_and_spread():
    found = char.pedestal(logs.log(logs.pedestal_figures()), "char_pedestal at tt")
    # -11.8 - 3.4 u + 0.05 u^2 with u = level - 0.9 over [-0.5, 0.5]: the line through it has slope -3.4, and the
    # quadratic's distance from its own least-squares line is largest at the ends, 0.05 (0.25 - mean(u^2))
    mean_square = sum((logs.level(index) - 0.9) ** 2 for index in range(logs.LEVELS)) / logs.LEVELS
    assert found["single"]["slope"] == pytest.approx(-3.4, abs=1e-9)
    assert found["single"]["residual_mv"] == pytest.approx(0.05 * (0.25 - mean_square), abs=1e-9)
    assert found["single"]["spread_mv"] == pytest.approx(3.4, abs=1e-9)
    # the common part and the even term cancel in the differential pedestal, whose input is twice as wide
    assert found["differential"]["slope"] == pytest.approx(-3.4, abs=1e-9)
    assert found["differential"]["residual_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["differential_mv"][4] == pytest.approx(0.0, abs=1e-12)
    assert found["differential"]["spread_mv"] == pytest.approx(6.8, abs=1e-9)


@pytest.mark.parametrize("values", [[-9.2, -13.0, -11.1], [-13.0, -9.2, -11.1], [-11.1, -9.2, -13.0]])
def test_the_spread_in_any_order(values):
    assert char.spread(values) == pytest.approx(3.8)


@pytest.mark.parametrize("name, value", [("input_p_v_3", 0.9), ("input_n_v_0", 0.4), ("levels_count", 5)])
def test_a_pedestal_level_that_did_not_run_as_planned_fails(name, value):
    with pytest.raises(char.CharError):
        char.pedestal(logs.log(logs.pedestal_figures() | {name: value}), "char_pedestal at tt")


# hold

@pytest.mark.parametrize("feedthrough, side", [((-0.0042, -0.0025), "p"), ((-0.0025, -0.0042), "n"),
                                               ((0.0042, -0.0025), "p")])
def test_the_worst_droop_in_either_order(feedthrough, side):
    found = char.hold(logs.log(logs.hold_figures(feedthrough=feedthrough, leakage=(0.0, 0.0))), "char_hold at ss_hot")
    assert char.worst_droop(found) == (pytest.approx(feedthrough[0 if side == "p" else 1]), side)


def test_the_droop_is_feedthrough_and_leakage():
    found = char.hold(logs.log(logs.hold_figures()), "char_hold at ss_hot")
    assert found["p"]["droop_mv"] == pytest.approx(-0.00424)
    assert found["differential"]["droop_mv"] == pytest.approx(-0.00424 + 0.00256)


@pytest.mark.xfail(strict=True, reason="the droop has no limit yet, so the script reports it and judges nothing: the "
                   "extracted netlist 9f8de5c5ec13 couples VIN to VOUT by 2.1 fF, and its held values move 2.6 mV and "
                   "-2.7 mV (5.3 mV differential) when the inputs swing 1 V during the conversion")
def test_a_droop_past_a_quarter_lsb_fails():
    found = logs.hold_figures(feedthrough=(2.6110, -2.7073), leakage=(-0.0019, -0.0018))
    assert char.failures(char.analyse(logs.logs(hold=found)))


@pytest.mark.parametrize("name, value", [("held_p_v", 0.5), ("input_n_v", 1.4), ("conversion_ns", 30)])
def test_a_hold_that_did_not_run_as_planned_fails(name, value):
    with pytest.raises(char.CharError):
        char.hold(logs.log(logs.hold_figures() | {name: value}), "char_hold at ss_hot")


# power

@pytest.mark.parametrize("supply_uw, fails", [(39.99, False), (40.01, True)])
def test_power_just_past_the_budget_fails_for_either_input(supply_uw, fails):
    for given in ({"power": logs.power_figures(supply_uw=supply_uw)},
                  {"distortion": {"tt": logs.distortion_figures(supply_uw=supply_uw)}}):
        failed = char.failures(char.analyse(logs.logs(**given)))
        assert bool(failed) == fails
        if fails:
            assert "past 40 uW" in failed[0]


@pytest.mark.parametrize("name, value", [("supply_uw", 0.0), ("periods_count", 10)])
def test_a_power_run_that_makes_no_sense_fails(name, value):
    with pytest.raises(char.CharError):
        char.power(logs.log(logs.power_figures() | {name: value}), "char_power at tt")


def test_a_clk_source_that_takes_power_back_is_reported():
    # the extracted layout's CLK couples to CLKD, which VDD drives in step with CLK
    found = char.power(logs.log(logs.power_figures(clock_uw=-0.4046)), "char_power at tt")
    assert found["clock_uw"] == pytest.approx(-0.4046)
    rows = table_rows(char.report(char.analyse(logs.logs(power=logs.power_figures(clock_uw=-0.4046))), SOURCE,
                                  "extracted", []), "Power")
    assert rows[0][2] == "-0.4046"


# the netlist simulated

def test_the_config_names_the_extracted_netlist():
    assert char.netlist(ROOT / char.CONFIG, False) == ("extracted", "build/merged/sar_bootstrap.spice")
    assert char.netlist(ROOT / char.CONFIG, True) == ("schematic", "build/spice/sar_bootstrap.spice")


def test_a_cell_without_a_layout_simulates_its_schematic(tmp_path):
    path = tmp_path / "scratch.toml"
    path.write_text('[[cell]]\nname = "sar_bootstrap"\nlayout = ""\nschematic = "/tmp/proto.spice"\n')
    assert char.netlist(path, False) == ("schematic", "/tmp/proto.spice")


@pytest.mark.parametrize("text, match", [("[[cell]]\nname = \"sar_comparator\"\n", "one"),
                                         ("[[cell]\nname = x\n", "can't read"),
                                         ("[[cell]]\nname = \"sar_bootstrap\"\nlayout = \"a.gds\"\n"
                                          "extracted = \"$bootstrap_netlist\"\n", "plain")])
def test_a_config_without_a_plain_netlist_fails(tmp_path, text, match):
    path = tmp_path / "scratch.toml"
    path.write_text(text)
    with pytest.raises(char.CharError, match=match):
        char.netlist(path, False)


def test_the_config_runs_every_bench_the_script_reads():
    text = (ROOT / char.CONFIG).read_text()
    decks = dict(re.findall(r'name = "(char_\w+)"\ndeck = "([\w/.]+)"', text))
    assert set(decks) == {bench for _, benches, _, _ in char.RUNS for bench in benches}
    for deck in decks.values():
        assert (ROOT / deck).is_file()


# simulation through a stand-in for signoff

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\nexec {sys.executable} {STAND_IN} \"$@\"\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_the_runs_give_every_log(stand_in):
    found = char.simulate(char.CONFIG, stand_in / "runs", 4, False)
    assert found == logs.logs()


def test_a_failed_simulation_fails(stand_in, monkeypatch):
    monkeypatch.setenv("BOOTSTRAP_STAND_IN_EXIT", "1")
    with pytest.raises(char.CharError, match="exited 1"):
        char.simulate(char.CONFIG, stand_in / "runs", 4, False)


def test_a_simulation_that_leaves_no_log_fails(stand_in, monkeypatch):
    monkeypatch.setenv("BOOTSTRAP_STAND_IN_SKIP", "char_hold")
    with pytest.raises(char.CharError, match="can't read .*char_hold"):
        char.simulate(char.CONFIG, stand_in / "runs", 4, False)


def test_without_signoff_the_runs_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(char.CharError, match="not on the PATH"):
        char.simulate(char.CONFIG, tmp_path / "runs", 4, False)


def test_a_run_past_a_limit_writes_its_report_and_fails(stand_in, monkeypatch):
    netlist = stand_in / "proto.spice"
    netlist.write_text(".subckt sar_bootstrap VIN VOUT CLK VDD VSS\n.ends\n")
    config = stand_in / "scratch.toml"
    config.write_text(f'[[cell]]\nname = "sar_bootstrap"\nlayout = ""\nschematic = "{netlist}"\n')
    past = logs.logs(power=logs.power_figures(supply_uw=41.0))
    monkeypatch.setattr(char, "simulate", lambda *arguments: past)
    monkeypatch.setattr(char, "source", lambda root, digest: f"commit 0123abc, netlist {digest}")
    out = stand_in / "report.rst"
    with pytest.raises(char.CharError, match="41.00 uW, past 40 uW"):
        char.main(["--config", str(config), "--out", str(out), "--work", str(stand_in / "runs")])
    text = out.read_text()
    assert "its schematic, not its layout" in text
    assert "- The supply power with the alternating inputs is 41.00 uW, past 40 uW." in text


# the report

def test_each_figure_row_names_its_run():
    text = char.report(char.analyse(logs.logs()), SOURCE, "extracted", [])
    for title in ("Tracking error", "Distortion", "Hold", "Power"):
        for row in table_rows(text, title):
            assert re.fullmatch(rf"char_\w+ at (tt|ss_hot|ff_cold), {SOURCE}", row[-1])
    assert [row[0] for row in table_rows(text, "Tracking error")] == list(char.CORNERS)


def test_the_report_gives_each_corner_its_own_figures():
    tracking = {"ss_hot": logs.tracking_figures({"cm_low": -0.25, "cm_high": 0.125, "low_high": 0.0625,
                                                 "high_low": -0.5})}
    rows = {row[0]: row for row in table_rows(char.report(char.analyse(logs.logs(tracking=tracking)), SOURCE,
                                                          "extracted", []), "Tracking error")}
    assert rows["ss_hot"][1:6] == ["-250.0000", "125.0000", "62.5000", "-500.0000", "1.63"]
    assert rows["ss_hot"][6] == "no"
    assert rows["tt"][6] == "yes"


def test_the_report_is_a_valid_grid_of_tables():
    text = char.report(char.analyse(logs.logs()), SOURCE, "extracted", [])
    blocks = re.findall(r"(?m)^\+[-+]+\+\n(?:^[|+].*\n?)+", text)
    assert len(blocks) == 6
    for block in blocks:
        assert len({len(line) for line in block.splitlines()}) == 1
