import json
import pathlib
import runpy
import subprocess

import pytest

from olicap.model import __main__ as command
from olicap.model import loop
from tests.cases import decks
from tests.cases.dac_linearity import logs, stand_in

ROOT = pathlib.Path(__file__).resolve().parent.parent
post = runpy.run_path(str(ROOT / "benches" / "dac_linearity.py"))
BenchError = post["BenchError"]
NOISE = "0.449"


def run(tmp_path, monkeypatch, text, temp="27", noise=NOISE, references=None):
    """The post script on a log, as signoff runs it, at the references of every corner unless given."""
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in ({"VREFP": "1.4", "VREFN": "0.4", "VCM": "0.9"} | (references or {})).items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
    post["main"](["--noise-mv", noise])


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def solved(p, n=None, reference=None):
    return post["weights"](post["read_log"](logs.log(p, n, reference)))


def parasitic_units(p, n):
    table, extra = solved(p, n)
    sides = [loop.Side(tuple(side["msb"]), tuple(side["lsb"]), side["split"], side["lsb_parasitic"],
                       side["top_parasitic"]) for side in (table["p"], table["n"])]
    cp, unit = post["lsb_parasitic"](*sides, extra)
    return cp / unit


# solving the log

@pytest.mark.parametrize("reference", [None, stand_in.REFERENCE])
def test_known_sides_come_back(reference):
    """With or without couplings from VREFP to the top plates, which the idle run takes off."""
    p, n = stand_in.SIDES["p"], stand_in.SIDES["n"]
    table, extra = solved(p, n, reference)
    for name, side in (("p", p), ("n", n)):
        for key in ("msb", "lsb"):
            assert table[name][key] == pytest.approx(side[key], rel=1e-9)
        for key in ("split", "lsb_parasitic", "top_parasitic"):
            assert table[name][key] == pytest.approx(side[key], rel=1e-8)
        assert extra[name]["sampling"] == pytest.approx(sum(side["msb"]) + side["top_parasitic"] + side["split"])
        assert extra[name]["split_spread"] == pytest.approx(0, abs=1e-9)


def test_lsb_weights_of_the_loop_against_the_hand_formula():
    """Ck Cs / (Cs + sum Ck + Cp) for the stand-in's values: P has Cs 10.3, sum Ck 68.5, Cp 0.85 fF,
    so S = 79.65 and 39 x 10.3 / 79.65 = 5.04331; N has Cs 9.6, sum Ck 68.8, Cp 1.3 fF, S = 79.7."""
    table, _ = solved(stand_in.SIDES["p"], stand_in.SIDES["n"])
    hand = {"p": [5.043315, 2.560452, 1.254363], "n": [4.745797, 2.348808, 1.192472]}
    for name in ("p", "n"):
        side = table[name]
        gains = loop.Side(tuple(side["msb"]), tuple(side["lsb"]), side["split"], side["lsb_parasitic"],
                          side["top_parasitic"]).gains()
        # the loop's gains over the 32C's give each capacitor's weight on the MSB top plate in fF
        weights = gains / gains[0] * side["msb"][0]
        assert weights[6:] == pytest.approx(hand[name], abs=1e-6)
        assert weights[:6] == pytest.approx(side["msb"], rel=1e-12)


def test_ideal_weights_give_the_ideal_figures(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, logs.log(logs.binary()), noise="0")
    figures = printed(capsys)
    assert figures["dnl_lsb"] == 0 and figures["inl_lsb"] == 0 and figures["missing_codes"] == 0
    assert figures["dnl_histogram_gap_lsb"] == pytest.approx(0.0116, abs=1e-4)
    assert figures["lsb_parasitic_units"] == 0 and figures["unit_ff"] == pytest.approx(9.8)
    # 64 units of 9.8 fF on each side at 300.15 K: sqrt(2 k T / 627.2 fF)
    assert figures["ktc_mv"] == pytest.approx(0.11495, abs=1e-5)
    # a quantiser's 9.916 bits less 0.5 log2(1 + 12 (0.11495 / 1.957)^2) for the kT/C noise
    assert figures["enob_bits"] == pytest.approx(9.887, abs=0.02)

    # the weights file gives the same figures through the model's own command
    table = json.loads((tmp_path / "weights.json").read_text())
    assert table["p"]["msb"] == pytest.approx([313.6, 156.8, 78.4, 39.2, 19.6, 9.8])
    assert command.main(["--weights", str(tmp_path / "weights.json"), "--ktc-mv", str(figures["ktc_mv"])]) == 0
    again = printed(capsys)
    for name in ("dnl_lsb", "inl_lsb", "missing_codes", "dnl_histogram_gap_lsb"):
        assert again[name] == pytest.approx(figures[name], abs=1e-6)
    assert again["enob_bits"] == pytest.approx(figures["enob_bits"], abs=1e-3)


