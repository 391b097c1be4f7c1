import json
import os
import subprocess
import sys

import pytest

from tests.cases.decks import ROOT
from tests.cases.sar_logic_char import waves

sys.path.insert(0, str(ROOT / "benches"))

import sar_logic_char as char  # noqa: E402
import sar_logic_netlist as netlist  # noqa: E402
import sar_logic_post as post  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sar_logic_char"
KIT_CELLS = {"sky130_fd_sc_hd__nand2_1": "A B VGND VNB VPB VPWR Y".split(),
             "sky130_fd_sc_hd__dfxtp_1": "CLK D VGND VNB VPB VPWR Q".split(),
             "sky130_fd_sc_hd__inv_1": "A VGND VNB VPB VPWR Y".split()}


def analysed(**options):
    text, setting = waves.conversions(**options)
    return post.analyse(post.read_table(text), setting)


# the ideal loop

def test_ideal_loop_converts_the_centre_of_every_code():
    assert all(post.code_of(post.expected_decisions(post.centre_of(code))) == code for code in range(1024))


def test_ideal_loop_at_the_767_to_768_transition():
    transition = (768 - 512) * post.LSB
    assert post.code_of(post.expected_decisions(transition - 1e-6)) == 767
    assert post.code_of(post.expected_decisions(transition + 1e-6)) == 768


# figures

def test_clean_run_gives_the_edges_it_was_drawn_with():
    result = analysed()
    assert result["errors"] == []
    for group in post.GROUPS:
        assert result["figures"][group]["delay"] == pytest.approx((1.4e-9, 1.4e-9), abs=1e-14)
        assert result["figures"][group]["window"] == pytest.approx((0.6e-9, 0.6e-9), abs=1e-14)
    loop = result["figures"]["loop"]
    assert loop["stored"] == pytest.approx((0.4e-9, 0.4e-9), abs=1e-14)
    assert loop["fall"] == pytest.approx((0.5e-9, 0.5e-9), abs=1e-14)
    assert loop["switch"] == pytest.approx((0.8e-9, 0.8e-9), abs=1e-14)
    assert loop["clock"] == pytest.approx((0.25e-9, 0.25e-9), abs=1e-14)
    assert loop["hold"] == pytest.approx((0.35e-9, 0.35e-9), abs=1e-14)
    assert [found["read"] for found in result["conversions"]] == [767, 256]


@pytest.mark.parametrize("first, second", [(1.2e-9, 1.7e-9), (1.7e-9, 1.2e-9)])
def test_groups_take_the_least_and_greatest_in_either_order(first, second):
    result = analysed(delay=lambda conversion, bit: first if bit == 8 else second if bit == 7 else 1.4e-9)
    assert result["errors"] == []
    assert result["figures"]["DEL87"]["delay"] == pytest.approx((1.2e-9, 1.7e-9), abs=1e-14)
    assert result["figures"]["DEL87"]["window"] == pytest.approx((0.4e-9, 0.9e-9), abs=1e-14)
    assert result["figures"]["DEL9"]["delay"] == pytest.approx((1.4e-9, 1.4e-9), abs=1e-14)


@pytest.mark.parametrize("first, second", [(1.1e-9, 1.5e-9), (1.5e-9, 1.1e-9)])
def test_groups_take_both_conversions_in_either_order(first, second):
    result = analysed(delay=lambda conversion, bit: (first, second)[conversion] if bit == 3 else 1.4e-9)
    assert result["figures"]["DEL40"]["delay"] == pytest.approx((1.1e-9, 1.5e-9), abs=1e-14)
    assert result["figures"]["DEL40"]["window"][0] == pytest.approx(0.3e-9, abs=1e-14)


@pytest.mark.parametrize("late", [0.55e-9, 0.65e-9])
def test_hold_margin_goes_negative_once_the_clock_comes_after_the_comparator_clears(late):
    result = analysed(taken=late)
    assert result["figures"]["loop"]["hold"][0] == pytest.approx(0.6e-9 - late, abs=1e-14)


def test_spread_in_either_order():
    assert post.spread([2.0, 1.0, None]) == (1.0, 2.0)
    assert post.spread([1.0, 2.0]) == (1.0, 2.0)
    assert post.spread([None]) is None


