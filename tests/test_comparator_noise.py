import math
import pathlib
import runpy
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
noise = runpy.run_path(str(ROOT / "benches" / "comparator_noise.py"))
BenchError = noise["BenchError"]

VDD = 1.8
INTEGRATION = 150e-12
STEP = 5e-12
HIGH = "1.79981"
LOW = "-1.41649E-06"


def echo(value):
    """A number as ngspice's echo prints it, six significant digits and an upper-case exponent."""
    return f"{value:.6g}".replace("e", "E")


def s_curve(sigma=300e-6, mean=50e-6, cycles=2000, span=(-1.5e-3, 1.5e-3), seed=1):
    """Inputs of a ramp and the decisions of a comparator with Gaussian input noise."""
    inputs = numpy.linspace(*span, cycles)
    decisions = inputs + numpy.random.default_rng(seed).normal(0, sigma, cycles) > mean
    return inputs, decisions


def noise_log(inputs, decisions, density, integration=INTEGRATION, step=STEP, source_error=0.0):
    """The deck's log, with the transient source sized to the density unless source_error says otherwise."""
    sigma = density * (1 + source_error) / math.sqrt(2 * step)
    lines = ["Circuit: * noise", f"density {echo(density)} 1000", f"integration {echo(integration)}",
             f"source {echo(step)} {echo(sigma)}"]
    for cycle, (value, one) in enumerate(zip(inputs, decisions)):
        outputs = f"{HIGH} {LOW}" if one else f"{LOW} {HIGH}"
        lines.append(f"decision {cycle} {echo(value)} {outputs}")
    return "\n".join(lines) + "\n"


def density_for(sigma, integration=INTEGRATION):
    return sigma * math.sqrt(2 * integration)


def run(tmp_path, monkeypatch, capsys, text, vdd=str(VDD)):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    noise["main"]([])
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.fixture(scope="module")
def curve():
    return s_curve()


@pytest.fixture
def clean(curve):
    return noise_log(*curve, density_for(300e-6))


# fit and figures

def test_fit_recovers_a_known_s_curve(tmp_path, monkeypatch, capsys, curve):
    figures = run(tmp_path, monkeypatch, capsys, noise_log(*curve, density_for(300e-6)))
    tolerance = 3 * math.sqrt(3e-3 * 300e-6 / 2000) * 1e6
    assert figures["sigma_tran_uv"] == pytest.approx(300, rel=0.1)
    assert figures["mean_uv"] == pytest.approx(50, abs=tolerance)
    assert figures["sigma_noise_uv"] == pytest.approx(300, rel=1e-5)
    assert figures["ratio"] == pytest.approx(figures["sigma_tran_uv"] / figures["sigma_noise_uv"], rel=1e-3)
    assert figures["cycles"] == 2000


def test_sigma_noise_uses_a_bandwidth_of_one_over_twice_the_integration_time():
    assert noise["sigma_noise"](2e-8, 1e-9) == pytest.approx(2e-8 * math.sqrt(1 / (2 * 1e-9)))


@pytest.mark.parametrize("target", [1.32, 0.75])
def test_ratio_just_past_the_limits(tmp_path, monkeypatch, capsys, curve, target):
    _, fitted = noise["probit"](*curve)
    ratio = run(tmp_path, monkeypatch, capsys, noise_log(*curve, density_for(fitted / target)))["ratio"]
    assert ratio == pytest.approx(target, abs=2e-4)
    assert not 0.77 <= ratio <= 1.3


def test_ratio_rises_with_the_transient_sigma_in_either_order(tmp_path, monkeypatch, capsys):
    density = density_for(300e-6)
    narrow = run(tmp_path, monkeypatch, capsys, noise_log(*s_curve(sigma=250e-6), density))["ratio"]
    wide = run(tmp_path, monkeypatch, capsys, noise_log(*s_curve(sigma=350e-6), density))["ratio"]
    assert narrow < 1 < wide
    wide_first = run(tmp_path, monkeypatch, capsys, noise_log(*s_curve(sigma=350e-6, seed=2), density))["ratio"]
    narrow_second = run(tmp_path, monkeypatch, capsys, noise_log(*s_curve(sigma=250e-6, seed=2), density))["ratio"]
    assert wide_first > 1 > narrow_second