def test_kt_over_c_from_the_temperature_and_both_sides(tmp_path, monkeypatch, capsys):
    """398.15 K and 64 units on each side: sqrt(2 k T / 627.2 fF) = 0.13240 mV. Ten more units on
    one side and ten fewer on the other: sqrt(k T (1 / 725.2 + 1 / 529.2 fF)) = 0.13404 mV."""
    run(tmp_path, monkeypatch, logs.log(logs.binary()), temp="125", noise="0")
    assert printed(capsys)["ktc_mv"] == pytest.approx(0.13240, abs=1e-5)
    assert post["ktc_noise"]([725.2, 529.2], 398.15) == pytest.approx(0.13404e-3, abs=1e-8)
    assert post["ktc_noise"]([529.2, 725.2], 398.15) == post["ktc_noise"]([725.2, 529.2], 398.15)


@pytest.mark.parametrize("first", ["p", "n"])
def test_direct_couplings_leave_the_parasitic_and_the_weights_true(first):
    """A coupling from an LSB bottom plate to the MSB top plate is read as such: the split, the
    LSB capacitors and Cp come back as they are, and the loop's LSB weights carry the coupling."""
    coupled = logs.binary(lsb_parasitic=0.06)
    coupled["direct"] = (0.0, 0.3, 0.1)
    plain = logs.binary(lsb_parasitic=0.02)
    p, n = (coupled, plain) if first == "p" else (plain, coupled)
    table, extra = solved(p, n)
    name = first
    assert extra[name]["measured_split"] == pytest.approx(logs.UNIT, rel=1e-9)
    assert extra[name]["measured_lsb"] == pytest.approx([4 * logs.UNIT, 2 * logs.UNIT, logs.UNIT], rel=1e-9)
    assert extra[name]["cp"] == pytest.approx(0.06 * logs.UNIT, rel=1e-6)
    assert extra[name]["direct"] == pytest.approx([0.0, 0.3, 0.1], abs=1e-9)
    side = loop.Side(tuple(table[name]["msb"]), tuple(table[name]["lsb"]), table[name]["split"],
                     table[name]["lsb_parasitic"], table[name]["top_parasitic"])
    total = side.split + sum(side.lsb) + side.lsb_parasitic
    weights = [side.split * value / total for value in side.lsb]
    expected = [logs.UNIT * weight / (8 + 0.06) + coupling for weight, coupling in zip((4, 2, 1), (0.0, 0.3, 0.1))]
    assert weights == pytest.approx(expected, rel=1e-9)
    assert parasitic_units(p, n) == pytest.approx(0.06, abs=1e-6)


def test_a_track_switch_that_does_not_hold_fails():
    text = logs.log(logs.binary()).replace("share_p_held = 1.0", "share_p_held = 0.4")
    with pytest.raises(BenchError, match="does not hold"):
        post["weights"](post["read_log"](text))


# limits

@pytest.mark.parametrize("cp, expected", [(0.1002, 0.1002), (0.0998, 0.0998)])
def test_lsb_parasitic_either_side_of_the_limit(cp, expected):
    assert parasitic_units(logs.binary(lsb_parasitic=cp), logs.binary()) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_unequal_parasitics_take_the_larger_side(larger):
    high, low = logs.binary(lsb_parasitic=0.08), logs.binary(lsb_parasitic=0.05)
    sides = (high, low) if larger == "p" else (low, high)
    assert parasitic_units(*sides) == pytest.approx(0.08, abs=1e-6)


def test_parasitic_figure_is_over_the_mean_unit_of_both_sides():
    """A split of 1.5 units on P and 0.5 on N keeps the mean of 142 units at 9.8 fF."""
    p, n = logs.binary(lsb_parasitic=0.1), logs.binary()
    p["split"], n["split"] = 1.5 * logs.UNIT, 0.5 * logs.UNIT
    assert parasitic_units(p, n) == pytest.approx(0.1, abs=1e-6)


