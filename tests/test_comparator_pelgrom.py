import math
import pathlib
import re
import runpy

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "comparator_pelgrom"
pelgrom = runpy.run_path(str(ROOT / "benches" / "comparator_pelgrom.py"))
PelgromError = pelgrom["PelgromError"]
Device = pelgrom["Device"]


def case(name):
    return (CASES / name).read_text()


def device(width=2.0, length=0.5, fingers=1, kind="nfet"):
    return Device("MX", "D", "G", "S", "B", kind, width, length, fingers)


# slopes

def test_slopes_read_from_the_file():
    found = pelgrom["slopes"](case("mismatch.spice"), "nfet", "mismatch.spice")
    assert found["vth0_slope"] == 4.0e-3
    assert found["vth0_slope1"] == 8.0e-3
    assert found["voff_slope"] == 0.006
    assert found["toxe_slope"] == 2.0e-3


def test_missing_slope_fails():
    text = "\n".join(line for line in case("mismatch.spice").splitlines() if "voff_slope" not in line)
    with pytest.raises(PelgromError, match="voff_slope"):
        pelgrom["slopes"](text, "nfet", "mismatch.spice")


def test_garbled_slope_fails():
    text = case("mismatch.spice").replace("vth0_slope=4.0e-03", "vth0_slope=4.0.e-03")
    with pytest.raises(PelgromError, match="vth0_slope"):
        pelgrom["slopes"](text, "nfet", "mismatch.spice")


def test_other_kind_has_no_slopes():
    with pytest.raises(PelgromError, match="pfet"):
        pelgrom["slopes"](case("mismatch.spice"), "pfet", "mismatch.spice")


# bins

def test_bins_name_their_slopes():
    short, long = pelgrom["bins"](case("bins.spice"), "nfet", "bins.spice")
    assert short.slope == {"vth0": "vth0_slope1", "voff": "voff_slope", "toxe": "toxe_slope", "nfactor": None}
    assert long.slope["vth0"] == "vth0_slope"
    assert long.slope["toxe"] is None
    assert (short.value["vth0"], long.value["voff"]) == (0.45, -0.13)


@pytest.mark.parametrize("length, name", [(0.15, "model.0"), (0.4999, "model.0"), (0.5, "model.1"), (0.9999, "model.1")])
def test_bin_by_length_at_its_bounds(length, name):
    cards = pelgrom["bins"](case("bins.spice"), "nfet", "bins.spice")
    assert pelgrom["find_bin"](cards, device(length=length)).name.endswith(name)


@pytest.mark.parametrize("width, fingers", [(3.0, 1), (12.0, 4), (0.999, 1)])
def test_finger_width_past_the_bins_fails(width, fingers):
    cards = pelgrom["bins"](case("bins.spice"), "nfet", "bins.spice")
    with pytest.raises(PelgromError, match="0 bins"):
        pelgrom["find_bin"](cards, device(width=width, fingers=fingers))


def test_bin_by_finger_width():
    cards = pelgrom["bins"](case("bins.spice"), "nfet", "bins.spice")
    assert pelgrom["find_bin"](cards, device(width=8.0, length=0.5, fingers=4)).name.endswith("model.1")


def test_bin_without_bounds_fails():
    text = case("bins.spice").replace("wmax = 3.0e-06", "", 1)
    with pytest.raises(PelgromError, match="lmin, lmax, wmin and wmax"):
        pelgrom["bins"](text, "nfet", "bins.spice")


def test_bin_is_recognised_by_its_nominal_values():
    short, long = pelgrom["bins"](case("bins.spice"), "nfet", "bins.spice")
    shown = {"vth0": 0.45, "voff": -0.2, "toxe": 4.148e-9, "nfactor": 2.0}
    pelgrom["check_bin"](short, shown, device())
    with pytest.raises(PelgromError, match="vth0"):
        pelgrom["check_bin"](long, shown, device())


