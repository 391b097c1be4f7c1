import math
import pathlib
import runpy
import subprocess

import pytest

from tests.cases import decks
from tests.cases.dac_settling import logs, stand_in

ROOT = pathlib.Path(__file__).resolve().parent.parent
post = runpy.run_path(str(ROOT / "benches" / "dac_settling.py"))
BenchError = post["BenchError"]
WINDOWS = {"tt": 1030, "ss_hot": 1680, "ff_cold": 700}


def run(tmp_path, monkeypatch, text, corner="tt", argv=()):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if corner is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    post["main"](list(argv))


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# ngspice's meas prints seven digits, so a time late in the run comes to 0.1 ps
RESOLUTION = 0.1


def figures_of(tmp_path, monkeypatch, capsys, corner="tt", **changes):
    run(tmp_path, monkeypatch, logs.log(**changes), corner)
    return printed(capsys)


# figures from the crossing times

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_known_figures_come_back(tmp_path, monkeypatch, capsys, corner):
    delay = logs.delays() | {("p", 8): 210.0, ("n", 3): 95.0}
    tau = logs.taus() | {("n", 8): 130.0, ("p", 0): 40.0}
    settle = logs.settles() | {8: 1100.0, 0: -30.0}
    figures = figures_of(tmp_path, monkeypatch, capsys, corner, delay=delay, tau=tau, settle=settle)
    for (side, k), value in delay.items():
        assert figures[f"delay_ps_{side}_{k}"] == pytest.approx(value, abs=RESOLUTION)
    for (side, k), value in tau.items():
        assert figures[f"tau_ps_{side}_{k}"] == pytest.approx(value, abs=RESOLUTION)
    for k, value in settle.items():
        assert figures[f"settle_ps_{k}"] == pytest.approx(value, abs=RESOLUTION)
    assert figures["window_ps"] == WINDOWS[corner]
    assert figures["window_margin_ps_8"] == pytest.approx(WINDOWS[corner] - 210 - 1100, abs=2 * RESOLUTION)


@pytest.mark.parametrize("p, n", [(150.0, 120.0), (120.0, 150.0)])
def test_each_capacitor_takes_its_slower_side(tmp_path, monkeypatch, capsys, p, n):
    figures = figures_of(tmp_path, monkeypatch, capsys, delay=logs.delays(p, n), tau=logs.taus(p / 2, n / 2))
    for k in logs.CAPACITORS:
        assert figures[f"delay_ps_{k}"] == pytest.approx(150, abs=RESOLUTION)
        assert figures[f"tau_ps_{k}"] == pytest.approx(75, abs=RESOLUTION)


@pytest.mark.parametrize("p, n", [(150.0, 120.0), (120.0, 150.0)])
def test_settling_runs_from_the_later_plate(tmp_path, monkeypatch, capsys, p, n):
    """The log's top_s is 700 ps after the later plate's 50 % crossing, whichever side that is."""
    figures = figures_of(tmp_path, monkeypatch, capsys, delay=logs.delays(p, n))
    assert figures["settle_ps_8"] == pytest.approx(700, abs=RESOLUTION)
    assert figures["window_margin_ps_8"] == pytest.approx(1030 - 150 - 700, abs=2 * RESOLUTION)


@pytest.mark.parametrize("worst", [8, 0])
def test_worst_over_the_capacitors(tmp_path, monkeypatch, capsys, worst):
    other = 0 if worst == 8 else 8
    delay = logs.delays() | {("n", worst): 400.0, ("p", other): 300.0}
    tau = logs.taus() | {("p", worst): 250.0, ("n", other): 200.0}
    settle = logs.settles() | {worst: 1500.0, other: 1200.0}
    figures = figures_of(tmp_path, monkeypatch, capsys, delay=delay, tau=tau, settle=settle)
    assert figures["delay_ps_worst"] == pytest.approx(400, abs=RESOLUTION)
    assert figures["tau_ps_worst"] == pytest.approx(250, abs=RESOLUTION)
    assert figures["settle_ps_worst"] == pytest.approx(1500, abs=RESOLUTION)


def test_window_option_without_corner(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, logs.log(), corner=None, argv=["--window-ps", "2000"])
    assert printed(capsys)["window_margin_ps_8"] == pytest.approx(2000 - 150 - 700, abs=2 * RESOLUTION)


