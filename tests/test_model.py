import json
import math

import numpy as np
import pytest

from olicap.model import __main__ as command
from olicap.model import linearity, loop, spectrum

MSB = (32, 16, 8, 4, 2, 1)
LSB = (4, 2, 1)


def side(msb=MSB, lsb=LSB, split=1.0, cp=0.0, ct=0.0):
    return loop.Side(tuple(float(value) for value in msb), tuple(float(value) for value in lsb), split, cp, ct)


def closed_form_levels(p, n):
    """Transition levels written out from the charge on the two top plates of each side: the MSB
    top sees its own capacitors, its parasitic and the split capacitor in series with the LSB side.
    Code k starts where the decision at its lowest set bit m flips, after the moves of the bits above."""
    def gains(s):
        lsb_side = sum(s.lsb) + s.lsb_parasitic
        total = sum(s.msb) + s.top_parasitic + s.split * lsb_side / (lsb_side + s.split)
        return ([value / total for value in s.msb]
                + [value * s.split / ((lsb_side + s.split) * total) for value in s.lsb])

    # references 0.5 V either side of VCM, so a move up and a move down are the same size
    steps = [0.5 * (gp + gn) for gp, gn in zip(gains(p), gains(n))]
    levels = []
    for code in range(1, 1024):
        lowest = (code & -code).bit_length() - 1
        level = 0.0
        for bit in range(9, lowest, -1):
            level += steps[9 - bit] if code >> bit & 1 else -steps[9 - bit]
        levels.append(level)
    return np.array(levels)


def figures_of(p, n, **options):
    levels = linearity.transition_levels(loop.Converter(p, n, **options))
    return levels, linearity.dnl(levels), linearity.inl(levels)


# ideal converter

def test_ideal_converter_is_exact():
    levels, dnl, inl = figures_of(side(), side())
    assert linearity.worst(dnl) < 1e-9
    assert linearity.worst(inl) < 1e-9
    assert linearity.missing_codes(levels) == 0
    assert linearity.mean_lsb(levels) == pytest.approx(1.0 / 511, rel=1e-12)


def test_ideal_enob_at_half_a_db_below_full_scale():
    codes = spectrum.record(loop.ideal())
    assert spectrum.analyse(codes)["enob_bits"] == pytest.approx(9.92, abs=0.05)


def test_positive_input_gives_upper_half_codes():
    converter = loop.ideal()
    lsb = linearity.mean_lsb(linearity.transition_levels(converter))
    assert converter.convert(np.array([0.5 * lsb, -0.5 * lsb, 511.5 * lsb, -511.5 * lsb])).tolist() == [512, 511, 1023, 0]


# closed forms

@pytest.mark.parametrize("error", [0.004, -0.004])
@pytest.mark.parametrize("wrong", ["p", "n"])
def test_one_msb_off_on_one_side(wrong, error):
    off = side(msb=(32 * (1 + error), *MSB[1:]))
    p, n = (off, side()) if wrong == "p" else (side(), off)
    levels, dnl, _ = figures_of(p, n)
    expected = closed_form_levels(p, n)
    np.testing.assert_allclose(levels, expected, atol=1e-12)
    code_512 = linearity.dnl(expected)[511]
    assert dnl[511] == pytest.approx(code_512, abs=1e-9)
    # half the MSB's error in LSB, an eighth of a unit each
    assert code_512 == pytest.approx(0.5 * 32 * error / 0.125, rel=0.02)


def test_lsb_weight_error_against_closed_form():
    p = side(lsb=(4 * 1.02, 2, 1))
    levels, dnl, inl = figures_of(p, side())
    expected = closed_form_levels(p, side())
    np.testing.assert_allclose(dnl, linearity.dnl(expected), atol=1e-9)
    np.testing.assert_allclose(inl, linearity.inl(expected), atol=1e-9)
    # code 520 is as wide as the 4C step less the 2C and 1C steps. On P the 4C capacitor weighs
    # 4.08 / 8.08 against 4 / 8 and the other two lose 8 / 8.08, half of that on the differential
    # step: 0.5 (0.00990 x 0.5 + 0.00990 x 0.25 + 0.00990 x 0.125) = 0.00433 units, or 0.0347 LSB
    assert dnl[519] == pytest.approx(0.0347, abs=0.0005)


