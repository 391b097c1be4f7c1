"""Logs of the settling deck, written from chosen delays, time constants and settling times."""

import math

CAPACITORS = (8, 7, 6, 5, 4, 3, 2, 1, 0)
VREFP, VREFN, VCM = 1.4, 0.4, 0.9
HALF_LSB = (VREFP - VREFN) / 511 / 2
FIRST_PIN = 5.05e-9
STEP = 50e-9
# from the 50 % to the 90 % crossing
RISE = 150e-12
PICO = 1e-12


def delays(p=150.0, n=120.0):
    return {(side, k): value for k in CAPACITORS for side, value in (("p", p), ("n", n))}


def taus(p=80.0, n=90.0):
    return {(side, k): value for k in CAPACITORS for side, value in (("p", p), ("n", n))}


def settles(value=700.0):
    return dict.fromkeys(CAPACITORS, value)


def meas(name, value):
    """A line as ngspice's meas prints it."""
    return f"{name:<20}=  {value:.6e}"


def lines(delay=None, tau=None, settle=None, levels=None, drift=None):
    """The log's lines, in ps for delay {(side, k)}, tau {(side, k)} and settle {k}; levels {name: V}
    and drift {k: V} change the plates' levels and the top plates' move in the tail."""
    delay, tau, settle = delay or delays(), tau or taus(), settle or settles()
    levels, drift = levels or {}, drift or {}
    text = ["Circuit: * settling", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
            "No. of Data Rows : 26087",
            f"vrefp_v = {VREFP:.10e}", f"vrefn_v = {VREFN:.10e}", f"vcm_v = {VCM:.10e}", f"half_lsb = {HALF_LSB:.10e}"]
    targets = {"p": VREFN, "n": VREFP}
    for index, k in enumerate(CAPACITORS):
        pin = FIRST_PIN + index * STEP
        text.append(meas(f"pin_s_{k}", pin))
        halves = []
        for side in ("p", "n"):
            t50 = pin + delay[side, k] * PICO
            t90 = t50 + RISE
            t99 = t90 + tau[side, k] * PICO * math.log(10)
            halves.append(t50)
            for name, value in ((f"start_v_{side}_{k}", VCM), (f"final_v_{side}_{k}", targets[side]),
                                (f"t50_s_{side}_{k}", t50), (f"t90_s_{side}_{k}", t90), (f"t99_s_{side}_{k}", t99)):
                text.append(meas(name, levels.get(name, value)))
        final = -0.5 * (1 - 2 ** (k - 8))
        text += [meas(f"top_final_v_{k}", final), meas(f"top_early_v_{k}", final - drift.get(k, 0.0)),
                 meas(f"top_s_{k}", max(halves) + settle[k] * PICO)]
    return text


def log(**changes):
    return "\n".join(lines(**changes)) + "\n"