# the handshake check

@pytest.mark.parametrize("faults, message", [
    ({"store_wrong": (0, 6)}, "bit 6: above register holds 0, expected 1"),
    ({"store_wrong": (1, 9)}, "bit 9: above register holds 1, expected 0"),
    ({"switch_wrong": (0, 4)}, "capacitor 3 has P_DOWN, P_UP = (0, 1), expected (1, 0)"),
    ({"d_wrong": 1}, "D = 257 after the rising edge"),
    ({"cut": (0, 9)}, "cut after 9 decisions"),
    ({"both_high": (1, 2)}, "P_DOWN[2] and P_UP[2] both high"),
])
def test_a_wrong_step_fails(faults, message):
    result = analysed(faults=faults)
    assert any(message in error for error in result["errors"]), result["errors"]


def test_a_cut_conversion_still_reads_its_decided_bits():
    result = analysed(faults={"cut": (0, 9)})
    assert result["conversions"][0]["read"] == 766


@pytest.mark.parametrize("margin, fails", [(1e-12, True), (-1e-12, False)])
def test_strobe_just_before_and_after_valid_falls(margin, fails):
    result = analysed(faults={"early_strobe": (0, 5, margin)})
    late = [error for error in result["errors"] if "while VALID is still high" in error]
    assert bool(late) == fails, result["errors"]


def test_a_run_with_fewer_conversions_than_planned_fails():
    text, setting = waves.conversions(count=1)
    setting["conversions"] = 2
    assert any("1 conversions in the run, 2 expected" in error for error in post.analyse(post.read_table(text), setting)["errors"])


# power

def test_power_of_a_constant_current():
    text, setting = waves.conversions(current=-2e-4)
    setting["power"] = (1, 0.5)
    assert analysed_power(text, setting) == pytest.approx(1.8 * 2e-4, rel=1e-9)


def test_power_of_a_current_step_by_hand():
    table = {"time": post.numpy.array([0.0, 1e-9, 1e-9 + 1e-15, 4e-9]), "i(vvdd)": post.numpy.array([-1e-3, -1e-3, 0.0, 0.0])}
    # 1 mA for 1 ns of the 2 ns from 0.5 ns to 2.5 ns
    assert post.supply_power(table, 1.8, 0.5e-9, 2.5e-9) == pytest.approx(1.8e-3 * 0.5e-9 / 2e-9, rel=1e-5)


def test_power_window_outside_the_run_fails():
    text, setting = waves.conversions(count=1)
    setting["power"] = (0, 2)
    with pytest.raises(post.BenchError, match="outside the run"):
        post.analyse(post.read_table(text), setting)


def analysed_power(text, setting):
    result = post.analyse(post.read_table(text), setting)
    return result["figures"]["power_w"]


# garbled and missing input

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("volts a b\n1 2 3\n4 5 6\n", "not time"),
    ("time v(a)\n0 1\n1e-9 x\n2e-9 1\n", "no number"),
    ("time v(a)\n0 1\n1e-9\n2e-9 1\n", "columns"),
    ("time v(a)\n0 1\n2e-9 1\n1e-9 1\n", "backwards"),
    ("time v(a)\n0 1\n1e-9 nan\n2e-9 1\n", "not finite"),
    ("time v(a) v(a)\n0 1 1\n1e-9 1 1\n2e-9 1 1\n", "twice"),
])
def test_garbled_tables_fail(text, message):
    with pytest.raises(post.BenchError, match=message):
        post.read_table(text)


def test_a_missing_vector_fails():
    text, setting = waves.conversions(count=1)
    lines = text.splitlines()
    column = lines[0].split().index("v(p_up_3)")
    cut = "\n".join(" ".join(word for index, word in enumerate(line.split()) if index != column) for line in lines)
    with pytest.raises(post.BenchError, match="no vector p_up_3"):
        post.analyse(post.read_table(cut), setting)


def test_measures_must_all_be_there_with_numbers():
    log = "check_delay9        =  1.367e-09 targ=  2.1e-09 trig=  7.3e-10\ncheck_window9 = failed\n"
    assert post.measures(log, ["check_delay9"]) == {"check_delay9": 1.367e-09}
    with pytest.raises(post.BenchError, match="no number"):
        post.measures(log, ["check_window9"])
    with pytest.raises(post.BenchError, match="no measure"):
        post.measures(log, ["check_fall9"])


