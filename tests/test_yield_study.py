import json
import subprocess
import sys

import numpy as np
import pytest

from olicap.model import yield_study


def test_unit_sigma_of_each_model_for_the_2_um_unit():
    assert yield_study.unit_sigma("combined", 2.0) == pytest.approx(0.00235)
    assert yield_study.unit_sigma("ngspice", 2.0) == pytest.approx(0.014)


@pytest.mark.parametrize("dnl, inl, missing, expected", [
    (0.8, 1.0, 0, {"dnl": True, "inl": True, "codes": True}),
    (0.8001, 1.0, 0, {"dnl": False, "inl": True, "codes": True}),
    (0.8, 1.0001, 0, {"dnl": True, "inl": False, "codes": True}),
    (0.8, 1.0, 1, {"dnl": True, "inl": True, "codes": False}),
])
def test_pass_at_each_limit_and_just_past(dnl, inl, missing, expected):
    assert yield_study.passes(dnl, inl, missing) == expected


def test_groups_are_sums_of_their_own_units():
    rng = np.random.default_rng(1)
    sides = [yield_study.draw_side(rng, 0.01) for _ in range(4000)]
    msb32 = np.array([side.msb[0] for side in sides])
    split = np.array([side.split for side in sides])
    # a group of n units has n times the unit and sqrt(n) times its sigma
    assert msb32.mean() == pytest.approx(32, abs=0.01)
    assert msb32.std() == pytest.approx(0.01 * np.sqrt(32), rel=0.05)
    assert split.std() == pytest.approx(0.01, rel=0.05)


def test_tiny_mismatch_passes_and_large_mismatch_fails():
    tight = yield_study.study("combined", 40.0, samples=3)
    assert tight["all"] == 3 and tight["dnl_median"] < 0.05
    loose = yield_study.study("ngspice", 0.2, samples=3)
    assert loose["all"] == 0


def test_same_seed_same_result():
    assert yield_study.study("ngspice", 2.0, samples=5) == yield_study.study("ngspice", 2.0, samples=5)
    assert yield_study.study("ngspice", 2.0, samples=5) != yield_study.study("ngspice", 2.0, samples=5, seed=1)


@pytest.mark.parametrize("model, unit", [("nomodel", 2.0), ("combined", 0.0), ("ngspice", -2.0)])
def test_unknown_model_or_size_fails(model, unit):
    with pytest.raises(ValueError):
        yield_study.study(model, unit, samples=1)


def test_mismatch_spread_at_code_512_against_the_budget():
    # Code 512 is as wide as the MSB step less every step below it. Per side that is 32 units
    # against 31 MSB units (the LSB side adds 7/64 of a unit's variance), halved on the
    # differential and added over two sides: sigma = sqrt(2 x 0.25 x 63.11) = 5.62 unit sigmas,
    # or 44.9 unit sigmas in LSB of an eighth of a unit.
    rng = np.random.default_rng(11)
    sigma = 0.01
    widths = []
    for _ in range(300):
        converter = yield_study.loop.Converter(yield_study.draw_side(rng, sigma), yield_study.draw_side(rng, sigma))
        widths.append(yield_study.linearity.dnl(yield_study.linearity.transition_levels(converter))[511])
    assert np.std(widths) == pytest.approx(44.9 * sigma, rel=0.15)
    assert abs(np.mean(widths)) < 0.1


EXTRACTED = yield_study.REPOSITORY / yield_study.EXTRACTED


def loop_figures(path):
    """dnl_lsb and inl_lsb as python3 -m olicap.model prints them for a weights file."""
    run = subprocess.run([sys.executable, "-m", "olicap.model", "--weights", str(path)], capture_output=True,
                         text=True, check=True)
    found = dict(line.split(" = ") for line in run.stdout.splitlines())
    return float(found["dnl_lsb"]), float(found["inl_lsb"])


def test_weights_option_loads_the_file_into_the_extracted_rows(tmp_path):
    out = tmp_path / "yield.rst"
    assert yield_study.main(["--samples", "1", "--jobs", "2", "--out", str(out)]) == 0
    text = out.read_text()
    rows = [line for line in text.splitlines() if "  extracted  " in line]
    assert len(rows) == len(yield_study.MODELS) * len(yield_study.UNITS)
    dnl, inl = loop_figures(EXTRACTED)
    assert f"a DNL of {dnl:.3f} LSB and an INL of {inl:.3f} LSB" in " ".join(text.split())
    assert yield_study.EXTRACTED in text and "at commit afc282d" in text


def test_other_weights_need_their_origin(tmp_path, capsys):
    copy = tmp_path / "weights.json"
    copy.write_text(EXTRACTED.read_text())
    with pytest.raises(SystemExit) as exit:
        yield_study.main(["--samples", "1", "--weights", str(copy), "--out", str(tmp_path / "yield.rst")])
    assert exit.value.code == 2 and "--weights-origin" in capsys.readouterr().err