def test_ratio_falls_with_the_density(tmp_path, monkeypatch, capsys, curve):
    low = run(tmp_path, monkeypatch, capsys, noise_log(*curve, density_for(250e-6)))["ratio"]
    high = run(tmp_path, monkeypatch, capsys, noise_log(*curve, density_for(350e-6)))["ratio"]
    assert low > high


# source against density

@pytest.mark.parametrize("error", [0.019, -0.019])
def test_source_within_two_percent_passes(tmp_path, monkeypatch, capsys, curve, error):
    assert run(tmp_path, monkeypatch, capsys, noise_log(*curve, density_for(300e-6), source_error=error))["cycles"] == 2000


@pytest.mark.parametrize("error", [0.021, -0.021])
def test_source_just_past_two_percent_fails(tmp_path, monkeypatch, capsys, curve, error):
    with pytest.raises(BenchError, match="transient source has"):
        run(tmp_path, monkeypatch, capsys, noise_log(*curve, density_for(300e-6), source_error=error))


# decisions the fit can't use

def test_cycle_counts_at_the_limit():
    inputs, decisions = s_curve(cycles=100)
    assert noise["probit"](inputs, decisions)[1] > 0
    with pytest.raises(BenchError, match="99 cycles are too few"):
        noise["probit"](inputs[:99], decisions[:99])


def test_decisions_of_each_sense_at_the_limit():
    inputs = numpy.linspace(-1e-3, 1e-3, 200)
    decisions = numpy.ones(200, dtype=bool)
    decisions[:20:2] = False
    assert noise["probit"](inputs, decisions)[1] > 0
    decisions[0] = True
    with pytest.raises(BenchError, match="191 decisions of 1 and 9 of 0, at least 10 of each"):
        noise["probit"](inputs, decisions)
    with pytest.raises(BenchError, match="9 decisions of 1 and 191 of 0, at least 10 of each"):
        noise["probit"](inputs, ~decisions)


def test_all_ones_fail(tmp_path, monkeypatch, capsys, curve):
    inputs, _ = curve
    with pytest.raises(BenchError, match="2000 decisions of 1 and 0 of 0"):
        run(tmp_path, monkeypatch, capsys, noise_log(inputs, numpy.ones(2000, dtype=bool), density_for(300e-6)))


@pytest.mark.parametrize("flip", [False, True])
def test_decisions_without_a_transition_fail(flip):
    inputs = numpy.linspace(-1.5e-3, 1.5e-3, 2000)
    decisions = inputs > 1e-4
    with pytest.raises(BenchError, match="does not converge"):
        noise["probit"](inputs, ~decisions if flip else decisions)


def test_falling_s_curve_fails(curve):
    inputs, decisions = curve
    with pytest.raises(BenchError, match="falls with the input"):
        noise["probit"](inputs, ~decisions)


def test_mean_outside_the_sweep_fails():
    inputs, decisions = s_curve(mean=0.0, span=(0.2e-3, 1.5e-3))
    assert (~decisions).sum() >= 10
    with pytest.raises(BenchError, match="lies outside the inputs swept"):
        noise["probit"](inputs, decisions)


@pytest.mark.parametrize("outputs", [f"{HIGH} {HIGH}", f"{LOW} {LOW}", "0.6 0.2", "0.2 0.6"])
def test_cycle_without_decision_fails(tmp_path, monkeypatch, capsys, clean, outputs):
    lines = clean.splitlines()
    lines[4 + 7] = f"{lines[4 + 7].rsplit(' ', 2)[0]} {outputs}"
    with pytest.raises(BenchError, match="cycle 7 has no decision"):
        run(tmp_path, monkeypatch, capsys, "\n".join(lines))


