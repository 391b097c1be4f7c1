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