def test_lsb_top_parasitic_of_six_tenths():
    levels, dnl, inl = figures_of(side(cp=0.6), side(cp=0.6))
    expected = closed_form_levels(side(cp=0.6), side(cp=0.6))
    np.testing.assert_allclose(dnl, linearity.dnl(expected), atol=1e-9)
    assert round(linearity.worst(dnl), 2) == 0.49
    assert round(linearity.worst(inl), 2) == 0.96


def test_top_parasitic_shrinks_the_lsb():
    levels, dnl, _ = figures_of(side(ct=6.3875), side(ct=6.3875))
    assert linearity.mean_lsb(levels) == pytest.approx(1.0 / 511 / 1.1, rel=1e-9)
    assert linearity.worst(dnl) < 1e-9


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_offset_moves_every_level(offset):
    levels, dnl, _ = figures_of(side(), side(), offset=offset)
    np.testing.assert_allclose(levels, closed_form_levels(side(), side()) + offset, atol=1e-12)
    assert linearity.worst(dnl) < 1e-9


# missing codes: the MSB short of the rest plus one LSB (0.125 units) by 0.005 units, and past it

def test_msb_just_inside_keeps_every_code():
    levels, dnl, _ = figures_of(side(msb=(32 - 0.12, *MSB[1:])), side(msb=(32 - 0.12, *MSB[1:])))
    assert linearity.missing_codes(levels) == 0
    assert dnl[511] == pytest.approx(0.005 / 0.125 - 1, abs=0.01)


def test_msb_just_past_loses_code_512():
    levels, dnl, _ = figures_of(side(msb=(32 - 0.13, *MSB[1:])), side(msb=(32 - 0.13, *MSB[1:])))
    assert linearity.missing_codes(levels) >= 1
    assert dnl[511] == pytest.approx(-1)


# picking the worst

@pytest.mark.parametrize("values", [[0.7, -0.8, 0.1], [-0.8, 0.7, 0.1], [0.1, 0.8, -0.7]])
def test_worst_takes_the_largest_magnitude_in_either_order(values):
    assert linearity.worst(values) == pytest.approx(0.8)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(ValueError):
        linearity.worst(values)


@pytest.mark.parametrize("levels", [np.zeros(1023), np.arange(1022.0), np.linspace(1, 0, 1023)])
def test_garbled_levels_fail(levels):
    with pytest.raises(ValueError):
        linearity.dnl(levels)


def test_histogram_agrees_with_transition_levels():
    rng = np.random.default_rng(7)

    def mismatched():
        units = lambda count: count * (1 + 0.005 * rng.standard_normal() / math.sqrt(count))
        return side(msb=[units(weight) for weight in MSB], lsb=[units(weight) for weight in LSB], split=units(1))

    converter = loop.Converter(mismatched(), mismatched())
    levels = linearity.transition_levels(converter)
    from_histogram = linearity.histogram_levels(converter)
    assert linearity.worst(linearity.dnl(levels)) > 0.1
    assert linearity.worst(linearity.dnl(levels) - linearity.dnl(from_histogram)) < 0.15


# noise

def test_sampling_noise_against_quantisation_plus_noise():
    converter = loop.ideal()
    lsb = linearity.mean_lsb(linearity.transition_levels(converter))
    noisy = loop.Converter(converter.p, converter.n, ktc_noise=lsb)
    sinad = spectrum.analyse(spectrum.record(noisy, np.random.default_rng(3)))["sinad_db"]
    amplitude = 10 ** (-0.5 / 20) * 512
    expected = 10 * math.log10(amplitude ** 2 / 2 / (1 / 12 + 1))
    assert sinad == pytest.approx(expected, abs=0.4)


def test_comparator_noise_against_quantisation_plus_noise():
    # a fresh draw at every decision acts as input noise while it is small against the LSB; at
    # 1 LSB and more the later decisions average it, and it counts for less
    converter = loop.ideal()
    lsb = linearity.mean_lsb(linearity.transition_levels(converter))
    noisy = loop.Converter(converter.p, converter.n, comparator_noise=0.25 * lsb)
    sinad = spectrum.analyse(spectrum.record(noisy, np.random.default_rng(4)))["sinad_db"]
    amplitude = 10 ** (-0.5 / 20) * 512
    expected = 10 * math.log10(amplitude ** 2 / 2 / (1 / 12 + 0.25 ** 2))
    assert sinad == pytest.approx(expected, abs=0.5)