@pytest.mark.parametrize("step, passes", [(15e-12, True), (16e-12, False)])
def test_source_step_at_most_a_tenth_of_the_integration(tmp_path, monkeypatch, capsys, curve, step, passes):
    text = noise_log(*curve, density_for(300e-6), step=step)
    if passes:
        assert "ratio" in run(tmp_path, monkeypatch, capsys, text)
    else:
        with pytest.raises(BenchError, match="more than a tenth of the integration time"):
            run(tmp_path, monkeypatch, capsys, text)


def test_a_slow_decision_counts_once_the_outputs_are_a_quarter_of_the_supply_apart():
    assert noise["decision"](0.8, 0.3, VDD, "cycle 1") == 1
    assert noise["decision"](0.3, 0.8, VDD, "cycle 1") == 0
    with pytest.raises(BenchError, match="cycle 1 has no decision"):
        noise["decision"](0.74, 0.3, VDD, "cycle 1")


# log format

@pytest.mark.parametrize("drop, message", [
    ("density", "no density line"),
    ("integration", "no integration line"),
    ("source", "no source line"),
])
def test_missing_line_fails(tmp_path, monkeypatch, capsys, clean, drop, message):
    text = "\n".join(line for line in clean.splitlines() if not line.startswith(drop))
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, capsys, text)


def test_no_decisions_fail(tmp_path, monkeypatch, capsys, clean):
    text = "\n".join(line for line in clean.splitlines() if not line.startswith("decision"))
    with pytest.raises(BenchError, match="0 cycles are too few"):
        run(tmp_path, monkeypatch, capsys, text)


@pytest.mark.parametrize("key", ["density", "integration", "source"])
def test_duplicate_line_fails(tmp_path, monkeypatch, capsys, clean, key):
    line = next(line for line in clean.splitlines() if line.startswith(key))
    with pytest.raises(BenchError, match=f"second {key} line"):
        run(tmp_path, monkeypatch, capsys, clean + line + "\n")


def test_cycle_missing_or_out_of_order_fails(tmp_path, monkeypatch, capsys, clean):
    lines = clean.splitlines()
    with pytest.raises(BenchError, match="decision 8 stands where cycle 7 belongs"):
        run(tmp_path, monkeypatch, capsys, "\n".join(lines[:4 + 7] + lines[4 + 8:]))
    lines[4 + 7], lines[4 + 8] = lines[4 + 8], lines[4 + 7]
    with pytest.raises(BenchError, match="decision 8 stands where cycle 7 belongs"):
        run(tmp_path, monkeypatch, capsys, "\n".join(lines))


@pytest.mark.parametrize("edit, message", [
    (("decision 3 ", "decision three "), "is not decision K INPUT_V OUTP_V OUTN_V"),
    (("decision 3 ", "decision 3 0 "), "is not decision K INPUT_V OUTP_V OUTN_V"),
    (("density ", "density 1e999 1000\nignored "), "not finite"),
    (("integration ", "integration 150ps\nignored "), "is not integration SECONDS"),
    (("integration ", "integration -"), "not positive"),
    (("source ", "source 5E-12\nignored "), "is not source STEP_S SIGMA_V"),
    (("density ", "density: "), "is not density V_PER_ROOT_HZ FREQUENCY_HZ"),
])
def test_garbled_lines_fail(tmp_path, monkeypatch, capsys, clean, edit, message):
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, capsys, clean.replace(*edit, 1))


def test_empty_and_missing_logs_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(BenchError, match="no density line"):
        run(tmp_path, monkeypatch, capsys, "")
    with pytest.raises(BenchError, match="can't read"):
        noise["main"]([str(tmp_path / "none.log"), "--vdd", "1.8"])


@pytest.mark.parametrize("vdd, message", [(None, "no supply"), ("abc", "is no number")])
def test_missing_or_garbled_supply_fails(tmp_path, monkeypatch, capsys, clean, vdd, message):
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, capsys, clean, vdd=vdd)


def test_script_exits_non_zero_with_one_line(tmp_path):
    done = subprocess.run(["python3", str(ROOT / "benches" / "comparator_noise.py"), str(tmp_path / "none.log"),
                           "--vdd", "1.8"], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("comparator_noise: can't read") and done.stderr.count("\n") == 1
