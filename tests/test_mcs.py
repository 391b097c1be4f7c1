import math

import pytest

from olicap.model import mcs
from olicap.model.mcs import Move

# Decisions MSB first, then each step as (step, capacitor, P reference, N reference)
EXPECTED = {
    0: (
        (0, 0, 0, 0, 0, 0, 0, 0, 0, 0),
        (
            (1, "MSB32", "VREFP", "VREFN"),
            (2, "MSB16", "VREFP", "VREFN"),
            (3, "MSB8", "VREFP", "VREFN"),
            (4, "MSB4", "VREFP", "VREFN"),
            (5, "MSB2", "VREFP", "VREFN"),
            (6, "MSB1", "VREFP", "VREFN"),
            (7, "LSB4", "VREFP", "VREFN"),
            (8, "LSB2", "VREFP", "VREFN"),
            (9, "LSB1", "VREFP", "VREFN"),
        ),
    ),
    511: (
        (0, 1, 1, 1, 1, 1, 1, 1, 1, 1),
        (
            (1, "MSB32", "VREFP", "VREFN"),
            (2, "MSB16", "VREFN", "VREFP"),
            (3, "MSB8", "VREFN", "VREFP"),
            (4, "MSB4", "VREFN", "VREFP"),
            (5, "MSB2", "VREFN", "VREFP"),
            (6, "MSB1", "VREFN", "VREFP"),
            (7, "LSB4", "VREFN", "VREFP"),
            (8, "LSB2", "VREFN", "VREFP"),
            (9, "LSB1", "VREFN", "VREFP"),
        ),
    ),
    512: (
        (1, 0, 0, 0, 0, 0, 0, 0, 0, 0),
        (
            (1, "MSB32", "VREFN", "VREFP"),
            (2, "MSB16", "VREFP", "VREFN"),
            (3, "MSB8", "VREFP", "VREFN"),
            (4, "MSB4", "VREFP", "VREFN"),
            (5, "MSB2", "VREFP", "VREFN"),
            (6, "MSB1", "VREFP", "VREFN"),
            (7, "LSB4", "VREFP", "VREFN"),
            (8, "LSB2", "VREFP", "VREFN"),
            (9, "LSB1", "VREFP", "VREFN"),
        ),
    ),
    767: (
        (1, 0, 1, 1, 1, 1, 1, 1, 1, 1),
        (
            (1, "MSB32", "VREFN", "VREFP"),
            (2, "MSB16", "VREFP", "VREFN"),
            (3, "MSB8", "VREFN", "VREFP"),
            (4, "MSB4", "VREFN", "VREFP"),
            (5, "MSB2", "VREFN", "VREFP"),
            (6, "MSB1", "VREFN", "VREFP"),
            (7, "LSB4", "VREFN", "VREFP"),
            (8, "LSB2", "VREFN", "VREFP"),
            (9, "LSB1", "VREFN", "VREFP"),
        ),
    ),
    768: (
        (1, 1, 0, 0, 0, 0, 0, 0, 0, 0),
        (
            (1, "MSB32", "VREFN", "VREFP"),
            (2, "MSB16", "VREFN", "VREFP"),
            (3, "MSB8", "VREFP", "VREFN"),
            (4, "MSB4", "VREFP", "VREFN"),
            (5, "MSB2", "VREFP", "VREFN"),
            (6, "MSB1", "VREFP", "VREFN"),
            (7, "LSB4", "VREFP", "VREFN"),
            (8, "LSB2", "VREFP", "VREFN"),
            (9, "LSB1", "VREFP", "VREFN"),
        ),
    ),
    1023: (
        (1, 1, 1, 1, 1, 1, 1, 1, 1, 1),
        (
            (1, "MSB32", "VREFN", "VREFP"),
            (2, "MSB16", "VREFN", "VREFP"),
            (3, "MSB8", "VREFN", "VREFP"),
            (4, "MSB4", "VREFN", "VREFP"),
            (5, "MSB2", "VREFN", "VREFP"),
            (6, "MSB1", "VREFN", "VREFP"),
            (7, "LSB4", "VREFN", "VREFP"),
            (8, "LSB2", "VREFN", "VREFP"),
            (9, "LSB1", "VREFN", "VREFP"),
        ),
    ),
    0b1010011001: (
        (1, 0, 1, 0, 0, 1, 1, 0, 0, 1),
        (
            (1, "MSB32", "VREFN", "VREFP"),
            (2, "MSB16", "VREFP", "VREFN"),
            (3, "MSB8", "VREFN", "VREFP"),
            (4, "MSB4", "VREFP", "VREFN"),
            (5, "MSB2", "VREFP", "VREFN"),
            (6, "MSB1", "VREFN", "VREFP"),
            (7, "LSB4", "VREFN", "VREFP"),
            (8, "LSB2", "VREFP", "VREFN"),
            (9, "LSB1", "VREFP", "VREFN"),
        ),
    ),
}

FINAL_665 = {
    "P": {
        "MSB32": "VREFN",
        "MSB16": "VREFP",
        "MSB8": "VREFN",
        "MSB4": "VREFP",
        "MSB2": "VREFP",
        "MSB1": "VREFN",
        "LSB4": "VREFN",
        "LSB2": "VREFP",
        "LSB1": "VREFP",
    },
    "N": {
        "MSB32": "VREFP",
        "MSB16": "VREFN",
        "MSB8": "VREFP",
        "MSB4": "VREFN",
        "MSB2": "VREFN",
        "MSB1": "VREFP",
        "LSB4": "VREFP",
        "LSB2": "VREFN",
        "LSB1": "VREFN",
    },
}