@pytest.mark.parametrize("offset, failures", [(1.5e-12, 0), (2.5e-12, 1), (-2.5e-12, 1)])
def test_crosscheck_against_ngspice_just_inside_and_past_its_tolerance(offset, failures):
    result = analysed(count=1)
    measured = {"check_delay9": 1.4e-9 + offset, "check_window9": 0.6e-9}
    assert len(post.crosscheck(result, measured)) == failures


def test_post_script_exits_non_zero_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sar_logic_post.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "can't read the run" in done.stderr


def test_post_script_exits_non_zero_on_a_wrong_decision(tmp_path):
    text, setting = waves.conversions(count=1, faults={"store_wrong": (0, 3)})
    (tmp_path / "table.txt").write_text(text)
    (tmp_path / "run.json").write_text(json.dumps(setting))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sar_logic_post.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "bit 3: above register holds 0" in done.stdout


# gate-level netlist

def test_spice_of_a_small_netlist():
    text = netlist.to_spice((CASES / "small.v").read_text(), KIT_CELLS, "small")
    lines = text.splitlines()
    assert lines[0] == ".subckt small A_1 A_0 B Y_1 Y_0 Z VDD VSS"
    assert "x1 A_1 B VSS VSS VDD VDD 0 sky130_fd_sc_hd__nand2_1" in lines
    assert "x2 B 0 VSS VSS VDD VDD Y_1 sky130_fd_sc_hd__dfxtp_1" in lines
    assert "x3 Y_1 VSS VSS VDD VDD Y_0 sky130_fd_sc_hd__inv_1" in lines
    assert "x4 VSS VSS VSS VDD VDD Z sky130_fd_sc_hd__inv_1" in lines


@pytest.mark.parametrize("change, message", [
    (("sky130_fd_sc_hd__inv_1 _3_", "sky130_fd_sc_hd__inv_9 _3_"), "no subcircuit"),
    (("module small(", "module other("), "no module small"),
    (("  input B;\n", ""), "without a direction"),
    (("assign Y[1] = \\inner.q ;", "assign Y[1] = B;"), "one net"),
])
def test_broken_netlists_fail(change, message):
    text = (CASES / "small.v").read_text().replace(*change)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.to_spice(text, KIT_CELLS, "small")


def test_node_names():
    assert netlist.node("\\control.above [9]") == "control_above_9"
    assert netlist.node("P_UP[3]") == "P_UP_3"
    with pytest.raises(netlist.NetlistError):
        netlist.node("[]")


# the runner's netlist handling

def test_cleaned_netlist_keeps_devices_and_finds_the_decision_registers():
    text = (".subckt sar_logic CLK_SAMPLE P_UP[0] VPWR VGND\n"
            "X0 control.above\\[9\\] a b VGND sky130_fd_pr__nfet_01v8 w=0.42\n+ l=0.15\n"
            "C1 control.below\\[9\\] VGND 1.2f\nR2 P_UP[0] x 3.1\n.ends\n")
    cleaned, ports = char.clean_netlist(text)
    assert ports == ["CLK_SAMPLE", "P_UP_0", "VPWR", "VGND"]
    assert "X0 control_above_9 a b VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in cleaned
    assert "C1 control_below_9 VGND 1.2f" in cleaned
    assert char.decision_probes(cleaned) == {"above": {9: "xlogic.control_above_9"}, "below": {9: "xlogic.control_below_9"},
                                             "taken": {}}


def test_a_netlist_without_the_logic_or_with_an_unknown_element_fails():
    with pytest.raises(char.CharError, match="no subcircuit sar_logic"):
        char.clean_netlist(".subckt other a b\n.ends\n")
    with pytest.raises(char.CharError, match="can't read the element"):
        char.clean_netlist(".subckt sar_logic a b\nQ1 a b c npn\n.ends\n")


