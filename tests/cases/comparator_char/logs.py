"""ngspice logs of the comparator_char decks, printed as the decks print them, from chosen figures."""

VDD = {"tt": 1.8, "ss_hot": 1.62, "ff_cold": 1.98}
TAGS = ("lsb0p1", "lsb0p5", "lsb1", "lsb10")


def echo(name, value):
    return f"{name} = {value:.6g}"


def meas(name, value):
    return f"{name:<20}=  {value:.6e}"


def flip(centre=-1.5, step=0.01):
    return {"flip_low_mv": centre - step / 2, "flip_high_mv": centre + step / 2}


def timing_figures(corner="tt", decision=(1090.0, 980.0, 920.0, 725.0), clear=(422.0, 422.1, 422.2, 422.4)):
    vdd = VDD[corner]
    figures = {"search_low_mv": -10.0, "search_high_mv": 10.0, **flip()}
    for tag, delay, cleared in zip(TAGS, decision, clear):
        figures |= {f"decision_ps_{tag}": delay, f"clear_ps_{tag}": cleared, f"outp_v_{tag}": vdd,
                    f"outn_v_{tag}": 9e-07}
    return figures


def window_figures(centre=-3.66, below=18.78, above=16.85, step=0.0098):
    return {"allowed_ns": 1.0, **flip(centre),
            "above_start_mv": centre - 0.005, "above_end_mv": centre + 40.0,
            "above_low_mv": centre + above - step, "above_high_mv": centre + above,
            "below_start_mv": centre - 40.0, "below_end_mv": centre + 0.005,
            "below_low_mv": centre - below, "below_high_mv": centre - below + step}


def energy_figures(loaded=1454.1, bare=1134.5, vdd=1.8):
    figures = flip()
    for loads, value in (("loaded", loaded), ("bare", bare)):
        for cycle in ("second", "third"):
            figures |= {f"energy_fj_{cycle}_{loads}": value, f"outp_v_{cycle}_{loads}": vdd}
    return figures


def kickback_figures(vdd=1.8):
    return {"start_differential_uv": 1953.0, "kick_differential_decision_uv": 758.7,
            "kick_differential_evaluation_uv": 758.7, "kick_common_evaluation_uv": 23813.8,
            "kick_differential_reset_uv": 610.1, "kick_common_reset_uv": 26401.4,
            "kick_differential_end_uv": -70.2, "kick_common_end_uv": -3533.4, "outp_v": vdd}


def log(figures, replace=None, drop=()):
    """A log printing the figures, with the lines of replace in place of those figures' lines and the names
    in drop left out, among the operating point and measures that the decks also print."""
    replace = replace or {}
    lines = ["Circuit: * comparator_char", "", "xdut.qp__a_n996_7252n15                    1.8",
             "vsup#branch                       -6.45641e-09", "", "No. of Data Rows : 304",
             meas("trial_outp", 1.8), meas("trial_outn", 8.7e-07)]
    for name, value in figures.items():
        if name in drop:
            continue
        lines.append(replace.get(name, echo(name, value)))
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def logs(timing=None, window=None, energy=None, kickback=None):
    """Logs of every bench at the corners the script runs, by (bench, corner)."""
    found = {("char_timing", corner): log((timing or {}).get(corner, timing_figures(corner))) for corner in VDD}
    found[("char_window", "ss_hot")] = log(window or window_figures())
    found[("char_energy", "tt")] = log(energy or energy_figures())
    found[("char_kickback", "tt")] = log(kickback or kickback_figures())
    return found