@pytest.mark.parametrize("part, recognised", [(0.9e-4, True), (-0.9e-4, True), (1.1e-4, False), (-1.1e-4, False)])
def test_bin_recognised_within_print_precision(part, recognised):
    short, _ = pelgrom["bins"](case("bins.spice"), "nfet", "bins.spice")
    shown = {"vth0": 0.45 * (1 + part), "voff": -0.2, "toxe": 4.148e-9, "nfactor": 2.0}
    if recognised:
        pelgrom["check_bin"](short, shown, device())
    else:
        with pytest.raises(PelgromError, match="vth0"):
            pelgrom["check_bin"](short, shown, device())


# combined models

def combined_body(text):
    return pelgrom["subcircuit"](text, "sky130_fd_pr__nfet_01v8", "combined.spice")


def test_combined_sigma_of_a_known_expression():
    text = case("combined.spice")
    sigma = pelgrom["combined_sigma"](combined_body(text), "nfet", pelgrom["parameters"](text), device(2.0, 0.5))
    assert sigma == pytest.approx(4.0e-3 / math.sqrt(1.0) * 1.25)


def test_combined_sigma_with_a_draw_for_each_finger():
    text = case("combined.spice")
    whole, fingers = [pelgrom[name](combined_body(text), "nfet", pelgrom["parameters"](text), device(8.0, 0.5, 4))
                      for name in ("combined_sigma", "fingers_sigma")]
    assert whole == pytest.approx(4.0e-3 / 2.0 * 1.0625)
    assert fingers == pytest.approx(4.0e-3 / 1.0 * 1.25 / 2.0)


def test_combined_sigma_scaled_by_an_unknown_name_fails():
    text = case("combined.spice").replace("delvto = {swx_vth*(0.5/w+1)}", "delvto = {swx_vth*sw_unknown}")
    with pytest.raises(PelgromError, match="scaled by"):
        pelgrom["combined_sigma"](combined_body(text), "nfet", pelgrom["parameters"](text), device())


def test_combined_draw_outside_delvto_fails():
    text = case("combined.spice").replace("* + deltox", "+ deltox")
    with pytest.raises(PelgromError, match="deltox"):
        pelgrom["combined_sigma"](combined_body(text), "nfet", pelgrom["parameters"](text), device())


def test_combined_model_missing_fails():
    with pytest.raises(PelgromError, match="pfet"):
        pelgrom["subcircuit"](case("combined.spice"), "sky130_fd_pr__pfet_01v8", "combined.spice")


# sums

def test_root_sum_square():
    assert pelgrom["root_sum_square"]([3.0, 4.0]) == pytest.approx(5.0)
    assert pelgrom["root_sum_square"]([0.5, 2.0, 1.0]) == pelgrom["root_sum_square"]([1.0, 2.0, 0.5])


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_root_sum_square_of_nothing_or_no_number_fails(values):
    with pytest.raises(PelgromError):
        pelgrom["root_sum_square"](values)


@pytest.mark.parametrize("gate, delvto", [(1.0, 0.996), (-1.049, -0.951), (0.951, 1.049)])
def test_input_sensitivity_near_one_passes(gate, delvto):
    pelgrom["check_input"](gate, delvto)


@pytest.mark.parametrize("gate, delvto", [(1.051, 1.0), (1.0, 0.949), (-0.949, -1.0), (0.0, 0.0), (math.nan, 1.0)])
def test_input_sensitivity_past_its_limit_fails(gate, delvto):
    with pytest.raises(PelgromError, match="input pair"):
        pelgrom["check_input"](gate, delvto)


def terms(vth0, toxe, nfactor=0.0):
    return {"vth0": vth0, "voff": 0.0, "toxe": toxe, "nfactor": nfactor}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_term_in_either_order(order):
    largest, counted = pelgrom["counted_terms"]([terms(2.0, 0.1), terms(1.0, 0.5, 0.02)][::order])
    assert largest == {"toxe": 0.5, "nfactor": 0.02}
    assert counted == ["vth0", "voff", "toxe"]