def test_instance_needs_every_bench_node_and_no_other():
    ports = [node.upper() for node in char.BENCH_NODES if node not in ("vdd", "vss")] + ["VPWR", "VGND"]
    assert char.instance(ports).endswith("vdd vss sar_logic")
    with pytest.raises(char.CharError, match="no port for"):
        char.instance(ports[1:])
    with pytest.raises(char.CharError, match="has no node in the bench"):
        char.instance(ports + ["SPARE"])


def test_models_swap_the_passives_at_ss_hot_only():
    slow = "\n".join(char.models("ss_hot"))
    assert "parameters_fet_ss.spice" in slow and "parameters_res_high.spice" in slow and "res_high__cap_high.spice" in slow
    assert "res_nom" not in slow and "typical" not in slow
    assert "parameters_res_nom.spice" in "\n".join(char.models("tt"))
    assert "res_low__cap_low.spice" in "\n".join(char.models("ff_cold"))


def test_time_report():
    report = ("\tUser time (seconds): 3700.25\n\tSystem time (seconds): 3.25\n"
              "\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03.5\n\tMaximum resident set size (kbytes): 2048\n")
    assert char.resources(report) == (3723.5, 3703.5, 2.0)
    with pytest.raises(char.CharError):
        char.resources("Command terminated by signal 9\n")
    with pytest.raises(char.CharError):
        char.resources(report.replace("System", "Sys"))


def test_deck_holds_the_parameters_and_the_measures():
    prepared = {"includes": ["n.spice"], "instance": "xlogic a sar_logic", "probes": {"above": {9: "xlogic.a9"}},
                "netlist": "test"}
    text, setting = char.deck(char.plan(["rate"])[-1], prepared)
    assert ".param vdd=1.62" in text and ".temp 125" in text and ".param del40=3" in text
    assert "v(xlogic.a9)" in text and "meas tran check_window9 trig v(p_down_8) val=0.81 rise=1" in text
    assert setting["codes"] == [767, 256] and setting["probes"] == {"above": {"9": "xlogic.a9"}}


# hand calculations against a simulation of kit cells

