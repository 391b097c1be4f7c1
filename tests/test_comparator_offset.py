import pathlib
import runpy
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
offset = runpy.run_path(str(ROOT / "benches" / "comparator_offset.py"))
BenchError = offset["BenchError"]

VDD = 1.8
HIGH = "1.79981"
LOW = "-1.41649E-06"


def echo(value):
    """A number as ngspice's echo prints it, six significant digits."""
    return f"{value:.6g}"


def bisection(flip, low=-200.0, high=200.0, steps=16):
    """The deck's log for a comparator whose decision flips at flip mV."""
    lines = ["Circuit: * comparator", f"search {echo(low)} {echo(high)} {steps}"]
    for _ in range(steps):
        middle = (low + high) / 2
        lines.append("outp_v              =  1.799810e+00")
        if middle > flip:
            lines.append(f"trial {echo(middle)} {HIGH} {LOW}")
            high = middle
        else:
            lines.append(f"trial {echo(middle)} {LOW} {HIGH}")
            low = middle
    return "\n".join(lines) + "\n"


def run(tmp_path, monkeypatch, text, vdd=str(VDD)):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    offset["main"]([])


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("flip", [3.2, -3.2, 0.0152])
def test_known_flip_point_of_either_sign(tmp_path, monkeypatch, capsys, flip):
    run(tmp_path, monkeypatch, bisection(flip))
    figures = printed(capsys)
    assert figures["resolution_mv"] == pytest.approx(400 / 2 ** 16, abs=1e-4)
    assert abs(figures["offset_mv"] - flip) <= figures["resolution_mv"] / 2 + 1e-4
    assert figures["offset_abs_mv"] == pytest.approx(abs(figures["offset_mv"]))


@pytest.mark.parametrize("flip", [15.01, -15.01])
def test_flip_just_past_the_limit(tmp_path, monkeypatch, capsys, flip):
    run(tmp_path, monkeypatch, bisection(flip))
    assert printed(capsys)["offset_abs_mv"] > 15


def test_vdd_option_without_environment(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(bisection(3.2))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    offset["main"]([str(tmp_path / "run.log"), "--vdd", "1.62"])
    assert printed(capsys)["offset_mv"] == pytest.approx(3.2, abs=0.004)


@pytest.mark.parametrize("outp, outn, expected", [
    (0.5 * VDD, 0.25 * VDD, 1),
    (0.25 * VDD, 0.5 * VDD, 0),
    (0.3 * VDD, 0.0, 1),
    (0.249 * VDD, 0.0, None),
    (VDD, 0.751 * VDD, None),
    (0.0, 0.249 * VDD, None),
    (0.751 * VDD, VDD, None),
])
def test_decision_levels(outp, outn, expected):
    if expected is None:
        with pytest.raises(BenchError, match="trial 3 has no decision"):
            offset["decision"](outp, outn, VDD, "trial 3")
    else:
        assert offset["decision"](outp, outn, VDD, "trial 3") == expected


@pytest.mark.parametrize("outputs", [f"{HIGH} {HIGH}", f"{LOW} {LOW}"])
def test_trial_without_decision_fails(tmp_path, monkeypatch, outputs):
    lines = bisection(3.2).splitlines()
    lines[5] = f"{lines[5].rsplit(' ', 2)[0]} {outputs}"
    with pytest.raises(BenchError, match="trial 2 at .* has no decision"):
        run(tmp_path, monkeypatch, "\n".join(lines))


def test_trial_outside_the_bracket_fails(tmp_path, monkeypatch):
    text = bisection(3.2).replace("trial 50 ", "trial 150 ")
    with pytest.raises(BenchError, match="trial 3 at 150 mV lies outside the bracket"):
        run(tmp_path, monkeypatch, text)


@pytest.mark.parametrize("flip, side", [(250.0, "above"), (-250.0, "below")])
def test_flip_outside_the_search_fails(tmp_path, monkeypatch, flip, side):
    with pytest.raises(BenchError, match=f"flip point lies {side} the bracket"):
        run(tmp_path, monkeypatch, bisection(flip))


def test_wrong_trial_count_fails(tmp_path, monkeypatch):
    lines = bisection(3.2).splitlines()
    with pytest.raises(BenchError, match="15 trials for a search of 16 steps"):
        run(tmp_path, monkeypatch, "\n".join(lines[:-2]))
    with pytest.raises(BenchError, match="16 trials for a search of 15 steps"):
        run(tmp_path, monkeypatch, "\n".join(lines).replace("search -200 200 16", "search -200 200 15"))


@pytest.mark.parametrize("edit, message", [
    (("trial 50 ", "trial 50mV "), "is not trial INPUT_MV OUTP_V OUTN_V"),
    (("trial 50 ", "trial nan "), "is not trial INPUT_MV OUTP_V OUTN_V"),
    (("trial 50 ", "trial 1e999 "), "not finite"),
    (("search -200 200 16", "search -0.2*1000 0.2*1000 16"), "is not search LOW_MV HIGH_MV STEPS"),
    (("search -200 200 16", "search 200 -200 16"), "bracket .* is empty"),
    (("search -200 200 16", "search -200 200 16\nsearch -200 200 16"), "second search line"),
    (("search -200 200 16", "no search"), "no search line"),
])
def test_garbled_logs_fail(tmp_path, monkeypatch, edit, message):
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, bisection(3.2).replace(*edit))


def test_empty_and_missing_logs_fail(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="no search line"):
        run(tmp_path, monkeypatch, "")
    with pytest.raises(BenchError, match="can't read"):
        offset["main"]([str(tmp_path / "none.log"), "--vdd", "1.8"])


@pytest.mark.parametrize("vdd, message", [(None, "no supply"), ("1.8V", "is no number"), ("-1.8", "not a positive")])
def test_missing_or_garbled_supply_fails(tmp_path, monkeypatch, vdd, message):
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, bisection(3.2), vdd=vdd)


def test_script_exits_non_zero_with_one_line(tmp_path):
    done = subprocess.run(["python3", str(ROOT / "benches" / "comparator_offset.py"), str(tmp_path / "none.log"),
                           "--vdd", "1.8"], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("comparator_offset: can't read") and done.stderr.count("\n") == 1