@pytest.mark.parametrize("part, counts", [(0.099, False), (0.101, True)])
def test_toxe_term_counts_past_a_tenth(part, counts):
    _, counted = pelgrom["counted_terms"]([terms(1.0, part), terms(2.0, 0.0)])
    assert ("toxe" in counted) == counts


def test_no_vth0_term_fails():
    with pytest.raises(PelgromError, match="no pair"):
        pelgrom["counted_terms"]([terms(0.0, 0.1)])


# schematic

def test_pairs_from_the_schematic():
    _, devices = pelgrom["read_schematic"](case("schematic.spice"))
    found, unpaired = pelgrom["pairs"](devices)
    assert [(pair.p.name, pair.n.name) for pair in found] == [("MINP", "MINN"), ("MSECP", "MSECN"), ("MVTA", "MVTB")]
    assert unpaired == ["MCKN", "MCKP", "MTAIL"]
    first = found[0].p
    assert (first.gate, first.source, first.width, first.length, first.fingers) == ("INP", "T1", 8.0, 0.5, 4)


def test_pair_wired_unlike_its_mirror_fails():
    text = case("schematic.spice").replace("XMSECN RN FN", "XMSECN RN FP")
    _, devices = pelgrom["read_schematic"](text)
    with pytest.raises(PelgromError, match="MSECP and MSECN"):
        pelgrom["pairs"](devices)


@pytest.mark.parametrize("first, second", [("w=8 l=0.5 nf=4\nXMINP", "w=4 l=0.5 nf=2\nXMINP"),
                                           ("INP T1 VSS sky130_fd_pr__nfet_01v8 w=8", "INP T1 VSS sky130_fd_pr__nfet_01v8 w=4")])
def test_pair_of_unequal_sizes_fails(first, second):
    text = case("schematic.spice").replace(first, second)
    _, devices = pelgrom["read_schematic"](text)
    with pytest.raises(PelgromError, match="unequal sizes"):
        pelgrom["pairs"](devices)


@pytest.mark.parametrize("garbled", [
    "XMINP FP INP T1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5",
    "XMINP FP INP T1 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4",
    "XMINP FP INP T1 VSS sky130_fd_pr__nfet_01v8 w=8u l=0.5 nf=4",
    "XMINP FP INP T1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 m=2",
    "RPAR FP INP 1k",
])
def test_garbled_schematic_line_fails(garbled):
    text = case("schematic.spice").replace("XMINP FP INP T1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4", garbled)
    with pytest.raises(PelgromError, match="schematic line 4"):
        pelgrom["read_schematic"](text)


def test_schematic_without_its_end_fails():
    with pytest.raises(PelgromError, match="no complete subcircuit"):
        pelgrom["read_schematic"](case("schematic.spice").replace(".ends", ""))


def test_gate_rewrite_leaves_other_lines_alone():
    text = case("schematic.spice")
    before, after = text.splitlines(), pelgrom["shift_gate"](text, "MSECP").splitlines()
    index = before.index("XMSECP RP FP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2")
    assert after[index] == "XMSECP RP FP_SHIFT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2"
    assert after[index + 1] == "VSHIFT FP FP_SHIFT 5m"
    assert after[:index] + after[index + 2:] == before[:index] + before[index + 1:]


def test_gate_rewrite_of_a_missing_device_fails():
    with pytest.raises(PelgromError, match="0 lines of device MSECQ"):
        pelgrom["shift_gate"](case("schematic.spice"), "MSECQ")


def test_gate_rewrite_twice_fails():
    once = pelgrom["shift_gate"](case("schematic.spice"), "MSECP")
    with pytest.raises(PelgromError, match="already uses"):
        pelgrom["shift_gate"](once, "MINP")


# decks and logs