CAPACITORS = {"MSB32", "MSB16", "MSB8", "MSB4", "MSB2", "MSB1", "LSB4", "LSB2", "LSB1"}
SIZES = {"MSB32": 32, "MSB16": 16, "MSB8": 8, "MSB4": 4, "MSB2": 2, "MSB1": 1,
         "LSB4": 4, "LSB2": 2, "LSB1": 1}


def _moves(steps):
    moves = []
    for step, capacitor, p_reference, n_reference in steps:
        moves.append(Move(step, capacitor, "P", p_reference))
        moves.append(Move(step, capacitor, "N", n_reference))
    return tuple(moves)


def _centre(code):
    return (code - 511.5) * 2.0 / 1024


# Written sequences

@pytest.mark.parametrize("code", sorted(EXPECTED))
def test_sequence_written_out(code):
    decisions, steps = EXPECTED[code]
    assert mcs.sequence(code) == (decisions, _moves(steps))


@pytest.mark.parametrize("code", sorted(EXPECTED))
def test_convert_written_out(code):
    decisions, steps = EXPECTED[code]
    assert mcs.convert(_centre(code)) == (code, decisions, _moves(steps))


def test_final_plates_written_out():
    assert mcs.plates(0b1010011001) == FINAL_665


def test_plates_by_step():
    assert mcs.plates(665, 0) == {side: dict.fromkeys(CAPACITORS, "VCM") for side in "PN"}

    first = mcs.plates(665, 1)
    assert first["P"]["MSB32"] == "VREFN"
    assert first["N"]["MSB32"] == "VREFP"
    assert {first[side][name] for side in "PN" for name in CAPACITORS - {"MSB32"}} == {"VCM"}

    eighth = mcs.plates(665, 8)
    assert (eighth["P"]["LSB2"], eighth["N"]["LSB2"]) == ("VREFP", "VREFN")
    assert (eighth["P"]["LSB1"], eighth["N"]["LSB1"]) == ("VCM", "VCM")


# Every code

def test_every_code_moves_each_capacitor_once():
    for code in range(1024):
        decisions, moves = mcs.sequence(code)
        assert len(decisions) == 10
        assert int("".join(map(str, decisions)), 2) == code
        assert len(moves) == 18
        assert {move.step for move in moves} == set(range(1, 10))

        for step in range(1, 10):
            pair = [move for move in moves if move.step == step]
            assert sorted(move.side for move in pair) == ["N", "P"]
            assert pair[0].capacitor == pair[1].capacitor
            assert {pair[0].reference, pair[1].reference} == {"VREFP", "VREFN"}

        for side in "PN":
            moved = [move.capacitor for move in moves if move.side == side]
            assert sorted(moved) == sorted(CAPACITORS)

        final = mcs.plates(code)
        assert all(final[side][name] != "VCM" for side in "PN" for name in CAPACITORS)


def test_steps_go_from_largest_to_smallest():
    _, moves = mcs.sequence(300)
    sizes = [SIZES[move.capacitor] for move in moves if move.side == "P"]
    assert sizes == [32, 16, 8, 4, 2, 1, 4, 2, 1]


def test_every_code_centre_converts():
    for code in range(1024):
        assert mcs.convert(_centre(code)) == (code, *mcs.sequence(code))


def test_every_transition_starts_its_code():
    lsb = 2.0 / 1024
    for code in range(1, 1024):
        edge = (code - 512) * lsb
        assert mcs.convert(edge)[0] == code
        assert mcs.convert(edge - lsb / 64)[0] == code - 1


def test_either_side_of_zero():
    assert mcs.convert(1e-6)[0] == 512
    assert mcs.convert(-1e-6)[0] == 511
    assert mcs.convert(0.0)[0] == 512


def test_beyond_full_scale_clips():
    assert mcs.convert(1.0)[0] == 1023
    assert mcs.convert(1.5)[0] == 1023
    assert mcs.convert(-1.0)[0] == 0
    assert mcs.convert(-1.5)[0] == 0


def test_common_mode_stays_at_vcm():
    for vin in (-0.73, -0.0021, 0.0, 0.4, 0.998):
        code, _, _ = mcs.convert(vin)
        for steps in range(10):
            vp, vn = mcs.top_plates(vin, mcs.plates(code, steps))
            assert math.isclose((vp + vn) / 2, 0.9, abs_tol=1e-12)
        vp, vn = mcs.top_plates(vin, mcs.plates(code))
        assert abs(vp - vn) <= 2.0 / 1024


def test_first_step_halves_the_range():
    vp, vn = mcs.top_plates(0.6, mcs.plates(1023, 1))
    assert math.isclose(vp - vn, 0.1, abs_tol=1e-12)
    vp, vn = mcs.top_plates(-0.6, mcs.plates(0, 1))
    assert math.isclose(vp - vn, -0.1, abs_tol=1e-12)


# Bad arguments

@pytest.mark.parametrize("code", [-1, 1024, 512.0, "512", True, None])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        mcs.sequence(code)
    with pytest.raises(ValueError):
        mcs.plates(code)


@pytest.mark.parametrize("vin", [math.nan, math.inf, -math.inf, "0.1", None, True])
def test_bad_input_fails(vin):
    with pytest.raises(ValueError):
        mcs.convert(vin)
    with pytest.raises(ValueError):
        mcs.top_plates(vin, mcs.plates(512))


@pytest.mark.parametrize("steps", [-1, 10, 1.5])
def test_bad_step_count_fails(steps):
    with pytest.raises(ValueError):
        mcs.plates(512, steps)
