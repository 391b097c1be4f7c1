"""Reading the comparator benches' logs: the supply of a run and the decision of a clock cycle."""

import math
import os

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a decision near the flip point may still be on its way to the rails when it is read, so the
# outputs need only differ by a quarter of the supply, by when the latch has committed
SEPARATION = 0.25


class BenchError(Exception):
    pass


def supply(given):
    text = given if given is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise BenchError("no supply: set SIGNOFF_VDD or give --vdd")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"the supply {text!r} is no number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"the supply {text!r} is not a positive voltage")
    return vdd


def decision(outp, outn, vdd, name):
    """1 for OUTP above OUTN by a quarter of the supply or more, 0 for the reverse."""
    if outp - outn >= SEPARATION * vdd:
        return 1
    if outn - outp >= SEPARATION * vdd:
        return 0
    raise BenchError(f"{name} has no decision (OUTP {outp:g} V, OUTN {outn:g} V at VDD {vdd:g} V)")