BENCH = (ROOT / "benches" / "comparator.sp").read_text()


def test_bench_deck_adds_models_steps_and_control():
    deck = pelgrom["bench_deck"](BENCH, "/kit/sky130.lib.spice", "/run/gate.spice", 16, ["alter x delvto = 1"])
    lines = deck.splitlines()
    assert lines[1:4] == [".lib /kit/sky130.lib.spice tt", ".temp 27", ".include /run/gate.spice"]
    assert [line for line in lines if line.startswith("let steps")] == ["let steps = 16"]
    assert lines[lines.index(".control") + 1] == "alter x delvto = 1"
    assert ".option method=gear" in lines and "coutp outp 0 50f" in lines


def test_bench_without_a_step_count_fails():
    with pytest.raises(PelgromError, match="let steps"):
        pelgrom["bench_deck"](re.sub(r"let steps = \d+", "let steps = low", BENCH), "m", "s")


def test_marked_lines():
    text = "bias tail 4.1E-02\nnoise\nbias edge 5.525e-09\n"
    assert pelgrom["marked"](text, "bias", ["tail", "edge"], "log") == {"tail": 0.041, "edge": 5.525e-9}
    with pytest.raises(PelgromError, match="no bias turn"):
        pelgrom["marked"](text, "bias", ["turn"], "log")
    with pytest.raises(PelgromError, match="is not bias NAME VALUE"):
        pelgrom["marked"](text + "bias turn\n", "bias", [], "log")


def points(**changes):
    currents = {"nominal": -100e-6, "gate": -99e-6, "vth0": -99.1e-6, "voff_base": -100e-6, "voff": -99.8e-6,
                "toxe_base": -100e-6, "toxe": -99.4e-6, "nfactor_base": -100e-6, "nfactor": -100e-6, **changes}
    return "".join(f"point {name}\ncurrent = {value:.9e}\n" for name, value in currents.items())


def test_weights_against_the_gate():
    found = pelgrom["weights"](pelgrom["read_points"](points(), "log"), "log")
    assert found["vth0"] == pytest.approx(0.9)
    assert found["voff"] == pytest.approx(0.2)
    assert found["toxe"] == pytest.approx(0.6)
    assert found["nfactor"] == pytest.approx(0.0)


def test_weight_of_the_wrong_sign_fails():
    with pytest.raises(PelgromError, match="against a lower gate"):
        pelgrom["weights"](pelgrom["read_points"](points(vth0=-100.9e-6), "log"), "log")


def test_missing_or_garbled_point_fails():
    with pytest.raises(PelgromError, match="toxe_base"):
        pelgrom["read_points"](points().replace("point toxe_base", "point other"), "log")
    with pytest.raises(PelgromError, match="not current = VALUE"):
        pelgrom["read_points"](points().replace("current = -9.900000000e-05", "current = -9.9e-05A", 1), "log")


VALUES = {"vth0": 0.57, "voff": -0.13, "toxe": 4.148e-9, "nfactor": 1.9}
CHECKS = "check voff\n voff {voff}\ncheck toxe\n toxe 4.152148e-09\ncheck nfactor\n nfactor 1.91\n"


@pytest.mark.parametrize("voff", ["-0.129", "-0.128991", "-0.129009"])
def test_altermod_that_took_passes(voff):
    pelgrom["read_checks"](CHECKS.format(voff=voff), VALUES, "log")


@pytest.mark.parametrize("voff", ["-0.13", "-0.128989", "-0.129011"])
def test_altermod_that_did_not_take_fails(voff):
    with pytest.raises(PelgromError, match="voff"):
        pelgrom["read_checks"](CHECKS.format(voff=voff), VALUES, "log")


def test_altermod_without_a_readback_fails():
    with pytest.raises(PelgromError, match="no toxe after altermod"):
        pelgrom["read_checks"](CHECKS.format(voff="-0.129").replace("check toxe", "check"), VALUES, "log")
