"""ngspice logs of the bootstrap_char decks, printed as the decks print them, from chosen figures."""

import math

STEPS = {"cm_low": (0.9, 0.4), "cm_high": (0.9, 1.4), "low_high": (0.4, 1.4), "high_low": (1.4, 0.4)}
SAMPLES = 64
CYCLES = 3
LEVELS = 9


def settings(*extra):
    """The settings that every deck prints, and those of extra."""
    values = {"sample_mhz": 20.0, "load_ff": 788.0, "tracking_ns": 12.5, "read_ns": 5.0, "settled_ns": 2.0,
              "conversion_ns": 32.0}
    return {name: values[name] for name in ("sample_mhz", "load_ff", "tracking_ns", *extra)}


def echo(name, value):
    return f"{name} = {value:.10e}"


def meas(name, value):
    return f"{name:<20}=  {value:.6e}"


def tracking_figures(errors_mv=None, settle_ns=None):
    errors_mv = errors_mv or {"cm_low": -2.2e-5, "cm_high": -1.5e-5, "low_high": -1.5e-5, "high_low": -2.2e-5}
    settle_ns = settle_ns or {"cm_low": 1.41, "cm_high": 1.52, "low_high": 1.54, "high_low": 1.63}
    figures = settings()
    for tag, (start, target) in STEPS.items():
        figures |= {f"start_v_{tag}": start, f"input_v_{tag}": target, f"error_mv_{tag}": errors_mv[tag],
                    f"settle_ns_{tag}": settle_ns[tag]}
    return figures


def record(amplitude_mv=500.0, harmonics=None, phase=0.3, offset_mv=-11.0):
    """Held values of the P and N sides in mV from VCM: a sine of CYCLES cycles over SAMPLES samples plus
    harmonics given as {order: amplitude in mV}, of the same sign on both sides for even orders."""
    harmonics = {2: 0.02, 3: 0.01} if harmonics is None else harmonics
    positive, negative = [], []
    for index in range(SAMPLES):
        angle = 2 * math.pi * CYCLES * index / SAMPLES + phase
        p = offset_mv + amplitude_mv * math.sin(angle)
        n = offset_mv - amplitude_mv * math.sin(angle)
        for order, size in harmonics.items():
            p += size * math.sin(order * angle)
            n += size * math.sin(order * (angle + math.pi))
        positive.append(p)
        negative.append(n)
    return positive, negative


def distortion_figures(positive=None, negative=None, supply_uw=8.568, clock_uw=0.0214):
    if positive is None:
        positive, negative = record()
    figures = settings("read_ns") | {"samples_count": len(positive), "cycles_count": CYCLES}
    for index, (p, n) in enumerate(zip(positive, negative)):
        figures |= {f"held_p_mv_{index}": p, f"held_n_mv_{index}": n}
    return figures | {"supply_uw": supply_uw, "clock_uw": clock_uw}


def level(index):
    return 0.4 + index * 1.0 / (LEVELS - 1)


def pedestal_figures(single=lambda level: -11.8 - 3.4 * (level - 0.9) + 0.05 * (level - 0.9) ** 2):
    """The pedestal in mV of a side at each input level, the same function on both sides."""
    figures = settings("read_ns") | {"levels_count": LEVELS}
    for index in range(LEVELS):
        p, n = level(index), 1.8 - level(index)
        figures |= {f"input_p_v_{index}": p, f"input_n_v_{index}": n, f"tracking_error_p_mv_{index}": -1e-5,
                    f"tracking_error_n_mv_{index}": -1e-5, f"pedestal_p_mv_{index}": single(p),
                    f"pedestal_n_mv_{index}": single(n)}
    return figures


def hold_figures(feedthrough=(-0.0042, -0.0025), leakage=(-0.00004, -0.00006)):
    return settings("settled_ns", "read_ns", "conversion_ns") | {
        "held_p_v": 0.39077, "held_n_v": 1.38702, "input_p_v": 1.4, "input_n_v": 0.4,
        "feedthrough_p_mv": feedthrough[0], "feedthrough_n_mv": feedthrough[1],
        "leakage_p_mv": leakage[0], "leakage_n_mv": leakage[1]}


def power_figures(supply_uw=8.552, clock_uw=0.022):
    return settings() | {"periods_count": 8, "supply_uw": supply_uw, "clock_uw": clock_uw}


def log(figures, replace=None, drop=()):
    """A log printing the figures, with the lines of replace in place of those figures' lines and the names
    in drop left out, among the measures that the decks also print."""
    replace = replace or {}
    lines = ["Circuit: * bootstrap_char", "", "No. of Data Rows : 3190", meas("start", 0.9), meas("held_p", 317.62)]
    for name, value in figures.items():
        if name in drop:
            continue
        lines.append(replace.get(name, echo(name, value)))
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def logs(tracking=None, distortion=None, pedestal=None, hold=None, power=None):
    """Logs of every bench at the corners the script runs, by (bench, corner); each argument maps corners to
    figures."""
    tracking, distortion, pedestal = tracking or {}, distortion or {}, pedestal or {}
    found = {("char_tracking", corner): log(tracking.get(corner, tracking_figures()))
             for corner in ("tt", "ss_hot", "ff_cold")}
    for corner in ("tt", "ss_hot"):
        found[("char_distortion", corner)] = log(distortion.get(corner, distortion_figures()))
        found[("char_pedestal", corner)] = log(pedestal.get(corner, pedestal_figures()))
    found[("char_hold", "ss_hot")] = log(hold or hold_figures())
    found[("char_power", "tt")] = log(power or power_figures())
    return found