# DNL goes as about 4 LSB per unit of error on one side's 32C
@pytest.mark.parametrize("side, error, low, high", [
    ("p", 0.2015, 0.8, 0.81),
    ("p", 0.1995, 0.79, 0.8),
    ("n", -0.2005, 0.8, 0.81),
    ("n", -0.1985, 0.79, 0.8),
])
def test_dnl_either_side_of_the_limit(tmp_path, monkeypatch, capsys, side, error, low, high):
    off = logs.binary(msb_error=error)
    run(tmp_path, monkeypatch, logs.log(*((off, logs.binary()) if side == "p" else (logs.binary(), off))))
    figures = printed(capsys)
    assert low < figures["dnl_lsb"] < high
    assert figures["missing_codes"] == 0


# the 32C, 16C and 8C of one side each a little large bend the transfer more than they step it
@pytest.mark.parametrize("error, low, high", [(0.145, 1.0, 1.01), (0.144, 0.99, 1.0)])
def test_inl_either_side_of_the_limit(tmp_path, monkeypatch, capsys, error, low, high):
    run(tmp_path, monkeypatch, logs.log(logs.binary(errors=(error, error, error, 0, 0, 0)), logs.binary()))
    figures = printed(capsys)
    assert low < figures["inl_lsb"] < high
    assert figures["dnl_lsb"] < 0.6 and figures["missing_codes"] == 0


@pytest.mark.parametrize("noise, low, high", [("0.95", 8.95, 9.0), ("0.9", 9.0, 9.05)])
def test_enob_either_side_of_the_limit(tmp_path, monkeypatch, capsys, noise, low, high):
    run(tmp_path, monkeypatch, logs.log(logs.binary()), noise=noise)
    assert low < printed(capsys)["enob_bits"] < high


def test_histogram_gap_is_printed_as_the_loop_gives_it(tmp_path, monkeypatch, capsys):
    """The gap comes from the loop, whose own tests hold it; binary weights and the stand-in's give
    about 0.011 LSB, far from the limit's 0.15, so a gap just past the limit is put in here."""
    loop_figures = post["main"].__globals__["figures"]

    def wider(*arguments):
        return loop_figures(*arguments) | {"dnl_histogram_gap_lsb": 0.1501}
    monkeypatch.setitem(post["main"].__globals__, "figures", wider)
    run(tmp_path, monkeypatch, logs.log(logs.binary()))
    assert printed(capsys)["dnl_histogram_gap_lsb"] > 0.15


def test_msb_too_small_misses_codes(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, logs.log(logs.binary(msb_error=-0.26)))
    figures = printed(capsys)
    assert figures["missing_codes"] > 0 and figures["dnl_lsb"] == pytest.approx(1)


# failures

@pytest.mark.parametrize("cp, fails", [(-0.0005, False), (-0.002, True)])
def test_negative_parasitic_beyond_the_tolerance_fails(cp, fails):
    side = logs.binary(lsb_parasitic=cp)
    if fails:
        with pytest.raises(BenchError, match="side n: lsb_parasitic comes out .* negative"):
            solved(logs.binary(), side)
    else:
        assert solved(logs.binary(), side)[0]["n"]["lsb_parasitic"] == 0


def test_negative_top_parasitic_fails():
    with pytest.raises(BenchError, match="side p: top_parasitic comes out"):
        solved(logs.binary(top_parasitic=-0.01))


def edited(name, line):
    """The ideal log with the line of name replaced by line, or left out for None."""
    lines = logs.log(logs.binary()).splitlines()
    (index,) = [index for index, text in enumerate(lines) if text.startswith(f"{name} = ")]
    lines[index:index + 1] = [] if line is None else [line]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, line, message", [
    ("cap_p_8", "cap_p_8 = 3.136e+02x", "line .* is not NAME = NUMBER"),
    ("cap_p_8", "cap_p_8 = 313.6 fF", "line .* is not NAME = NUMBER"),
    ("cap_p_8", "cap_p_8 = nan", "cap_p_8 is not finite"),
    ("cap_p_8", "cap_p_8 = 0", "cap_p_8 = 0 is not positive"),
    ("cap_n_3", "cap_n_3 = -9.8", "cap_n_3 = -9.8 is not positive"),
    ("charge_p_1", "charge_p_1 = -1e-3", "charge_p_1 = -0.001 is not positive"),
    ("cap_n_3", None, "no value of cap_n_3"),
    ("cap_n_3", "cap_n_2 = 9.8", "holds cap_n_2, which the deck does not print"),
    ("share_p_top", "share_p_top = 0.1\nshare_p_top = 0.1", "second value of share_p_top"),
    ("share_n_top", "share_n_top = 1.0", "share_n_top = 1 lies outside"),
    ("share_n_2", "share_n_2 = 0", "share_n_2 = 0 lies outside"),
    ("charge_p_idle", "charge_p_idle = 10", "cap_p_3 = 9.8 less the idle run's 10 is not positive"),
    ("share_n_idle", "share_n_idle = 0.9", "share_n_2 = .* less the idle run's 0.9 lies outside"),
    ("share_n_idle", None, "no value of share_n_idle"),
])
def test_garbled_logs_fail(name, line, message):
    with pytest.raises(BenchError, match=message):
        post["weights"](post["read_log"](edited(name, line)))