@pytest.mark.parametrize("corner, argv, message", [
    (None, [], "no corner"),
    ("nokit_corner", [], "no settling window for corner 'nokit_corner'"),
    ("tt", ["--window-ps", "-5"], "not a positive time"),
    ("tt", ["--window-ps", "nan"], "not a positive time"),
])
def test_missing_or_wrong_window_fails(tmp_path, monkeypatch, corner, argv, message):
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, logs.log(), corner, argv)


# limits on the levels

@pytest.mark.parametrize("name, value", [
    ("start_v_p_8", logs.VCM + 0.000999), ("start_v_n_0", logs.VCM - 0.000999),
    ("final_v_p_8", logs.VREFN - 0.000999), ("final_v_n_3", logs.VREFP + 0.000999),
])
def test_levels_just_inside_pass(tmp_path, monkeypatch, capsys, name, value):
    figures_of(tmp_path, monkeypatch, capsys, levels={name: value})


@pytest.mark.parametrize("name, value, message", [
    ("start_v_p_8", logs.VCM + 0.001001, "BP8 starts at 0.901001 V, more than 1 mV from VCM"),
    ("start_v_n_0", logs.VCM - 0.001001, "BN0 starts at 0.898999 V"),
    ("final_v_p_8", logs.VREFN - 0.001001, "BP8 ends at 0.398999 V, more than 1 mV from its reference \\(0.4 V\\)"),
    ("final_v_n_3", logs.VREFP + 0.001001, "BN3 ends at 1.401001 V, more than 1 mV from its reference \\(1.4 V\\)"),
])
def test_levels_just_past_fail(tmp_path, monkeypatch, name, value, message):
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, logs.log(levels={name: value}))


@pytest.mark.parametrize("sign", [1, -1])
def test_top_drift_limit(tmp_path, monkeypatch, capsys, sign):
    limit = 0.25 * logs.HALF_LSB
    figures_of(tmp_path, monkeypatch, capsys, drift={8: sign * limit * 0.99})
    with pytest.raises(BenchError, match="still moves .* window of capacitor 8"):
        run(tmp_path, monkeypatch, logs.log(drift={8: sign * limit * 1.01}))


def test_half_lsb_that_does_not_follow_the_references_fails(tmp_path, monkeypatch):
    text = logs.log().replace(f"half_lsb = {logs.HALF_LSB:.10e}", f"half_lsb = {logs.HALF_LSB * 1.0002:.10e}")
    with pytest.raises(BenchError, match="not \\(VREFP - VREFN\\) / 511 / 2"):
        run(tmp_path, monkeypatch, text)


@pytest.mark.parametrize("delay, tau, message", [
    ({("p", 5): -10.0}, None, "crossings of BP5 are out of order"),
    (None, {("n", 2): -1.0}, "crossings of BN2 are out of order"),
])
def test_crossings_out_of_order_fail(tmp_path, monkeypatch, delay, tau, message):
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, logs.log(delay=(logs.delays() | delay) if delay else None,
                                            tau=(logs.taus() | tau) if tau else None))


# broken logs

@pytest.mark.parametrize("line, message", [
    (" meas tran t90_s_n_4 when v(xdut.bn4)=1.35 cross=last from=1.549e-07 to=2.049e-07 failed!",
     "BN4 never crossed 90 % of its step"),
    ("Error: measure  t50_s_p_8  when(WHEN) : out of interval", "BP8 never crossed 50 % of its step"),
    ("Error: measure  top_s_2  when(WHEN) : out of interval", "never came to half an LSB .* capacitor 2"),
])
def test_failed_measure_fails(tmp_path, monkeypatch, line, message):
    text = logs.lines()
    text.insert(20, line)
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, "\n".join(text))


@pytest.mark.parametrize("edit, message", [
    (("t50_s_p_8           =  5.200000e-09", "t50_s_p_8           =  5.2e-09s"), "line .* is not NAME = NUMBER"),
    (("t50_s_p_8           =  5.200000e-09", "t50_s_p_8           =  nan"), "t50_s_p_8 is not finite"),
    (("t50_s_p_8           =  5.200000e-09", "t50_s_p_8           =  inf"), "t50_s_p_8 is not finite"),
    (("t50_s_p_8           =  5.200000e-09", "t50_s_p_8           =  1e999"), "line .* is not NAME = NUMBER"),
    (("t50_s_p_8           =  5.200000e-09", "t50_s_p_8           =  5.200000e-09\nt50_s_p_8 = 5.2e-09"),
     "second value of t50_s_p_8"),
    (("t50_s_p_8           =  5.200000e-09", "t50_s_p_8           =  "), "line .* is not NAME = NUMBER"),
])
def test_garbled_logs_fail(tmp_path, monkeypatch, edit, message):
    text = logs.log()
    assert edit[0] in text
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, text.replace(*edit))


