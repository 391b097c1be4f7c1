import math

import pytest

from olicap.build import MIRROR_LENGTH
from tests.cases import decks, unbalanced

KITS = ["sky130", "sg13g2"]
PAIRS = ["pair_id_n", "pair_cc_n", "pair_id_p", "pair_cc_p"]
# what the test adds to the pair bench: each pair's gm (the slope of the current difference
# against the swept input) and drain current at balance
GM_LINES = []
for short, source in (("idn", "vidna"), ("ccn", "vccna"), ("idp", "vidpa"), ("ccp", "vccpa")):
    GM_LINES += [f"let slope_{short} = deriv(bal_{short})",
                 f"meas dc gm_{short} find slope_{short} when bal_{short}=0",
                 f"meas dc id_{short} find i({source}) when bal_{short}=0"]


@pytest.fixture
def built_kit(request):
    """The built folder of the kit the test is parametrized with."""
    return request.getfixturevalue("built" if request.param == "sky130" else "built_sg13g2"), request.param


@pytest.mark.parametrize("built_kit, limit", [("sky130", 0.5), ("sg13g2", 0.01)], indirect=["built_kit"])
def test_schematic_pairs_have_no_offset(built_kit, limit, tmp_path):
    folder, kit = built_kit
    netlists = [folder / "spice" / f"{name}.spice" for name in PAIRS]
    text = decks.run_bench("pair.sp", netlists, tmp_path, kit=kit)
    offsets = decks.values(text, "offset_uv")
    assert len(offsets) == 4
    assert all(offset < limit for offset in offsets)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("fingers_a, fingers_b, sign", [(20, 21, 1), (21, 20, -1)])
def test_unbalanced_pair_against_hand_value(tmp_path, kit, fingers_a, fingers_b, sign):
    """With 21 equal fingers against 20, one side conducts 21/20 as much at the same gate voltage,
    so the input that balances the currents is ln(21/20) Id / gm. The stronger side needs the
    weaker gate drive: a lower gate on an NMOS pair, a higher one on a PMOS pair."""
    (tmp_path / "pairs.spice").write_text(unbalanced.pairs(fingers_a, fingers_b, kit=kit))
    text = decks.run_bench("pair.sp", [tmp_path / "pairs.spice"], tmp_path, GM_LINES, kit=kit)
    signed = decks.values(text, "offset_signed_uv")
    assert len(signed) == 4
    for index, (short, polarity) in enumerate((("idn", 1), ("ccn", 1), ("idp", -1), ("ccp", -1))):
        gm = abs(decks.values(text, f"gm_{short}")[0])
        current = abs(decks.values(text, f"id_{short}")[0])
        expected = math.log(21 / 20) * current / gm * 1e6
        assert 1000 < expected < 4500
        assert signed[index] * sign * polarity > 0
        assert abs(signed[index]) == pytest.approx(expected, rel=0.05)


# SG13G2's cascode leaves about 0.24 % at tt with the output at half the supply, from the
# cascodes' output resistance; the spec's 0.5 % holds on the extracted cell at every corner
@pytest.mark.parametrize("built_kit, limit", [("sky130", 0.2), ("sg13g2", 0.3)], indirect=["built_kit"])
def test_schematic_mirror_is_near_its_ratio(built_kit, limit, tmp_path):
    folder, kit = built_kit
    text = decks.run_bench("mirror.sp", [folder / "spice" / "mirror_n.spice"], tmp_path, kit=kit)
    assert decks.values(text, "ratio_error_pct")[0] < limit


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("scale_reference, scale_output", [(1.0, 1.01), (1.01, 1.0)])
def test_unbalanced_mirror_against_hand_value(tmp_path, kit, scale_reference, scale_output):
    """Output fingers 1 % wider give 1 % more current; reference fingers 1 % wider give 1/1.01."""
    length = MIRROR_LENGTH[kit]
    (tmp_path / "base.spice").write_text(unbalanced.mirror(length=length, kit=kit))
    base = decks.values(decks.run_bench("mirror.sp", [tmp_path / "base.spice"], tmp_path, kit=kit), "ratio_signed_pct")[0]
    (tmp_path / "skewed.spice").write_text(unbalanced.mirror(scale_reference, scale_output, length=length, kit=kit))
    skewed = decks.values(decks.run_bench("mirror.sp", [tmp_path / "skewed.spice"], tmp_path, kit=kit), "ratio_signed_pct")[0]
    expected = (1 + base / 100) * (1.01 if scale_output > 1 else 1 / 1.01) * 100 - 100
    assert skewed == pytest.approx(expected, abs=0.05)


def test_bench_on_an_unknown_kit_fails(tmp_path):
    with pytest.raises(ValueError, match="no models for kit 'nokit'"):
        decks.run_bench("pair.sp", [], tmp_path, kit="nokit")
