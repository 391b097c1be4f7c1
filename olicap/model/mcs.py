"""Merged capacitor switching of the split DAC, step by step."""

# The steps follow "Ultra-low power 10-bit 50-90 MSps SAR ADCs in 65 nm CMOS for multi-channel
# ASICs", section 2.1. Every bottom plate sits at VCM while the top plates sample, and after each
# of the first nine decisions the next capacitor pair leaves VCM, one side to VREFP and the other
# to VREFN. The tenth decision moves nothing, and by then no plate is left at VCM.
#
# The upper DAC is the P side, whose top plate samples VINP and drives the comparator's positive
# input. A decision of 1 means the P top plate is above the N top plate. Raising a bottom plate
# raises its top plate, so on a 1 we send the P capacitor to VREFN and the N capacitor to VREFP to
# bring the top plates together, and on a 0 the reverse. One side rises and the other falls by the
# same amount, which keeps the top plates' common mode at VCM.

import dataclasses
import math
import numbers

VREFP = 1.4
VREFN = 0.4
VCM = 0.9

BITS = 10
CODES = 1 << BITS
FULL_SCALE = 2.0
LSB = FULL_SCALE / CODES

SIDES = ("P", "N")
CAPACITORS = ("MSB32", "MSB16", "MSB8", "MSB4", "MSB2", "MSB1", "LSB4", "LSB2", "LSB1")

# The split capacitor of one unit gives each LSB capacitor one eighth of its size on the MSB top
# plate. With no termination capacitor the top plate carries 63 7/8 units, so the real steps are
# 512/511 of these binary weights. We keep the weights exactly binary in LSB at the input and
# leave gain and parasitics to the behavioural loop.
WEIGHTS = {
    "MSB32": 256,
    "MSB16": 128,
    "MSB8": 64,
    "MSB4": 32,
    "MSB2": 16,
    "MSB1": 8,
    "LSB4": 4,
    "LSB2": 2,
    "LSB1": 1,
}

VOLTS = {"VREFP": VREFP, "VCM": VCM, "VREFN": VREFN}


@dataclasses.dataclass(frozen=True)
class Move:
    step: int
    capacitor: str
    side: str
    reference: str


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"code must be an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..{CODES - 1}")
    return int(code)


def _check_input(vin):
    if isinstance(vin, bool) or not isinstance(vin, numbers.Real) or not math.isfinite(vin):
        raise ValueError(f"input must be a finite differential voltage in volts, got {vin!r}")
    return float(vin)


def _step_moves(step, decision):
    capacitor = CAPACITORS[step - 1]
    if decision:
        return Move(step, capacitor, "P", "VREFN"), Move(step, capacitor, "N", "VREFP")
    return Move(step, capacitor, "P", "VREFP"), Move(step, capacitor, "N", "VREFN")


def _sampled():
    return {side: dict.fromkeys(CAPACITORS, "VCM") for side in SIDES}


def _differential(vin, state):
    """VP - VN in LSB, exact for the ideal weights."""
    span = VREFP - VREFN
    shift = 0.0
    for capacitor in CAPACITORS:
        pair = VOLTS[state["P"][capacitor]] - VOLTS[state["N"][capacitor]]
        shift += WEIGHTS[capacitor] * pair / span
    return vin / LSB + shift


def top_plates(vin, state):
    """Top-plate voltages (VP, VN) in volts for a differential input and a bottom-plate state."""
    vin = _check_input(vin)
    span = VREFP - VREFN
    tops = {"P": VCM + vin / 2, "N": VCM - vin / 2}
    for side in SIDES:
        for capacitor in CAPACITORS:
            gain = WEIGHTS[capacitor] * LSB / span
            tops[side] += gain * (VOLTS[state[side][capacitor]] - VCM)
    return tops["P"], tops["N"]


def sequence(code):
    """Decisions (ten bits, MSB first) and moves (two for each of nine steps, P then N)."""
    code = _check_code(code)
    decisions = tuple((code >> bit) & 1 for bit in reversed(range(BITS)))
    moves = []
    for step, decision in enumerate(decisions[:-1], start=1):
        moves.extend(_step_moves(step, decision))
    return decisions, tuple(moves)


def plates(code, steps=len(CAPACITORS)):
    """Reference of every bottom plate, as {side: {capacitor: reference}}, after the given
    number of steps. The default is the state at the end of the conversion."""
    if isinstance(steps, bool) or not isinstance(steps, numbers.Integral):
        raise ValueError(f"steps must be an integer, got {steps!r}")
    if not 0 <= steps <= len(CAPACITORS):
        raise ValueError(f"steps {steps} is outside 0..{len(CAPACITORS)}")

    _, moves = sequence(code)
    state = _sampled()
    for move in moves:
        if move.step <= steps:
            state[move.side][move.capacitor] = move.reference
    return state


def convert(vin):
    """Code, decisions and moves for a differential input VINP - VINN in volts."""
    vin = _check_input(vin)
    state = _sampled()
    decisions = []
    moves = []

    for step in range(1, BITS + 1):
        # A tie reads as 1, so zero input gives code 512 and every code starts at its lower edge.
        decision = int(_differential(vin, state) >= 0)
        decisions.append(decision)
        if step == BITS:
            break
        for move in _step_moves(step, decision):
            state[move.side][move.capacitor] = move.reference
            moves.append(move)

    code = 0
    for decision in decisions:
        code = code << 1 | decision
    return code, tuple(decisions), tuple(moves)