def test_missing_capacitor_fails(tmp_path, monkeypatch):
    text = "\n".join(line for line in logs.lines() if not line.split("=")[0].strip().endswith("_0"))
    with pytest.raises(BenchError, match="holds no value of capacitor 0$"):
        run(tmp_path, monkeypatch, text)


def test_missing_side_fails(tmp_path, monkeypatch):
    text = "\n".join(line for line in logs.lines() if not line.startswith("t99_s_n_"))
    with pytest.raises(BenchError, match="no value of t99_s_n_8, .* and 3 more"):
        run(tmp_path, monkeypatch, text)


def test_truncated_log_fails(tmp_path, monkeypatch):
    text = logs.log()
    with pytest.raises(BenchError, match="no value of capacitor 0, top_s_1$"):
        run(tmp_path, monkeypatch, text[:text.index("top_s_1 ")])


@pytest.mark.parametrize("cut", ["top_s_1             =  3.55", "top_s_1             =  3.559000e-0"])
def test_log_cut_inside_a_number_fails(tmp_path, monkeypatch, cut):
    text = logs.log()
    assert cut in text
    with pytest.raises(BenchError, match="line .* is not NAME = NUMBER"):
        run(tmp_path, monkeypatch, text[:text.index(cut) + len(cut)])


def test_empty_and_missing_logs_fail(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="none of the deck's values"):
        run(tmp_path, monkeypatch, "")
    with pytest.raises(BenchError, match="can't read"):
        post["main"]([str(tmp_path / "none.log"), "--window-ps", "1000"])


def test_script_exits_non_zero_with_one_line(tmp_path):
    done = subprocess.run(["python3", str(ROOT / "benches" / "dac_settling.py"), str(tmp_path / "none.log"),
                           "--window-ps", "1000"], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("dac_settling: can't read") and done.stderr.count("\n") == 1


# the deck on RCs of known values

def ramp_share(tau):
    """What is left of a step of one after the ramp of its edge, over exp(-t / tau), t from the ramp's start."""
    edge = 100e-12
    return tau / edge * (math.exp(edge / tau) - 1)


def test_deck_on_known_rcs(tmp_path, monkeypatch, capsys):
    """ngspice runs the deck on plates of R_P or R_N onto C behind ideal drives with the deck's
    100 ps edges; past the edge each plate is an exponential of R C. Delay, tau and settling come
    from the RC's ramp response, settling from the later (N) plate."""
    (tmp_path / "stand_in.spice").write_text(stand_in.netlist())
    text = decks.run_bench("dac_settling.sp", [tmp_path / "stand_in.spice"], tmp_path)
    run(tmp_path, monkeypatch, text)
    figures = printed(capsys)
    tau_p, tau_n = stand_in.R_P * stand_in.C, stand_in.R_N * stand_in.C
    share_p, share_n = ramp_share(tau_p), ramp_share(tau_n)
    # the pin crosses 50 % 50 ps into its ramp
    delay_p = (tau_p * math.log(2 * share_p) - 50e-12) * 1e12
    delay_n = (tau_n * math.log(2 * share_n) - 50e-12) * 1e12
    half_lsb = 1 / 511 / 2
    for k, weight in stand_in.WEIGHTS.items():
        assert figures[f"tau_ps_p_{k}"] == pytest.approx(tau_p * 1e12, rel=0.005)
        assert figures[f"tau_ps_n_{k}"] == pytest.approx(tau_n * 1e12, rel=0.005)
        assert figures[f"delay_ps_p_{k}"] == pytest.approx(delay_p, abs=1)
        assert figures[f"delay_ps_n_{k}"] == pytest.approx(delay_n, abs=1)
        # the top plates' difference is off its final value by this, t from the ramp's start
        step = 0.5 * weight / stand_in.UNITS

        def distance(t):
            return step * (share_p * math.exp(-t / tau_p) + share_n * math.exp(-t / tau_n)) - half_lsb

        low, high = 100e-12, 10e-9
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if distance(middle) > 0 else (low, middle)
        settle = (low - tau_n * math.log(2 * share_n)) * 1e12
        assert figures[f"settle_ps_{k}"] == pytest.approx(settle, abs=2)
    assert figures["window_margin_ps_8"] == pytest.approx(1030 - figures["delay_ps_8"] - figures["settle_ps_8"], abs=RESOLUTION)