def test_truncated_empty_and_missing_logs_fail(tmp_path, monkeypatch):
    text = logs.log(logs.binary())
    with pytest.raises(BenchError, match="no value of charge_n_top, share_n_top"):
        run(tmp_path, monkeypatch, text[:text.index("charge_n_top")])
    with pytest.raises(BenchError, match="none of the deck's values"):
        run(tmp_path, monkeypatch, "")
    with pytest.raises(BenchError, match="can't read"):
        post["main"]([str(tmp_path / "none.log"), "--noise-mv", NOISE, "--temp", "27"])


@pytest.mark.parametrize("temp, message", [(None, "no temperature"), ("27C", "is no number"),
                                           ("-300", "not above absolute zero")])
def test_missing_or_garbled_temperature_fails(tmp_path, monkeypatch, temp, message):
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, logs.log(logs.binary()), temp=temp)


@pytest.mark.parametrize("name, value, message", [
    ("VREFP", "1.5", "SIGNOFF_VREFP is 1.5 V, and the loop converts with 1.4 V"),
    ("VCM", "0.9V", "SIGNOFF_VCM '0.9V' is no number"),
])
def test_other_references_fail(tmp_path, monkeypatch, name, value, message):
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, logs.log(logs.binary()), references={name: value})


def test_negative_noise_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="--noise-mv must be"):
        run(tmp_path, monkeypatch, logs.log(logs.binary()), noise="-0.1")


def test_script_exits_non_zero_with_one_line(tmp_path):
    done = subprocess.run(["python3", str(ROOT / "benches" / "dac_linearity.py"), str(tmp_path / "none.log"),
                           "--noise-mv", NOISE, "--temp", "27"], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("dac_linearity: can't read") and done.stderr.count("\n") == 1
    done = subprocess.run(["python3", str(ROOT / "benches" / "dac_linearity.py"), str(tmp_path / "none.log")],
                          capture_output=True, text=True)
    assert done.returncode == 2 and "--noise-mv" in done.stderr


# the deck on the stand-in

def test_deck_on_the_stand_in_gives_its_capacitors(tmp_path, monkeypatch, capsys):
    """ngspice runs the deck on ideal capacitors with the kit's switches, and couplings from VREFP
    to the top plates that the idle run takes off. Only the LSB top plate's parasitic differs from
    its elements: the tracking switch's drain adds the same on both sides."""
    text = decks.run_bench("dac_linearity.sp", [ROOT / "tests" / "cases" / "dac_linearity" / "sar_dac.spice"],
                           tmp_path)
    run(tmp_path, monkeypatch, text)
    figures = printed(capsys)
    table = json.loads((tmp_path / "weights.json").read_text())
    switch = []
    for name, side in stand_in.SIDES.items():
        assert table[name]["msb"] == pytest.approx(side["msb"], rel=1e-6)
        assert figures[f"split_{name}_ff"] == pytest.approx(side["split"], abs=1e-3)
        assert [figures[f"direct_{name}_{bit}_ff"] for bit in (2, 1, 0)] == pytest.approx(stand_in.DIRECT[name], abs=1e-3)
        assert figures[f"top_parasitic_{name}_ff"] == pytest.approx(side["top_parasitic"], abs=0.005)
        switch.append(figures[f"cp_{name}_ff"] - side["lsb_parasitic"])
    assert 0.05 < switch[0] < 0.3 and switch[1] == pytest.approx(switch[0], abs=1e-3)
    assert figures["cp_ff"] == pytest.approx(1.3 + switch[1], abs=1e-3)
    assert figures["lsb_parasitic_units"] == pytest.approx(figures["cp_ff"] / figures["unit_ff"], abs=1e-5)