def garbled(path):
    path.write_text(EXTRACTED.read_text()[:200])


def one_msb_short(path):
    table = json.loads(EXTRACTED.read_text())
    table["n"]["msb"].pop()
    path.write_text(json.dumps(table))


@pytest.mark.parametrize("make", [None, garbled, one_msb_short])
def test_missing_or_garbled_weights_fail(tmp_path, capsys, make):
    path = tmp_path / "weights.json"
    if make:
        make(path)
    with pytest.raises(SystemExit) as exit:
        yield_study.main(["--samples", "1", "--weights", str(path), "--weights-origin", "a test",
                          "--out", str(tmp_path / "yield.rst")])
    assert exit.value.code == 2 and str(path) in capsys.readouterr().err
    assert not (tmp_path / "yield.rst").exists()


def test_scaling_by_unit_size_is_the_ratio_of_unit_capacitances():
    p, _ = yield_study.loop.load_weights(EXTRACTED)
    # (4 + 0.15)^2 / (2 + 0.15)^2
    ratio = 17.2225 / 4.6225
    four = yield_study.scaled(p, 4.0)
    assert four.msb[0] == pytest.approx(p.msb[0] * ratio, rel=1e-12)
    assert four.lsb[2] == pytest.approx(p.lsb[2] * ratio, rel=1e-12)
    assert four.split == pytest.approx(p.split * ratio, rel=1e-12)
    assert four.lsb_parasitic == pytest.approx(p.lsb_parasitic * ratio, rel=1e-12)
    assert four.top_parasitic == pytest.approx(p.top_parasitic * ratio, rel=1e-12)
    assert yield_study.scaled(p, 2.0) == p


def test_extracted_groups_vary_by_the_mean_of_their_own_units():
    p, _ = yield_study.loop.load_weights(EXTRACTED)
    rng = np.random.default_rng(3)
    sides = [yield_study.draw_extracted(rng, p, 0.01) for _ in range(4000)]
    msb32 = np.array([side.msb[0] for side in sides]) / p.msb[0]
    lsb4 = np.array([side.lsb[0] for side in sides]) / p.lsb[0]
    split = np.array([side.split for side in sides]) / p.split
    assert msb32.mean() == pytest.approx(1, abs=1e-3)
    assert msb32.std() == pytest.approx(0.01 / np.sqrt(32), rel=0.05)
    assert lsb4.std() == pytest.approx(0.01 / 2, rel=0.05)
    assert split.std() == pytest.approx(0.01, rel=0.05)
    assert {(side.lsb_parasitic, side.top_parasitic) for side in sides} == {(p.lsb_parasitic, p.top_parasitic)}


@pytest.mark.parametrize("unit", [2.0, 5.0])
def test_no_mismatch_gives_the_files_own_linearity(monkeypatch, unit):
    monkeypatch.setitem(yield_study.MODELS, "none", 0.0)
    weights = yield_study.loop.load_weights(EXTRACTED)
    result = yield_study.study("none", unit, samples=2, weights=weights)
    dnl, inl = loop_figures(EXTRACTED)
    assert result["dnl_median"] == pytest.approx(dnl, abs=2e-6)
    assert result["inl_median"] == pytest.approx(inl, abs=2e-6)
    assert result["weights"] == "extracted" and result["all"] == 2


def test_extracted_rows_fail_under_large_mismatch_and_keep_their_own_seed():
    weights = yield_study.loop.load_weights(EXTRACTED)
    assert yield_study.study("ngspice", 0.2, samples=3, weights=weights)["all"] == 0
    extracted = yield_study.study("ngspice", 2.0, samples=5, weights=weights)
    assert extracted == yield_study.study("ngspice", 2.0, samples=5, weights=weights)
    ideal = yield_study.study("ngspice", 2.0, samples=5)
    assert extracted["dnl_median"] != ideal["dnl_median"]


def row(model, weights, unit, passing, samples=1000):
    return {"model": model, "weights": weights, "unit": unit, "all": passing, "samples": samples}


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_unit_of_two_passing_sizes(order):
    results = [row("ngspice", "extracted", 4.0, 1000), row("ngspice", "extracted", 3.0, 999),
               row("ngspice", "extracted", 2.0, 998), row("ngspice", "ideal", 2.0, 1000),
               row("combined", "extracted", 2.0, 1000)][::order]
    # 999 of 1000 give 0.9802 for 20 samples, 998 give 0.9607
    assert yield_study.smallest_unit(results, "ngspice", "extracted") == 3.0
    assert yield_study.smallest_unit(results, "ngspice", "ideal") == 2.0


def test_smallest_unit_when_none_passes():
    results = [row("ngspice", "extracted", 2.0, 998), row("ngspice", "extracted", 3.0, 0)]
    assert yield_study.smallest_unit(results, "ngspice", "extracted") is None
    assert yield_study.smallest_unit(results, "combined", "extracted") is None