def simulate(deck, folder):
    body = [line for line in (CASES / deck).read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    text = "\n".join([f"* {deck} at tt", *char.models("tt"), ".temp 25", ".param vdd=1.8", f".include {char.CELLS}",
                      ".option klu", *body, ".end"]) + "\n"
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0 and not char.ERROR.search(done.stdout), done.stdout[-2000:]
    return post.read_table((folder / "table.txt").read_text())


@pytest.fixture(scope="module")
def liberty_text():
    return char.PDK.joinpath("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()


def test_delay_line_path_against_the_liberty_sum(tmp_path, liberty_text):
    from tests.cases.sar_logic_char import liberty

    # cell, input pin, and the next cell's input pin as its load
    path = [("sky130_fd_sc_hd__dlygate4sd1_1", "A", ("sky130_fd_sc_hd__o21a_1", "A1")),
            ("sky130_fd_sc_hd__o21a_1", "A1", ("sky130_fd_sc_hd__dlygate4sd1_1", "A"))] * 3
    path[-1] = ("sky130_fd_sc_hd__o21a_1", "A1", ("sky130_fd_sc_hd__dlymetal6s2s_1", "A"))
    path += [("sky130_fd_sc_hd__dlymetal6s2s_1", "A", ("sky130_fd_sc_hd__o211a_1", "C1")),
             ("sky130_fd_sc_hd__o211a_1", "C1", ("sky130_fd_sc_hd__dlymetal6s2s_1", "A"))]
    table = simulate("chain.sp", tmp_path)
    ratios = []
    for rising, delay_kind, slew_kind in ((True, "cell_rise", "rise_transition"), (False, "cell_fall", "fall_transition")):
        slew, total = 0.03, 0.0
        for name, pin, (load_cell, load_pin) in path:
            load = liberty.capacitance(liberty_text, load_cell, load_pin)
            total += liberty.arc(liberty_text, name, "X", pin, delay_kind)(slew, load)
            slew = liberty.arc(liberty_text, name, "X", pin, slew_kind)(slew, load)
        start = post.crossings(table["time"], table["v(in)"], 0.9, rising)[0]
        end = post.crossings(table["time"], table["v(out)"], 0.9, rising)[0]
        ratios.append((end - start) * 1e9 / total)

    # The kit's cell netlists carry no wiring capacitance, so both edges run about 30 % faster than the
    # Liberty tables, which were taken from extracted cells. The falling path is 29 % slower than the rising
    # one in the tables, so a swapped edge moves each ratio out of the band.
    assert 0.6 < ratios[0] < 0.85 and 0.6 < ratios[1] < 0.85, ratios
    assert ratios[0] == pytest.approx(ratios[1], abs=0.05), ratios


def test_supply_power_of_a_switched_capacitor_by_hand(tmp_path):
    table = simulate("switched_load.sp", tmp_path)
    measured = post.supply_power(table, 1.8, 6e-9, 21e-9)
    assert measured == pytest.approx(200e-15 * 1.8 ** 2 * 200e6, rel=0.1)


def test_supply_split_by_the_instance_that_owns_a_device():
    text = (".subckt sar_logic A B VDD VSS\n"
            "X0 VDD xcontrol_pointer_3___dff_pp0__a_27_47 A VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
            "X1 xdelay_lines_0__final_element_a_664_47 B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
            "X2 VDD A B VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
            "X3 control_above_9 VSS VSS VDD VDD control_above_8 sky130_fd_sc_hd__inv_1\n"
            "X4 A VSS VSS VDD VDD control_above_8 sky130_fd_sc_hd__inv_1\n"
            "C0 A VDD 1f\n.ends\n")
    split, groups = char.split_supply(text)
    lines = split.splitlines()
    assert groups == ["pointer", "decisions", "delay"]
    assert "X0 VDD_pointer xcontrol_pointer_3___dff_pp0__a_27_47 A VDD_pointer sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" in lines
    assert "X1 xdelay_lines_0__final_element_a_664_47 B VDD_delay VDD_delay sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" in lines
    assert "X2 VDD A B VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" in lines
    # a kit cell goes by its output net, never by an input
    assert "X3 control_above_9 VSS VSS VDD VDD control_above_8 sky130_fd_sc_hd__inv_1" not in lines
    assert "X4 A VSS VSS VDD_decisions VDD_decisions control_above_8 sky130_fd_sc_hd__inv_1" in lines
    assert "C0 A VDD 1f" in lines
    assert lines[-4:] == ["vsupply_pointer VDD VDD_pointer 0", "vsupply_decisions VDD VDD_decisions 0",
                          "vsupply_delay VDD VDD_delay 0", ".ends"]


def test_group_powers_take_the_sign_of_a_series_source():
    table = {"time": post.numpy.array([0.0, 1e-9]), "i(vvdd)": post.numpy.array([-1e-3, -1e-3]),
             "i(v.xlogic.vsupply_delay)": post.numpy.array([4e-4, 4e-4])}
    assert post.supply_power(table, 1.8, 0, 1e-9) == pytest.approx(1.8e-3)
    assert post.supply_power(table, 1.8, 0, 1e-9, "i(v.xlogic.vsupply_delay)", 1) == pytest.approx(0.72e-3)


def test_static_power_is_the_first_row():
    table = {"time": post.numpy.array([0.0, 1e-9]), "i(vvdd)": post.numpy.array([-2e-8, -1e-3])}
    assert post.static_power(table, 1.8) == pytest.approx(3.6e-8)


def test_cosim_ports_from_the_headers_of_vlnggen():
    header = "/* Generated code: do not edit. */\nVL_DATA(8,start,0,0)\nVL_DATA(8,even_code,2,0)\nVL_DATA(16,P_UP,8,0)\n"
    assert char._ports(header) == ["start", "even_code_2", "even_code_1", "even_code_0",
                                   *(f"P_UP_{bit}" for bit in range(8, -1, -1))]
    assert char._ports("/* nothing */\n") == []


def test_cosim_model_builds_from_the_rtl(tmp_path):
    text = char.cosim(tmp_path)
    assert (tmp_path / "sar_control.so").exists()
    assert "d_cosim simulation=" in text
    assert ".subckt sar_logic " in text and ".subckt sar_delay " in text


def test_cosim_without_a_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "ROOT", tmp_path)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sar_control.v").write_text("module sar_control (input wire A); garbled\n")
    with pytest.raises(char.CharError, match="no sar_control.so"):
        char.cosim(tmp_path / "run")