def test_noise_needs_a_generator():
    with pytest.raises(ValueError, match="seeded"):
        loop.Converter(side(), side(), ktc_noise=1e-3).convert(np.zeros(3))


def test_same_seed_same_record():
    noisy = loop.Converter(side(), side(), comparator_noise=1e-3)
    first = spectrum.record(noisy, np.random.default_rng(5))
    assert np.array_equal(first, spectrum.record(noisy, np.random.default_rng(5)))
    assert not np.array_equal(first, spectrum.record(noisy, np.random.default_rng(6)))


def test_analyse_refuses_a_short_record():
    with pytest.raises(ValueError):
        spectrum.analyse(np.zeros(4), cycles=51)


# weights files and the command

def write(tmp_path, table):
    path = tmp_path / "weights.json"
    path.write_text(json.dumps(table) if not isinstance(table, str) else table)
    return path


def good_side(**changes):
    table = {"msb": list(MSB), "lsb": list(LSB), "split": 1, "lsb_parasitic": 0, "top_parasitic": 0}
    table.update(changes)
    return table


def test_weights_file_round_trip(tmp_path):
    p, n = loop.load_weights(write(tmp_path, {"p": good_side(lsb_parasitic=0.6), "n": good_side()}))
    assert p.lsb_parasitic == 0.6 and n == loop.ideal_side()


@pytest.mark.parametrize("table, message", [
    ("{not json", "not JSON"),
    ({"p": good_side()}, "'p' and 'n'"),
    ({"p": good_side(msb=[32, 16, 8, 4, 2]), "n": good_side()}, "6 MSB"),
    ({"p": good_side(), "n": good_side(lsb=[4, 2, 1, 1])}, "3 LSB"),
    ({"p": good_side(split=-1), "n": good_side()}, "split"),
    ({"p": good_side(), "n": good_side(msb=[32, 16, 8, -4, 2, 1])}, "msb"),
    ({"p": good_side(top_parasitic=-0.1), "n": good_side()}, "top_parasitic"),
    ({"p": good_side(split="1"), "n": good_side()}, "number"),
    ({"p": good_side(extra=1), "n": good_side()}, "unknown"),
    ({"p": good_side(), "n": [1, 2]}, "not a table"),
])
def test_bad_weights_fail(tmp_path, table, message):
    with pytest.raises(loop.WeightsError, match=message):
        loop.load_weights(write(tmp_path, table))


def test_command_prints_every_figure(capsys):
    assert command.main(["--ideal"]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["dnl_lsb", "inl_lsb", "missing_codes", "dnl_histogram_gap_lsb", "enob_bits"]
    assert float(lines[0].split(" = ")[1]) < 1e-9
    assert float(lines[4].split(" = ")[1]) == pytest.approx(9.92, abs=0.05)


def test_command_reads_a_weights_file(tmp_path, capsys):
    path = write(tmp_path, {"p": good_side(lsb_parasitic=0.6), "n": good_side(lsb_parasitic=0.6)})
    assert command.main(["--weights", str(path), "--noise-mv", "0.4", "--ktc-mv", "0.12", "--seed", "2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["dnl_lsb"]) == pytest.approx(0.49, abs=0.005)
    assert float(figures["inl_lsb"]) == pytest.approx(0.96, abs=0.005)


@pytest.mark.parametrize("content", [None, "{garbled", json.dumps({"p": {}, "n": {}})])
def test_command_fails_on_a_bad_file(tmp_path, capsys, content):
    path = tmp_path / "weights.json"
    if content is not None:
        path.write_text(content)
    assert command.main(["--weights", str(path)]) == 2
    assert "olicap.model:" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [[], ["--ideal", "--weights", "x.json"], ["--ideal", "--noise-mv", "-1"],
                                       ["--ideal", "--ktc-mv", "nan"]])
def test_command_refuses_bad_options(arguments):
    with pytest.raises(SystemExit) as stop:
        command.main(arguments)
    assert stop.value.code != 0
