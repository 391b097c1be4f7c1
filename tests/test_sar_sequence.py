import subprocess
import sys

import pytest

from olicap.checks import sar_sequence
from olicap.model import mcs
from tests.cases.sar_logic import bench, records


@pytest.fixture
def good(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(records.GOOD)
    return path


def test_good_record_passes(good):
    assert sar_sequence.check(good, records.CODES) == []


@pytest.mark.parametrize("name", list(records.EDITS))
def test_edited_record_fails(tmp_path, name):
    path = tmp_path / "record.txt"
    path.write_text(records.edited(name))
    problems = sar_sequence.check(path, records.CODES)
    assert any(records.EDITS[name][2] in problem for problem in problems), problems


def test_codes_in_another_order_fail(good):
    assert any("2 expected in order" in problem for problem in sar_sequence.check(good, (256, 767)))


def test_missing_file_fails(tmp_path):
    assert "can't be read" in sar_sequence.check(tmp_path / "none.txt", records.CODES)[0]


def test_no_codes_expected_fails(good):
    assert sar_sequence.check(good, []) == ["no codes expected"]


def test_every_code_expected_by_default(good):
    assert "2 conversions, 1024 expected in order" in sar_sequence.check(good)[0]


def test_model_step_differs(good, monkeypatch):
    plates = mcs.plates

    def swapped(code, steps=9):
        state = plates(code, steps)
        if code == 767 and steps >= 4:
            state["P"]["MSB4"], state["N"]["MSB4"] = state["N"]["MSB4"], state["P"]["MSB4"]
        return state

    monkeypatch.setattr(mcs, "plates", swapped)
    problems = sar_sequence.check(good, records.CODES)
    wanted = [f"code 767: at strobe {steps}" for steps in range(4, 10)]
    assert [problem.split(" (")[0] for problem in problems] == wanted


@pytest.mark.parametrize("broken, words", [
    ({"P": "VREFP", "N": "VREFP"}, "model puts MSB8 at VREFP on P and VREFP on N for code 767"),
    ({"P": None, "N": None}, "model puts MSB8 at None on P and None on N for code 767"),
])
def test_garbled_model_fails(good, monkeypatch, broken, words):
    plates = mcs.plates

    def garbled(code, steps=9):
        state = plates(code, steps)
        for side in mcs.SIDES:
            if broken[side] is None:
                del state[side]["MSB8"]
            else:
                state[side]["MSB8"] = broken[side]
        return state

    monkeypatch.setattr(mcs, "plates", garbled)
    assert sar_sequence.check(good, records.CODES) == [f"model: {words}"]


def test_model_missing_a_move_fails(good, monkeypatch):
    plates = mcs.plates

    def lazy(code, steps=9):
        return plates(code, min(steps, 8))

    monkeypatch.setattr(mcs, "plates", lazy)
    assert sar_sequence.check(good, records.CODES) == ["model: model moves 8 capacitors in 9 steps for code 767"]


def test_command_line(good, tmp_path):
    def run(*arguments):
        return subprocess.run([sys.executable, "-m", "olicap.checks.sar_sequence", *map(str, arguments)],
                              capture_output=True, text=True, cwd=bench.ROOT)

    passed = run(good, "--codes", "767,256")
    assert (passed.returncode, passed.stdout) == (0, "PASS 2 conversions\n")

    bad = tmp_path / "bad.txt"
    bad.write_text(records.edited("wrong_d"))
    failed = run(bad, "--codes", "767,256")
    assert failed.returncode == 1
    assert failed.stdout.startswith("FAIL code 256: D is 0100000001")

    assert run(good).returncode == 1
    assert run(good, "--codes", "767,x").returncode == 2
