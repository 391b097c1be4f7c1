"""Waveform tables of the sar_logic bench drawn from chosen edge times, with faults on request."""

import sys

import numpy

from tests.cases.decks import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import sar_logic_post as post  # noqa: E402

VDD = 1.8
EDGE = 20e-12
BITS = 10


class Signal:
    def __init__(self, level=0):
        self.changes = [(-1.0, level)]

    def set(self, time, level):
        self.changes.append((time, level))

    def points(self):
        """Corners of the waveform, each change a ramp of EDGE centred on its time."""
        changes = sorted(self.changes)
        times, levels = [changes[0][0]], [changes[0][1] * VDD]
        for time, level in changes[1:]:
            times += [time - EDGE / 2, time + EDGE / 2]
            levels += [levels[-1], level * VDD]
        return times, levels


def conversions(codes=(767, 256), count=2, period=200e-9, low=170e-9, start=2e-9, decide=0.5e-9, stored=0.4e-9,
                fall=0.5e-9, switch=0.8e-9, clear=0.1e-9, taken=0.25e-9, delay=None, current=-1e-4, faults=None):
    """(table text, setting) of a run. delay(conversion, bit) gives VALID to the next strobe; faults is a dict:
    store_wrong (conversion, bit), switch_wrong (conversion, bit), early_strobe (conversion, bit, seconds before
    VALID falls), cut (conversion, decisions kept), d_wrong conversion, both_high (conversion, capacitor)."""
    faults = faults or {}
    delay = delay or (lambda conversion, bit: 1.4e-9)
    names = (["clk_sample", "comp_clk", "valid", "comp_p", "comp_n", "done"]
             + [f"p_{side}_{k}" for side in ("down", "up") for k in range(BITS - 1)]
             + [f"d_{bit}" for bit in range(BITS)]
             + [f"xlogic.control_{name}_{bit}" for name in ("above", "below") for bit in range(BITS)]
             + [f"xlogic.control_pointer_{bit}" for bit in range(BITS - 1)] + ["xlogic.control_finished"])
    signals = {name: Signal() for name in names}
    signals["clk_sample"] = Signal(1)

    for index in range(count):
        code = codes[index % len(codes)]
        decisions = post.expected_decisions(post.centre_of(code))
        begin, end = start + index * period, start + index * period + low
        signals["clk_sample"].set(begin, 0)
        signals["clk_sample"].set(end, 1)
        signals["done"].set(begin + 0.3e-9, 0)
        strobe = begin + 0.2e-9
        kept = faults.get("cut", (None, BITS))[1] if faults.get("cut", (None,))[0] == index else BITS
        for step in range(kept):
            bit = BITS - 1 - step
            decision = decisions[step]
            valid = strobe + decide
            signals["comp_clk"].set(strobe, 1)
            signals["valid"].set(valid, 1)
            signals["comp_p" if decision else "comp_n"].set(valid, 1)
            low_clock = valid + fall
            signals["comp_clk"].set(low_clock, 0)
            for name in ("valid", "comp_p", "comp_n"):
                signals[name].set(low_clock + clear, 0)
            clock = f"xlogic.control_pointer_{bit - 1}" if bit else "xlogic.control_finished"
            signals[clock].set(valid + taken, 1)
            if bit < BITS - 1:
                signals[f"xlogic.control_pointer_{bit}"].set(valid + taken, 0)
            stored_value = decision ^ (faults.get("store_wrong") == (index, bit))
            signals[f"xlogic.control_{'above' if stored_value else 'below'}_{bit}"].set(valid + stored, 1)
            if bit:
                moved = decision ^ (faults.get("switch_wrong") == (index, bit))
                signals[f"p_{'down' if moved else 'up'}_{bit - 1}"].set(valid + switch, 1)
            else:
                signals["done"].set(valid + stored, 1)
            if step + 1 < kept:
                strobe = valid + delay(index, bit)
                early = faults.get("early_strobe")
                if early and early[:2] == (index, bit):
                    strobe = low_clock + clear - early[2]
        if faults.get("both_high", (None,))[0] == index:
            k = faults["both_high"][1]
            signals[f"p_up_{k}"].set(end - 2e-9, 1)
            signals[f"p_down_{k}"].set(end - 2e-9, 1)
        for k in range(BITS - 1):
            signals[f"p_down_{k}"].set(end + 0.2e-9, 0)
            signals[f"p_up_{k}"].set(end + 0.2e-9, 0)
        for bit in range(BITS):
            for name in ("above", "below"):
                signals[f"xlogic.control_{name}_{bit}"].set(end + 0.2e-9, 0)
        for name in [f"xlogic.control_pointer_{bit}" for bit in range(BITS - 1)] + ["xlogic.control_finished"]:
            signals[name].set(end + 0.2e-9, 0)
        read = post.code_of([decision if step < kept else 0 for step, decision in enumerate(decisions)])
        read ^= 1 if faults.get("d_wrong") == index else 0
        for bit in range(BITS):
            signals[f"d_{bit}"].set(end + 0.3e-9, (read >> bit) & 1)

    finish = start + count * period
    grid = sorted({0.0, finish, *(time for signal in signals.values() for time in signal.points()[0] if 0 <= time <= finish),
                   *(step * 1e-9 for step in range(int(finish / 1e-9)))})
    columns = [numpy.interp(grid, *signals[name].points()) for name in names]
    header = "time " + " ".join(f"v({name})" for name in names) + " i(vvdd)"
    rows = [" ".join(f"{value:.12e}" for value in [time, *(column[row] for column in columns), current])
            for row, time in enumerate(grid)]
    setting = {"vdd": VDD, "codes": list(codes), "tperiod": period, "conversions": count, "power": None,
               "probes": {**{name: {str(bit): f"xlogic.control_{name}_{bit}" for bit in range(BITS)} for name in ("above", "below")},
                          "taken": {str(bit): f"xlogic.control_pointer_{bit - 1}" if bit else "xlogic.control_finished"
                                    for bit in range(BITS)}}}
    return header + "\n" + "\n".join(rows) + "\n", setting
